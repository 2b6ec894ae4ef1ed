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
