"""The delay bench: every release cell's programs at the specification's point (96.6 ps, 23.4 fF times
the drive) in one transient, printing the slowest edge, input and side state of each delay row.

benches/delay.sp is the deck that signoff runs at each corner: it has no models, and signoff supplies
them, the temperature, vdd and the cells. benches/typ_1p20V_25C.sp and benches/slow_1p08V_125C.sp are
the same bench with the corner's models and the extracted netlists, for our own runs.
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import files
from .. import spec as specmod
from . import ngspice, program, run
from .deck import LOADS, SLEWS, SPEC_LOAD, SPEC_SLEW, RAMP, node, pwl
from .program import ENABLE

BENCHES = Path("benches")


@dataclass(frozen=True)
class Row:
    figure: str                  # printed name, without the bench's "delay."
    cell: str
    related: tuple[str, ...]
    kinds: tuple[str, ...]


# the specification's delay rows; each figure is the slowest of its events
ROWS = (
    Row("cem_lat2_1_d_q_ps", "cem_lat2_1", ("D0", "D1"), (program.COMB,)),
    Row("cem_lat2_1_we_q_ps", "cem_lat2_1", ("WE",), (program.EDGE,)),
    Row("cem_lat2rd_1_re_rbl_ps", "cem_lat2rd_1", ("RE",), (ENABLE,)),
    Row("cem_lat2rd_1_d_rbl_ps", "cem_lat2rd_1", ("D0", "D1"), (program.COMB,)),
    Row("cem_lat2rd_1_we_rbl_ps", "cem_lat2rd_1", ("WE",), (program.EDGE,)),
    Row("cem_a22oi_rd_1_in_y_ps", "cem_a22oi_rd_1", ("A1", "A2", "B1", "B2"), (program.COMB,)),
    Row("cem_wdrv_2_a_x_ps", "cem_wdrv_2", ("A",), (program.COMB,)),
    Row("cem_wlbuf_4_a_x_ps", "cem_wlbuf_4", ("A",), (program.COMB,)),
)


def slot_ns(cell: program.Cell) -> float:
    """Long enough at the slow corner for every cell to settle at its specification load."""
    return 2.0 if cell.latches else 1.2


def body(cells: list[program.Cell], ports: dict[str, list[str]]) -> tuple[list[str], list[str]]:
    """Sources, cells, loads and measures of every program, each in nodes of its own; the figures."""
    slew = SLEWS[SPEC_SLEW]
    lines = [f".param ramp={slew / RAMP:.6g}n",
             "vdd vdd 0 'vdd'"]
    meas: list[str] = []
    figures: list[str] = []
    by_cell = {c.name: c for c in cells}
    names: dict[str, list[str]] = {r.figure: [] for r in ROWS}
    for cell in cells:
        load = LOADS[SPEC_LOAD] * cell.drive
        per = slot_ns(cell)
        lines.append(f"* {cell.name}: {load * 1e3:.4g} fF on each output, {per:g} ns a slot")
        for prog in program.programs(cell):
            tag = f"{_short(cell.name)}_{prog.name.lower()}"
            inputs = list(prog.slots[0])
            for p in inputs:
                lines.append(f"v{tag}_{node(p)} {tag}_{node(p)} 0 pwl({_pwl(prog, p, per)})")
            pins = {p: f"{tag}_{node(p)}" for p in ports[cell.name]}
            pins.update(VDD="vdd", VSS="0")
            lines.append(f"x{tag} {' '.join(pins[p] for p in ports[cell.name])} {cell.name}")
            lines += [f"c{tag}_{node(o)} {tag}_{node(o)} 0 {load * 1e3:.6g}f" for o in cell.outputs]
            for n, e in enumerate(prog.events):
                row = _row(cell.name, e)
                if row is None:
                    continue
                name = f"d{tag}_{n}"
                td = f"td={e.slot * per:.6g}n"
                meas.append(f".meas tran {name} trig v({tag}_{node(e.related)}) val='vdd/2' {td} {e.edge}=1 "
                            f"targ v({tag}_{node(e.output)}) val='vdd/2' {td} {e.out_edge}=1")
                names[row.figure].append(name)
        stop = max(len(p.slots) for p in program.programs(cell)) * per
        lines.append(f"* {cell.name} ends at {stop:g} ns")
    stop = max(max(len(p.slots) for p in program.programs(c)) * slot_ns(c) for c in cells)
    for row in ROWS:
        if row.cell not in by_cell:
            continue
        if not names[row.figure]:
            raise run.CharError(f"the delay row {row.figure} has no event")
        meas.append(f".meas tran {row.figure} param='1e12*{_max(names[row.figure])}'")
        figures.append(row.figure)
    for cell in cells:
        load = LOADS[SPEC_LOAD] * cell.drive
        meas.append(f".meas tran {_short(cell.name)}_load_ff param='{load * 1e3:.6g}'")
    lines.append(f".tran 10p {stop:.6g}n 0 5p")
    return lines + meas, figures


def _row(cell: str, e) -> Row | None:
    for row in ROWS:
        if row.cell == cell and e.related in row.related and e.kind in row.kinds:
            return row
    return None


def _max(names: list[str]) -> str:
    """Nested max() of measures: ngspice's max takes two arguments."""
    expr = names[0]
    for n in names[1:]:
        expr = f"max({expr},{n})"
    return expr


def _short(name: str) -> str:
    return name.removeprefix("cem_")


def _pwl(prog, pin: str, per: float) -> str:
    return pwl(prog, pin, lambda k: f"{k * per:.6g}n", lambda k: f"'{k * per:.6g}n+ramp'")


def deck(cells, ports, corner: ngspice.Corner | None, extracted: Path) -> tuple[str, list[str]]:
    lines, figures = body(cells, ports)
    where = "signoff's corner, models and cells" if corner is None else f"{corner.name}, the extracted netlists"
    title = (f"delay bench of the release cells at 96.6 ps and 23.4 fF times the drive, at {where}; "
             f"generated by cemgen.char.bench, do not edit")
    head = []
    if corner is not None:
        # the committed deck names the kit by $PDK_ROOT, which run_deck fills in
        models = ngspice.header(corner).replace(ngspice.pdk_root(), "$PDK_ROOT")
        head = ["* $PDK_ROOT stands for the kit's folder; cemgen.char.bench --run puts in its value",
                models, *(f".include {extracted}/{c.name}.spice" for c in cells)]
    return "\n".join([title, *head, *lines, ".end"]) + "\n", figures


def run_deck(text: str, figures: list[str], extracted: Path, folder: Path) -> dict[str, float]:
    """One corner deck in a run folder of its own; its includes read the extracted netlists where they lie."""
    ngspice.prepare(folder)
    path = folder / "delay.sp"
    text = text.replace(f".include {extracted}/", f".include {extracted.resolve()}/")
    path.write_text(text.replace("$PDK_ROOT", ngspice.pdk_root()))
    return ngspice.run(path, folder / "delay.log", figures)


def run_corners(cells, ports, extracted: Path, root: Path) -> dict[tuple[str, str], float]:
    """The corner decks of these cells, both at once, one ngspice thread each, in root/CORNER:
    (figure, corner) to its value."""
    decks = {c.name: deck(cells, ports, c, extracted) for c in ngspice.CORNERS}
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = {c: pool.submit(run_deck, text, figures, extracted, root / c) for c, (text, figures) in decks.items()}
        return {(f, c): v for c, fut in runs.items() for f, v in fut.result().items()}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m cemgen.char.bench", description=__doc__)
    ap.add_argument("specs", nargs="+")
    ap.add_argument("-d", "--dir", default="build/views/benches")
    ap.add_argument("--extracted", default="build/extracted")
    ap.add_argument("--run", action="store_true", help="also run the corner decks in build/char/bench/CORNER")
    a = ap.parse_args(argv)
    try:
        cells = [program.Cell(sp) for sp in specmod.load_all(a.specs)]
        cells = [c for c in cells if any(r.cell == c.name for r in ROWS)]
        extracted = Path(a.extracted)
        ports = {c.name: run.subckt_ports(extracted / f"{c.name}.spice", c.name) for c in cells}
        out = Path(a.dir)
        for corner in (None, *ngspice.CORNERS):
            text, _ = deck(cells, ports, corner, extracted)
            name = "delay.sp" if corner is None else f"delay_{corner.name}.sp"
            print(f"cemgen.char.bench: {files.write(out / name, text)}")
        if a.run:
            for (f, c), v in run_corners(cells, ports, extracted, Path("build/char/bench")).items():
                print(f"delay.{f} = {v:.1f} at {c}")
    except (specmod.SpecError, run.CharError, ngspice.NgspiceError, program.ProgramError) as e:
        print(f"cemgen.char.bench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
