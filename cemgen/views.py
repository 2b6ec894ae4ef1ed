"""Netlist, layout, LEF and Verilog of each cell, without judging them (make views)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import files, layout, lef, magic, network, verilog
from . import spec as specmod

BUILD = Path("build")


def build_cell(path: str, build: Path = BUILD) -> str:
    sp = specmod.load(path)
    circuit = network.build(sp)
    name = sp.name
    files.write(build / "spice" / f"{name}.spice", network.spice(circuit))
    plan = layout.plan_cell(circuit, sp.layout)
    drawn = layout.draw(plan)
    script = files.write(build / "magic" / f"{name}.tcl", magic.tcl(drawn, circuit.ports))
    text = magic.run(script, build / "mag", name)
    files.write(build / "views" / "lef" / f"{name}.lef", lef.cell(circuit, drawn, sp.source))
    files.write(build / "views" / "verilog" / f"{name}.v", verilog.verilog(sp))
    files.write(build / "layout" / f"{name}.txt", layout.report(plan))
    return f"{name}: {drawn.width / 1000:.2f} x 7.56 um, Magic DRC count {magic.drc_count(text)}"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cemgen.views", description=__doc__)
    ap.add_argument("specs", nargs="+")
    a = ap.parse_args(argv)
    files.write(BUILD / "views" / "lef" / "cemgen_dh.lef", lef.site())
    bad = 0
    for path in a.specs:
        try:
            print(build_cell(path))
        except (specmod.SpecError, layout.LayoutError, magic.MagicError, ValueError) as e:
            print(f"cemgen.views: {e}", file=sys.stderr)
            bad += 1
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
