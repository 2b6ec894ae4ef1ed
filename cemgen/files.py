"""Output files of the view writers."""
from __future__ import annotations

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ("lef", "lib", "verilog")   # filled only by make update-views


def write(path: str | Path, text: str) -> Path:
    """Write text to path, never into a committed view folder."""
    p = Path(path).resolve()
    for d in COMMITTED:
        if p.is_relative_to(ROOT / d):
            raise ValueError(f"{path}: writers do not write into {d}/, use build/ (make update-views copies)")
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text, encoding="utf-8", newline="\n")
    return p


def spec_cli(argv, prog: str, about: str, render) -> int:
    """python3 -m PROG SPEC... [-o FILE]: render(spec) of each to FILE or standard output."""
    import argparse
    import sys

    from . import spec as specmod

    ap = argparse.ArgumentParser(prog=f"python3 -m {prog}", description=about)
    ap.add_argument("specs", nargs="+")
    ap.add_argument("-o", "--output", help="file to write, for one spec only (default: standard output)")
    a = ap.parse_args(argv)
    if a.output and len(a.specs) > 1:
        print(f"{prog}: -o takes one spec, got {len(a.specs)}", file=sys.stderr)
        return 1
    try:
        text = "".join(render(sp) for sp in specmod.load_all(a.specs))
        if a.output:
            write(a.output, text)
        else:
            sys.stdout.write(text)
    except ValueError as e:          # SpecError, NetworkError and refused paths
        print(f"{prog}: {e}", file=sys.stderr)
        return 1
    return 0
