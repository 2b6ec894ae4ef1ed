"""Setup and hold of latch data against the enable's falling edge, from one bisection on a 2 ps grid.

A data edge from the old value a to the new value b crosses 50% x ns before the enable falls (50% to
50%). The latch stores b where x is large and a where x is small, so one boundary gives both entries
of that edge: setup is the least x tried that stores b (the window's high end), and hold of the same
edge (data leaves the written a after the enable falls) is minus the greatest x tried that stores a
(minus the window's low end). One search runs one pair of data directions; each pin's other direction
comes from the second search.

One cell holds both bits, each with its own data edge, so one run tries one offset of each bit at each
grid point still open. Every offset is a whole number of GRID_PS steps and a window is kept in steps.
Each window first has its low and then its high end tried (widened where an end stores the wrong
value), then is halved at the floor of its mean until it is one step; a point leaves the runs once
the windows of all its bits are done. A boundary where the stored value changes once so ends in the
one grid cell that holds it, whatever the first window.

A prior window (from the committed Liberty) is rounded outward to the grid and tried first, ends then
halvings; where one of its ends stores the wrong value it falls back to the cold first window.

Staggered copies of the cell in one run cost more: every copy's edge shortens the steps of the whole
circuit, so a run of n copies costs about n squared single runs.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import liberty
from . import ngspice
from .deck import CONSTRAINT_SLEWS, OFF_GRID, RAMP, node
from .ngspice import Corner

GRID_PS = 2         # every offset tried is a whole multiple; a final window is one step
WIDEN = 2           # widenings of one window at most
PRIOR_RUNS = 2      # both ends of a prior that stores the wrong value
# largest step: a quarter of the faster ramp, at most 10 ps; at 50 ps one setup came out 4.5 ps short
STEP_PS = (2.0, 10.0)
REACH_NS = 0.4      # a latch's own delay, either side of the ramps


class ConstraintError(ValueError):
    pass


@dataclass
class Trial:
    """One grid point of one run: the offset of each data pin."""
    i: int                      # constrained (data) slew index
    j: int                      # related (enable) slew index
    off: dict[str, float] = field(default_factory=dict)      # ns, data 50% before enable 50%


# WINDOW
@dataclass(frozen=True)
class Window:
    """Offsets about one boundary, in steps of GRID_PS. An end counts as known once a run has tried
    it: lo stored the old value, hi the new one. A prior window falls back to the cold one where an
    end stores the wrong value."""
    lo: int
    hi: int
    lo_known: bool = False
    hi_known: bool = False
    widened: int = 0
    prior: bool = False


def ns(k: int) -> float:
    """An offset of k steps in ns; 2k / 1000 is the double nearest the decimal."""
    return k * GRID_PS / 1e3


def steps(x: float) -> float:
    """An offset in ns in steps, with the last digits that a decimal in ns leaves dropped."""
    return round(x * 1e3 / GRID_PS, 6)


def first_window(data_ramp: float, en_ramp: float) -> Window:
    """A quarter of each ramp and a latch's own delay either side, made GRID_PS times a power of two
    wide about its centre on the grid, which costs no halving more."""
    # The 256 boundaries of cem_lat2_1 and cem_lat2rd_1 at typ and slow, both in the committed Liberty
    # (make char of 2026-12-20) and in our 2 ps windows of this search, lie 0.35 ns or more inside
    # this window, which needs 167 halvings a search where the old one (half of each ramp and 0.4 ns)
    # needed 181.
    # Rounding the ends outward would make it one step more than a power of two, and one halving
    # more at its top cells; the centre moves by 1 ps at most, against 80 ps or more to spare.
    lo, hi = -(en_ramp / 4 + REACH_NS), (data_ramp + en_ramp) / 4 + REACH_NS
    width = 1
    while width * GRID_PS < round((hi - lo) * 1e3, 6):
        width *= 2
    low = round(steps((lo + hi) / 2)) - width // 2
    return Window(low, low + width)


def prior_window(lo: float, hi: float, cold: Window) -> Window:
    """A prior (lo, hi) in ns rounded outward to the grid. One no narrower than the cold window
    saves no run, so the cold window stands."""
    a, b = math.floor(steps(lo)), math.ceil(steps(hi))
    if not a < b:
        raise ConstraintError(f"the prior window ({lo:.6g}, {hi:.6g}) ns is empty")
    if b - a >= cold.hi - cold.lo:
        return cold
    return Window(a, b, prior=True)


def narrow(w: Window) -> bool:
    """Whether a window is one step."""
    return w.hi - w.lo <= 1


def done(w: Window) -> bool:
    return w.lo_known and w.hi_known and narrow(w)


def pick(w: Window) -> int:
    """The offset to try next: the low end, the high end, then the grid point at the floor of the
    mean, strictly inside."""
    if done(w):
        raise ConstraintError(f"the window ({ns(w.lo):.6g}, {ns(w.hi):.6g}) ns is done")
    if not w.lo_known:
        return w.lo
    if not w.hi_known:
        return w.hi
    return (w.lo + w.hi) // 2


def told(w: Window, new: bool, cold: Window | None = None) -> Window:
    """The window after its pick stored the new value (new) or the old one. An end that stores the
    wrong value gives a window twice as wide beyond it, with that end known; for a prior window it
    gives cold, the point's first window with both ends untried."""
    x, width = pick(w), w.hi - w.lo
    wrong = (not w.lo_known and new) or (w.lo_known and not w.hi_known and not new)
    if wrong and w.prior:
        if cold is None:
            raise ConstraintError(f"the prior window ({ns(w.lo):.6g}, {ns(w.hi):.6g}) ns has no cold window")
        return cold
    if not w.lo_known:
        if new:
            return Window(x - 2 * width, x, False, True, w.widened + 1)
        return replace(w, lo_known=True)
    if not w.hi_known:
        if not new:
            return Window(x, x + 2 * width, True, False, w.widened + 1)
        return replace(w, hi_known=True)
    return replace(w, hi=x) if new else replace(w, lo=x)


def halvings(width: int) -> int:
    """Halvings that take a window of width steps to one step, where the boundary is always in the
    upper, larger half."""
    n = 0
    while width > 1:
        width -= width // 2
        n += 1
    return n


def runs_most() -> int:
    """Runs of one search at most: both ends of a prior that fails, then the cold search: both ends,
    an end again after each widening, and the halvings of the widest window widened WIDEN times."""
    widest = max(w.hi - w.lo for w in (first_window(d / RAMP, e / RAMP) for d in CONSTRAINT_SLEWS
                                       for e in CONSTRAINT_SLEWS))
    return PRIOR_RUNS + 2 + WIDEN + halvings(widest * 2 ** WIDEN)


# PRIOR
def read_prior(path: Path | None) -> dict[str, liberty.Cell] | None:
    """The cells of a Liberty file; None where there is no file. A file that cannot be read is an
    error that names it."""
    if path is None or not Path(path).exists():
        return None
    try:
        return liberty.read(path)
    except liberty.LibertyError as e:
        raise ConstraintError(f"prior {e}") from None


def prior_of(cells: dict[str, liberty.Cell] | None, path: Path, cell, new: dict[str, int]
             ) -> dict[tuple[int, int], dict[str, tuple[float, float]]]:
    """Per point and data pin, the window (lo, hi) ns of the pin's edge to its new value: lo minus
    its hold_falling and hi its setup_falling, rise_constraint for a pin moving to 1, else
    fall_constraint. A cell, pin or table that is not there gives no prior for that pin."""
    got: dict[tuple[int, int], dict[str, tuple[float, float]]] = {}
    if cells is None or cell.name not in cells:
        return got
    n = len(CONSTRAINT_SLEWS)
    for d, v in new.items():
        key = "rise_constraint" if v == 1 else "fall_constraint"
        tabs = {}
        for kind in ("setup_falling", "hold_falling"):
            found = [c for c in cells[cell.name].constraints
                     if c.pin == d and c.related == cell.enables[0] and c.type == kind and key in c.tables]
            if len(found) > 1:
                raise ConstraintError(f"prior {path}: cell {cell.name} pin {d}: {len(found)} {kind} {key} tables")
            if found:
                tabs[kind] = found[0].tables[key]
        if len(tabs) < 2:
            continue
        for kind, t in tabs.items():
            what = f"prior {path}: cell {cell.name} pin {d} {kind} {key}"
            for name, index in (("index_1", t.index_1), ("index_2", t.index_2)):
                if len(index) != n or any(not math.isclose(a, b, rel_tol=1e-5) for a, b in zip(index, CONSTRAINT_SLEWS)):
                    raise ConstraintError(f"{what}: expected {name} {', '.join(map(str, CONSTRAINT_SLEWS))}, "
                                          f"the kit's constraint grid, got {', '.join(f'{x:g}' for x in index)}")
            if len(t.values) != n or any(len(r) != n for r in t.values):
                raise ConstraintError(f"{what}: expected {n} rows of {n} numbers, "
                                      f"got rows of {', '.join(str(len(r)) for r in t.values)}")
        for i in range(n):
            for j in range(n):
                lo, hi = -tabs["hold_falling"].values[i][j], tabs["setup_falling"].values[i][j]
                if not lo < hi:
                    raise ConstraintError(f"prior {path}: cell {cell.name} pin {d} {key} at ({i},{j}): setup "
                                          f"{hi:g} ns and hold {-lo:g} ns leave no window")
                got.setdefault((i, j), {})[d] = (lo, hi)
    return got


# DECK
def deck(cell, ports: list[str], netlist: str, corner: Corner, new: dict[str, int], trials: list[Trial],
         stage_ns: float, scale: float = 1.0) -> tuple[str, list[str]]:
    """One session: the open grid points of one pair of data directions, each data pin at its own
    offset. Returns the deck and the names its log must hold."""
    en = cell.enables[0]
    datas = list(new)
    shown = {x.data: next(o for o in cell.outputs if x.data in cell.support(o)) for x in cell.latches}
    fixed = cell.enabled()
    vdd = corner.vdd
    lines = [f"{cell.name} setup and hold at {corner.name}, data to {' '.join(f'{d}={v}' for d, v in new.items())}: "
             f"{len(trials)} points, written by cemgen.char",
             ngspice.header(corner), ngspice.OPTIONS, f".include {netlist}",
             ".param dramp=0.1n eramp=0.1n tfall=2n " + " ".join(f"off_{node(d)}=0" for d in datas),
             "vdd vdd 0 'vdd'"]
    for pin, v in fixed.items():
        lines.append(f"v{node(pin)} {node(pin)} 0 {vdd if v else 0:g}")
    # the enable: high from the start, falls with its 50% point at tfall
    lines.append(f"v{node(en)} {node(en)} 0 pwl(0 'vdd' 'tfall-eramp/2' 'vdd' 'tfall+eramp/2' 0)")
    for d in datas:
        a, b = _v(1 - new[d]), _v(new[d])
        at = f"tfall-off_{node(d)}"
        lines.append(f"v{node(d)} {node(d)} 0 pwl(0 {a} '{at}-dramp/2' {a} '{at}+dramp/2' {b})")
    pins = {p: node(p) for p in ports}
    pins.update(VDD="vdd", VSS="0")
    lines.append(f"xdut {' '.join(pins[p] for p in ports)} {cell.name}")
    lines += [f"c{node(out)} {node(out)} 0 1f" for out in cell.outputs]
    lines.append(".control")
    names = []
    for t in trials:
        dramp, eramp = CONSTRAINT_SLEWS[t.i] / RAMP, CONSTRAINT_SLEWS[t.j] / RAMP
        # every ramp starts after 0.3 ns; the stop leaves the last edge one and a half stage times to settle
        offs = [t.off[d] for d in datas]
        early, late = max(offs), -min(offs)
        tfall = 0.3 + max(eramp / 2, max(0.0, early) + dramp / 2)
        stop = tfall + max(eramp / 2, max(0.0, late) + dramp / 2) + 1.5 * stage_ns
        lines += [f"alterparam dramp={dramp:.6g}n", f"alterparam eramp={eramp:.6g}n", f"alterparam tfall={tfall:.6g}n"]
        lines += [f"alterparam off_{node(d)}={t.off[d]:.9g}n" for d in datas]
        step = min(STEP_PS[1], max(STEP_PS[0], min(dramp, eramp) * 1000 / 4)) * scale * OFF_GRID
        lines += ["reset", f"tran 10p {stop:.9g}n 0 {step:.3g}p"]
        for d in datas:
            name = f"v{t.i}{t.j}_{node(d)}"
            lines.append(f"meas tran {name} find v({node(shown[d])}) at={stop - 0.01:.6g}n")
            lines.append(f'echo "{name} = $&{name}"')
            names.append(name)
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def _v(v: int) -> str:
    return "'vdd'" if v else "0"


def stores_new(new: int, level: float, vdd: float) -> bool:
    """Whether an output that shows its bit ended at the new value; between the rails is an error."""
    if abs(level - vdd / 2) < 0.25 * vdd:
        raise ConstraintError(f"an output ends at {level:.3g} V, between the rails")
    return (level > vdd / 2) == bool(new)


# SEARCH
def search(cell, ports, netlist: Path, corner: Corner, new: dict[str, int], folder: Path, stage_ns: float,
           prior: dict[tuple[int, int], dict[str, tuple[float, float]]] | None = None
           ) -> dict[tuple[int, int], dict[str, tuple[float, float]]]:
    """One pair of data directions (new: the value each data pin moves to) at every 4x4 point: the
    final window (lo, hi) in ns per data pin, lo storing the old value and hi the new one, each a
    whole number of GRID_PS. prior: a window (lo, hi) ns to try first per point and pin, as
    prior_of reads it from a Liberty file or as a search returns it."""
    n = len(CONSTRAINT_SLEWS)
    keys = [(i, j) for i in range(n) for j in range(n)]
    cold = {k: first_window(CONSTRAINT_SLEWS[k[0]] / RAMP, CONSTRAINT_SLEWS[k[1]] / RAMP) for k in keys}
    what = f"{cell.name} {' '.join(f'{d}={v}' for d, v in new.items())} at {corner.name}"
    win = {}
    for k in keys:
        for d in new:
            p = (prior or {}).get(k, {}).get(d)
            try:
                win[(k, d)] = cold[k] if p is None else prior_window(*p, cold[k])
            except ConstraintError as e:
                raise ConstraintError(f"{what}, point ({k[0]},{k[1]}) {d}: {e}") from None
    most = runs_most()
    ngspice.prepare(folder)
    runs = 0
    while live := [k for k in keys if not all(done(win[(k, d)]) for d in new)]:
        if runs == most:
            (i, j), d = next(key for key in win if not done(win[key]))
            w = win[((i, j), d)]
            raise ConstraintError(f"{what}, point ({i},{j}) {d}: the window ({ns(w.lo):.6g}, {ns(w.hi):.6g}) ns is "
                                  f"still open after {most} runs, the most a search may use; {folder}")
        trials = [Trial(i, j, {d: ns(_offset(win[((i, j), d)])) for d in new}) for (i, j) in live]
        path, log = folder / f"run{runs}.sp", folder / f"run{runs}.log"
        values = _run(cell, ports, netlist, corner, new, trials, stage_ns, path, log)
        runs += 1
        for t in trials:
            for d in new:
                key = ((t.i, t.j), d)
                if done(win[key]):
                    continue
                try:
                    got = stores_new(new[d], values[f"v{t.i}{t.j}_{node(d)}"], corner.vdd)
                except ConstraintError as e:
                    raise ConstraintError(f"{log}: point ({t.i},{t.j}) {d} at {t.off[d]:.6g} ns: {e}") from None
                w = told(win[key], got, cold[(t.i, t.j)])
                if w.widened > WIDEN:
                    raise ConstraintError(f"{what}, point ({t.i},{t.j}) {d}: {t.off[d]:.6g} ns stores the "
                                          f"{'new' if got else 'old'} value; after {WIDEN} widenings the window "
                                          f"({ns(win[key].lo):.6g}, {ns(win[key].hi):.6g}) ns holds no boundary; "
                                          f"{folder}")
                win[key] = w
    return {k: {d: (ns(win[(k, d)].lo), ns(win[(k, d)].hi)) for d in new} for k in keys}


def _offset(w: Window) -> int:
    """A bit that is done moves at its high end, which stored the new value."""
    return w.hi if done(w) else pick(w)


def _run(cell, ports, netlist, corner, new, trials, stage_ns, path: Path, log: Path) -> dict[str, float]:
    """One session, again with a shorter largest step where ngspice stops on a collapsed step."""
    for n, scale in enumerate(ngspice.RETRY_STEPS):
        text, names = deck(cell, ports, str(netlist), corner, new, trials, stage_ns, scale)
        path.write_text(text)
        try:
            return ngspice.run(path, log, names)
        except ngspice.NgspiceError:
            if not ngspice.stuck(log) or n == len(ngspice.RETRY_STEPS) - 1:
                raise
            log.rename(log.with_suffix(f".stuck{n}.log"))
