"""One ngspice session per cell, program and corner: the deck sweeps its table points with alterparam
and reset, so the models load once, and prints each measure as 'name = number'."""
from __future__ import annotations

from dataclasses import dataclass

from . import ngspice
from .ngspice import Corner
from .program import DISABLE, Program

# KIT INDICES
# sg13g2_stdcell's TIMING_DELAY_7x7ds1 and CONSTRAINT_4x4 templates; loads are scaled by drive
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)          # ns, 20-80%
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)                # pF at drive 1
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)                     # ns
# the specification's point: 96.6 ps and 23.4 fF times the drive
SPEC_SLEW, SPEC_LOAD = 1, 1
RAMP = 0.6          # a 20-80% slew is 0.6 of the straight ramp
# the calibration run's RC per load at drive 1: 40 kohm, twice the slowest output of ours seen
CALIBRATION_RC = 40.0
# a 20-80% edge of an RC is ln(4) RC
SLEW_RC = 1.386
LO, HI = 0.2, 0.8


@dataclass(frozen=True)
class Point:
    i: int             # slew index
    j: int             # load index
    slew: float        # ns, 20-80%
    load: float        # pF, scaled by drive

    @property
    def ramp(self) -> float:
        return self.slew / RAMP


def points(drive: float, only: tuple[int, int] | None = None) -> list[Point]:
    grid = [(i, j) for i in range(len(SLEWS)) for j in range(len(LOADS))]
    if only is not None:
        grid = [only]
    return [Point(i, j, SLEWS[i], LOADS[j] * drive) for i, j in grid]


def slot_ns(p: Point, corner: Corner, stages: int, rc_ns_per_pf: float) -> float:
    """A slot's length: the input ramp, the cell's stages, and 4.6 RC of the load, at which an output
    has settled to 1% of the supply before the next slot moves it (the next 50% crossing then comes
    about 0.01 RC early). rc_ns_per_pf comes from the session's calibration run."""
    slow = 1.6 if corner.vdd < 1.2 else 1.0
    return round(slow * 0.2 * stages + p.ramp + 4.6 * rc_ns_per_pf * p.load, 4)


# A largest step that divides a ramp evenly lands its time points a rounding error from the ramp's
# end, where ngspice stops on "timestep too small"; every largest step is scaled by this.
OFF_GRID = 0.9731


def tmax_ps(p: Point, drive: float) -> float:
    """Largest step: a third of the faster of the input ramp and a guess at the output edge, at least
    3 ps, off the ramps' grid."""
    out = 5 + 1200 * p.load / drive
    return round(max(3.0, min(p.ramp * 1000, out) / 3) * OFF_GRID, 4)


def pwl(prog: Program, pin: str, start=lambda k: f"'{k}*per'", end=lambda k: f"'{k}*per+ramp'") -> str:
    """The pin's source: each change ramps from start(k) to end(k) of its slot k; by default over
    'ramp' from the slot's start at the session's 'per'."""
    v = prog.slots[0][pin]
    pts = ["0", _lvl(v)]
    for k in range(1, len(prog.slots)):
        w = prog.slots[k][pin]
        if w != v:
            pts += [start(k), _lvl(v), end(k), _lvl(w)]
            v = w
    return " ".join(pts)


def _lvl(v: int) -> str:
    return "'vdd'" if v else "0"


def node(pin: str) -> str:
    return pin.lower()


@dataclass
class Measure:
    name: str
    event: int
    point: Point
    what: str          # delay, slew, energy, leak, charge
    per: float = 0.0   # ns, the slot's length


def netlist(prog: Program, ports: list[str], cell_netlist: str, corner_header: str, drive: float) -> list[str]:
    inputs = list(prog.slots[0])
    outs = [p for p in ports if p not in inputs and p not in ("VDD", "VSS")]
    lines = [corner_header, ngspice.OPTIONS, f".include {cell_netlist}",
             ".param slew=0.0966n ramp='slew/0.6' cl=23.4f per=1n",
             "vdd vdd 0 'vdd'"]
    lines += [f"v{node(p)} {node(p)} 0 pwl({pwl(prog, p)})" for p in inputs]
    pins = {p: node(p) for p in ports}
    pins.update(VDD="vdd", VSS="0")
    lines.append(f"xdut {' '.join(pins[p] for p in ports)} {prog.cell}")
    lines += [f"c{node(o)} {node(o)} 0 'cl'" for o in outs]
    return lines


def measures(prog: Program, p: Point, per: float, vdd: float, gate: dict[str, tuple[str, str]]) -> tuple[list[str], list[Measure]]:
    """Control lines that measure every event of the program at one point."""
    lines: list[str] = []
    got: list[Measure] = []
    vh = f"{vdd / 2:.6g}"
    for n, e in enumerate(prog.events):
        t0 = e.slot * per
        t1 = t0 + per
        td = f"td={t0:.9g}n"
        rel = f"v({node(e.related)}) val={vh} {td} {e.edge}=1"
        base = f"e{n}_{p.i}{p.j}"
        if e.kind == DISABLE:
            # the driver lets go once its enable device's gate has crossed half supply
            net, tedge = gate[f"{e.output}:{e.out_edge}"]
            lines.append(f"meas tran d{base} trig {rel} targ v({net}) val={vh} {td} {tedge}=1")
        else:
            lines.append(f"meas tran d{base} trig {rel} targ v({node(e.output)}) val={vh} {td} {e.out_edge}=1")
            a, b = (LO, HI) if e.out_edge == "rise" else (HI, LO)
            lines.append(f"meas tran s{base} trig v({node(e.output)}) val={a * vdd:.6g} {td} {e.out_edge}=1 "
                         f"targ v({node(e.output)}) val={b * vdd:.6g} {td} {e.out_edge}=1")
            got.append(Measure(f"s{base}", n, p, "slew"))
        got.append(Measure(f"d{base}", n, p, "delay"))
        # leakage is read just before the slot ends, inside the run even in its last slot
        lines.append(f"meas tran q{base} integ i(vdd) from={t0:.9g}n to={t1:.9g}n")
        lines.append(f"meas tran l{base} find i(vdd) at={t1 - 0.01 * per:.9g}n")
        got += [Measure(f"q{base}", n, p, "energy"), Measure(f"l{base}", n, p, "leak")]

    for m in got:
        m.per = per
        lines.append(f'echo "{m.name} = $&{m.name}"')
    return lines, got


def session(prog: Program, ports: list[str], cell_netlist: str, corner: Corner, header: str, drive: float,
            stages: int, pts: list[Point], gate: dict[str, tuple[str, str]] | None = None,
            rc_ns_per_pf: float = CALIBRATION_RC, step: float = 1.0) -> tuple[str, list[Measure]]:
    """The whole deck of one session and the measures that its log must hold."""
    lines = [f"{prog.cell} {prog.name} at {corner.name}: {len(pts)} points, written by cemgen.char",
             *netlist(prog, ports, cell_netlist, header, drive), ".control"]
    got: list[Measure] = []
    for p in pts:
        per = slot_ns(p, corner, stages, rc_ns_per_pf)
        stop = per * len(prog.slots)
        lines += [f"alterparam slew={p.slew:.6g}n", f"alterparam cl={p.load * 1e3:.6g}f", f"alterparam per={per:.9g}n",
                  "reset", f"tran 10p {stop:.9g}n 0 {tmax_ps(p, drive) * step:.6g}p"]
        more, ms = measures(prog, p, per, corner.vdd, gate or {})
        lines += more
        got += ms
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", got
