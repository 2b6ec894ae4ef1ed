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


# SLOTS
# A measured slot moves one input at the point's slew; an unmeasured one only sets up a state, so its
# inputs ramp at the kit's fastest slew. A slot in which an output moves holds 4.6 RC of the load, at
# which the output has settled to 1% of the supply before the next slot moves it (the next 50%
# crossing then comes about 0.01 RC early); any other slot ends after the ramp and the settle of the
# inner nodes it moved. Each of the four kinds of slot has its length as a session parameter.
FAST_RAMP = round(SLEWS[0] / RAMP, 4)       # ns
LENGTHS = {(True, True): "pmo", (True, False): "pmn", (False, True): "puo", (False, False): "pun"}


def slot_ns(p: Point, corner: Corner, stages: int, rc_ns_per_pf: float, measured: bool = True,
            moves: bool = True) -> float:
    """A slot's length: the ramp, 0.2 ns a stage (1.6 times at the slow corner), and where an output
    moves, 4.6 RC of the load. rc_ns_per_pf comes from the cell's calibration run."""
    slow = 1.6 if corner.vdd < 1.2 else 1.0
    settle = 4.6 * rc_ns_per_pf * p.load if moves else 0.0
    return round(slow * 0.2 * stages + (p.ramp if measured else FAST_RAMP) + settle, 4)


def lengths(p: Point, corner: Corner, stages: int, rc_ns_per_pf: float) -> dict[str, float]:
    """Each kind of slot's length at one point, by its parameter name."""
    return {name: slot_ns(p, corner, stages, rc_ns_per_pf, m, mv) for (m, mv), name in LENGTHS.items()}


def kind(prog: Program, k: int) -> str:
    """The length parameter of slot k."""
    return LENGTHS[(prog.measured[k], prog.moves[k])]


def starts(prog: Program) -> list[dict[str, int]]:
    """Each slot's start, as the count of each kind of slot before it."""
    got, n = [], dict.fromkeys(LENGTHS.values(), 0)
    for k in range(len(prog.slots)):
        got.append(dict(n))
        n[kind(prog, k)] += 1
    return got


def at(counts: dict[str, int], more: str = "") -> str:
    """A slot start in the session's parameters, with more added."""
    terms = "+".join(f"{c}*{name}" for name, c in counts.items() if c) or "0"
    return f"'{terms}{more}'"


def time_ns(counts: dict[str, int], length: dict[str, float]) -> float:
    return sum(c * length[name] for name, c in counts.items())


# A largest step that divides a ramp evenly lands its time points a rounding error from the ramp's
# end, where ngspice stops on "timestep too small"; every largest step is scaled by this.
OFF_GRID = 0.9731
# STEP RULE
# Sessions integrate by trap. The input ramp's corners are PWL breakpoints, so the largest step
# follows the output edge alone; its share is set by the accuracy check (doc/char_checks.rst).
METHOD = "trap"
STEP_SHARE = 0.5
# At the least load the guess (6.2 ps) is below most of our edges: a session whose first point is
# (0,0) measures its fastest output edge there, and later points take no step under this share of it.
FLOOR = 1 / 3


def out_edge_ps(p: Point, drive: float) -> float:
    """A guess at the output edge: 5 ps plus 1.2 ps per fF over the drive."""
    return 5 + 1200 * p.load / drive


def tmax_ps(p: Point, drive: float) -> float:
    """Largest step: half the guess at the output edge, at least 3 ps, off the ramps' grid."""
    return round(max(3.0, out_edge_ps(p, drive) * STEP_SHARE) * OFF_GRID, 4)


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


def netlist(prog: Program, ports: list[str], cell_netlist: str, corner_header: str, drive: float,
            method: str = METHOD) -> list[str]:
    inputs = list(prog.slots[0])
    outs = [p for p in ports if p not in inputs and p not in ("VDD", "VSS")]
    first = starts(prog)

    def end(k):
        return at(first[k], "+ramp" if prog.measured[k] else f"+{FAST_RAMP:g}n")
    lines = [corner_header, f".option method={method}", f".include {cell_netlist}",
             ".param slew=0.0966n ramp='slew/0.6' cl=23.4f " + " ".join(f"{n}=1n" for n in LENGTHS.values()),
             "vdd vdd 0 'vdd'"]
    lines += [f"v{node(p)} {node(p)} 0 pwl({pwl(prog, p, lambda k: at(first[k]), end)})" for p in inputs]
    pins = {p: node(p) for p in ports}
    pins.update(VDD="vdd", VSS="0")
    lines.append(f"xdut {' '.join(pins[p] for p in ports)} {prog.cell}")
    lines += [f"c{node(o)} {node(o)} 0 'cl'" for o in outs]
    return lines


def measures(prog: Program, p: Point, length: dict[str, float], vdd: float,
             gate: dict[str, tuple[str, str]], first: list[dict[str, int]]) -> tuple[list[str], list[Measure]]:
    """Control lines that measure every event of the program at one point."""
    lines: list[str] = []
    got: list[Measure] = []
    vh = f"{vdd / 2:.6g}"
    for n, e in enumerate(prog.events):
        t0 = time_ns(first[e.slot], length)
        slot = length[kind(prog, e.slot)]
        t1 = t0 + slot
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
        # leakage is read just before the slot ends, inside the run even in its last slot
        lines.append(f"meas tran q{base} integ i(vdd) from={t0:.9g}n to={t1:.9g}n")
        lines.append(f"meas tran l{base} find i(vdd) at={t1 - 0.01 * slot:.9g}n")
        more = [Measure(f"d{base}", n, p, "delay"), Measure(f"q{base}", n, p, "energy"), Measure(f"l{base}", n, p, "leak")]
        if e.kind != DISABLE:
            more.append(Measure(f"s{base}", n, p, "slew"))
        for m in more:
            m.per = slot
        got += more

    for m in got:
        lines.append(f'echo "{m.name} = $&{m.name}"')
    return lines, got


def session(prog: Program, ports: list[str], cell_netlist: str, corner: Corner, header: str, drive: float,
            stages: int, pts: list[Point], gate: dict[str, tuple[str, str]] | None = None,
            rc_ns_per_pf: float = CALIBRATION_RC, step: float = 1.0, method: str = METHOD,
            tmax=None, floor: float = FLOOR) -> tuple[str, list[Measure]]:
    """The whole deck of one session and the measures that its log must hold. method, tmax (ps, of
    the point and the drive) and floor are the step rule; another serves only the accuracy check of
    doc/char_checks.rst."""
    if tmax is None:
        tmax = tmax_ps
    lines = [f"{prog.cell} {prog.name} at {corner.name}: {len(pts)} points, written by cemgen.char",
             *netlist(prog, ports, cell_netlist, header, drive, method), ".control"]
    first = starts(prog)
    every = dict(first[-1])
    every[kind(prog, len(prog.slots) - 1)] += 1
    got: list[Measure] = []
    floored = False
    for p in pts:
        length = lengths(p, corner, stages, rc_ns_per_pf)
        stop = time_ns(every, length)
        lines += [f"alterparam slew={p.slew:.6g}n", f"alterparam cl={p.load * 1e3:.6g}f",
                  *(f"alterparam {n}={v:.9g}n" for n, v in length.items()), "reset"]
        largest = f"{tmax(p, drive) * step:.6g}p"
        if floored:
            lines += [f"let tm = {largest}", "if tm < $floor", "let tm = $floor", "end", 'set tmv = "$&tm"',
                      f"tran 10p {stop:.9g}n 0 $tmv"]
        else:
            lines.append(f"tran 10p {stop:.9g}n 0 {largest}")
        more, ms = measures(prog, p, length, corner.vdd, gate or {}, first)
        lines += more
        got += ms
        if not floored and floor and (p.i, p.j) == (0, 0) and len(pts) > 1:
            lines += _floor([m.name for m in ms if m.what == "slew"], floor * STEP_SHARE * OFF_GRID * step)
            floored = True
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", got


def _floor(slews: list[str], share: float) -> list[str]:
    """Control lines that keep share of the least of the slews in the variable floor (s)."""
    if not slews:
        return []
    lines = [f"let fe = {slews[0]}"]
    for name in slews[1:]:
        lines += [f"if {name} < fe", f"let fe = {name}", "end"]
    return lines + [f"let fl = fe * {share:.6g}", 'set floor = "$&fl"', 'echo "floor = $&fl"']
