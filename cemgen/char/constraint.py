"""Setup and hold of latch data against the enable's falling edge, each the worst over copies of the
cell, from a bisection on a 2 ps grid.

A data edge from the old value a to the new value b crosses 50% x ns before the enable falls (50% to
50%). The latch stores b where x is large and a where x is small. One search moves one data pin to b
in copies of the cell that share every source: the other data pins move either way at the same
instant or stand at either level, and every output carries the least load of the tables or
max_capacitance. Setup is the least x tried at which every copy stores b; hold of the same edge (data
leaves the written a after the enable falls) is minus the greatest x tried at which every copy keeps a.
Each copy's latch is read at its q: an output pin, or a net inside the copy.

So each point has two windows: every (the boundary past which every copy stores b) and some (past which
some copy does). They are one window while each run finds the copies agreeing; after a run in which
they disagree, every is halved to one step first, then some. Every offset is a whole number of GRID_PS
steps. A window first has its low and then its high end tried (widened where an end stores the wrong
value), then is halved at the floor of its mean until it is one step; a point leaves the runs once both
its windows are done.

Searched and checked copies: the searched ones (the other data pins moving the same way or standing
at b) are bisected; each checked one (moving the other way or standing at a) must then store b at hi
and keep a at lo, and a point where one does not is bisected again with all the copies.

A prior (the committed Liberty's setup and hold, rounded outward to the grid) stands where every copy
stores b at hi and keeps a at lo and, where it is wider than a step, some copy keeps a one step below hi
and some copy stores b one step above lo. A point whose prior does not stand is bisected.

Copies that share every edge cost about their number in single runs. Staggered copies, each at its
own offset, cost more: every copy's edge shortens the steps of the whole circuit.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import liberty
from . import ngspice
from .deck import CALIBRATION_RC, CONSTRAINT_SLEWS, OFF_GRID, RAMP, node
from .ngspice import Corner

GRID_PS = 2         # every offset tried is a whole multiple; a final window is one step
WIDEN = 2           # widenings of one window at most
PRIOR_RUNS = 2      # a prior's ends with every copy, then a step inside each with the searched copies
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
    it: lo stored the old value, hi the new one. prior marks a window read from a Liberty file."""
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


def told(w: Window, new: bool) -> Window:
    """The window after its pick stored the new value (new) or the old one. An end that stores the
    wrong value gives a window twice as wide beyond it, with that end known."""
    x, width = pick(w), w.hi - w.lo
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
    """Runs of one bisection at most: for each of a point's two windows, both ends, an end again after
    each widening, and the halvings of the widest window widened WIDEN times. A search adds the runs of
    its prior (up to six), two runs of its checked copies, and a second bisection where they disagree."""
    widest = max(w.hi - w.lo for w in (first_window(d / RAMP, e / RAMP) for d in CONSTRAINT_SLEWS
                                       for e in CONSTRAINT_SLEWS))
    return 2 * (2 + WIDEN + halvings(widest * 2 ** WIDEN))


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


# COPIES
@dataclass(frozen=True)
class Copy:
    """One instance of the cell in a session: what each other data pin does while the searched pin
    moves (moves to 1 or to 0 at the same instant, or stands at 0 or 1), and the load on every
    output (pF)."""
    others: tuple[tuple[str, str], ...]
    load: float

    def label(self) -> str:
        return ", ".join([*(f"{d} {MOTION[c]}" for d, c in self.others), f"{self.load * 1e3:g} fF"])


MOTION = {"rise": "rises with it", "fall": "falls with it", "0": "at 0", "1": "at 1"}


def conditions(new: int) -> tuple[tuple[str, ...], tuple[str, ...]]:
    """What each other data pin does while the searched pin moves to new, as (searched, checked):
    searched, moving the same way at the same instant or standing at new, which set the entries in
    our runs; checked at the ends of each final window, moving the other way or standing at the old
    value (doc/char.rst, "Setup and hold")."""
    return (("rise", "1"), ("fall", "0")) if new else (("fall", "0"), ("rise", "1"))


def copies(cell, pin: str, new: int, loads) -> tuple[list[Copy], list[Copy]]:
    """The copies of one search, (searched, checked): each condition of the other data pins, all alike,
    at each load."""
    if pin not in cell.data:
        raise ConstraintError(f"{cell.name}: {pin} is not a latch's data pin ({', '.join(cell.data)})")
    others = [d for d in cell.data if d != pin]
    loads = sorted(set(loads))
    if not loads or any(not c > 0 for c in loads):
        raise ConstraintError(f"{cell.name}: expected loads above 0 pF, got {loads}")
    if not others:
        return [Copy((), c) for c in loads], []
    return tuple([Copy(tuple((d, how) for d in others), c) for how in hows for c in loads]
                 for hows in conditions(new))


def latch_q(cell, pin: str) -> str:
    """The q of the latch that takes pin."""
    return next(x.q for x in cell.latches if x.data == pin)


def storage_node(cell, pin: str, ports: list[str], k: int) -> str:
    """The node that shows a pin's latch in copy k: its q, an output port or a net inside the copy."""
    q = latch_q(cell, pin)
    return f"{node(q)}_k{k}" if q in ports else f"xk{k}.{node(q)}"


# DECK
def deck(cell, ports: list[str], netlist: str, corner: Corner, pin: str, new: int, group: list[Copy],
         trials: list[Trial], stage_ns: float, scale: float = 1.0, rc: float = CALIBRATION_RC
         ) -> tuple[str, list[str]]:
    """One session: the open grid points of one data pin moving to new, in every copy of group at
    once. A pin that moves with it crosses 50% at the same instant. Each copy's latch q is read at the
    end; where q is an output port, the end leaves 4.6 RC of the largest load (rc in ns per pF, from
    the cell's calibration). Returns the deck and the names its log must hold."""
    en = cell.enables[0]
    fixed = cell.enabled()
    vdd = corner.vdd
    settle = 4.6 * rc * max(c.load for c in group) if latch_q(cell, pin) in ports else 0.0
    read = [storage_node(cell, pin, ports, k) for k in range(len(group))]
    lines = [f"{cell.name} setup and hold at {corner.name}, {pin}={new}, {len(group)} copies: {len(trials)} points, "
             "written by cemgen.char",
             ngspice.header(corner), ngspice.OPTIONS, f".include {netlist}",
             ".param dramp=0.1n eramp=0.1n tfall=2n off=0", "vdd vdd 0 'vdd'"]
    for p, v in fixed.items():
        lines.append(f"v{node(p)} {node(p)} 0 {vdd if v else 0:g}")
    # the enable: high from the start, falls with its 50% point at tfall
    lines.append(f"v{node(en)} {node(en)} 0 pwl(0 'vdd' 'tfall-eramp/2' 'vdd' 'tfall+eramp/2' 0)")
    movers = {pin: (node(pin), new)}
    for c in group:
        for d, how in c.others:
            if how in ("rise", "fall"):
                movers[f"{d}_{how}"] = (f"{node(d)}_{how}", int(how == "rise"))
    for src, b in movers.values():
        lines.append(f"v{src} {src} 0 pwl(0 {_v(1 - b)} 'tfall-off-dramp/2' {_v(1 - b)} 'tfall-off+dramp/2' {_v(b)})")
    for k, c in enumerate(group):
        how = dict(c.others)
        nets = []
        for p in ports:
            if p == pin or p == en or p in fixed:
                nets.append(node(p))
            elif p in how:
                nets.append({"0": "0", "1": "vdd"}.get(how[p], f"{node(p)}_{how[p]}"))
            elif p in cell.outputs:
                nets.append(f"{node(p)}_k{k}")
            elif p in ("VDD", "VSS"):
                nets.append("vdd" if p == "VDD" else "0")
            else:
                raise ConstraintError(f"{cell.name}: port {p} is no input, output or supply of the spec")
        lines.append(f"xk{k} {' '.join(nets)} {cell.name}")
        lines += [f"c{node(o)}_k{k} {node(o)}_k{k} 0 {c.load * 1e3:.6g}f" for o in cell.outputs]
    lines.append(".control")
    names = []
    for t in trials:
        dramp, eramp = CONSTRAINT_SLEWS[t.i] / RAMP, CONSTRAINT_SLEWS[t.j] / RAMP
        # every ramp starts after 0.3 ns; the stop leaves the last edge one and a half stage times, and
        # where the latch's q is an output, 4.6 RC of its load
        off = t.off[pin]
        tfall = 0.3 + max(eramp / 2, max(0.0, off) + dramp / 2)
        stop = tfall + max(eramp / 2, max(0.0, -off) + dramp / 2) + 1.5 * stage_ns + settle
        lines += [f"alterparam dramp={dramp:.6g}n", f"alterparam eramp={eramp:.6g}n", f"alterparam tfall={tfall:.6g}n",
                  f"alterparam off={off:.9g}n"]
        step = min(STEP_PS[1], max(STEP_PS[0], min(dramp, eramp) * 1000 / 4)) * scale * OFF_GRID
        lines += ["reset", f"tran 10p {stop:.9g}n 0 {step:.3g}p"]
        for k, at in enumerate(read):
            name = f"v{t.i}{t.j}_k{k}"
            lines.append(f"meas tran {name} find v({at}) at={stop - 0.01:.6g}n")
            lines.append(f'echo "{name} = $&{name}"')
            names.append(name)
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def _v(v: int) -> str:
    return "'vdd'" if v else "0"


def stores_new(new: int, level: float, vdd: float) -> bool:
    """Whether a latch q ended at the new value; between the rails is an error."""
    if abs(level - vdd / 2) < 0.25 * vdd:
        raise ConstraintError(f"a latch ends at {level:.3g} V, between the rails")
    return (level > vdd / 2) == bool(new)


# SEARCH
@dataclass(frozen=True)
class Pair:
    """The two windows of one point: every is the boundary past which every copy stores the new value
    (its hi is the setup), some the boundary past which some copy does (its lo is minus the hold).
    While every run has found the copies agreeing, both are one window."""
    every: Window
    some: Window


def pair_done(p: Pair) -> bool:
    return done(p.every) and done(p.some)


def pair_pick(p: Pair) -> int:
    """The offset to try next: every's pick until it is done, then some's."""
    return pick(p.every) if not done(p.every) else pick(p.some)


def pair_told(p: Pair, x: int, every: bool, some: bool) -> Pair:
    """The pair after a run at x in which every copy (every) or some copy (some) stored the new value;
    each window that picks x takes its own answer."""
    e, s = p.every, p.some
    if not done(e) and pick(e) == x:
        e = told(e, every)
    if not done(s) and pick(s) == x:
        s = told(s, some)
    return Pair(e, s)


def search(cell, ports, netlist: Path, corner: Corner, pin: str, new: int, group: list[Copy], folder: Path,
           stage_ns: float, prior: dict[tuple[int, int], tuple[float, float]] | None = None,
           rc: float = CALIBRATION_RC, check: list[Copy] = ()) -> dict[tuple[int, int], tuple[float, float]]:
    """One data pin moving to new, in every copy of group and check, at every 4x4 point: (lo, hi) ns per
    point, lo the greatest offset tried at which every copy kept the old value (minus the hold) and hi
    the least at which every copy stored the new one (the setup), each a whole number of GRID_PS.

    prior: a window (lo, hi) ns per point, as prior_of reads it from a Liberty file, rounded outward to
    the grid. It stands where every copy stores the new value at hi and keeps the old one at lo, and,
    where it is wider than a step, some copy keeps the old value one step below hi and some copy stores
    the new one a step above lo (group's copies tried first, then check's).

    A point without a prior, or whose prior does not stand, is bisected with group's copies; each copy
    of check must then store the new value at hi and keep the old one at lo (two runs), and a point
    where one does not is bisected again from its cold window with group and check together."""
    n = len(CONSTRAINT_SLEWS)
    keys = [(i, j) for i in range(n) for j in range(n)]
    cold = {k: first_window(CONSTRAINT_SLEWS[k[0]] / RAMP, CONSTRAINT_SLEWS[k[1]] / RAMP) for k in keys}
    what = f"{cell.name} {pin}={new} at {corner.name}"
    every = [*group, *check]
    win = {k: Pair(cold[k], cold[k]) for k in keys}
    start = {}
    for k, p in (prior or {}).items():
        try:
            w = prior_window(*p, cold[k])
        except ConstraintError as e:
            raise ConstraintError(f"{what}, point ({k[0]},{k[1]}): {e}") from None
        if w.prior:
            start[k] = w
    ngspice.prepare(folder)
    runs = [0]

    def session(copies_, offsets: dict[tuple[int, int], int]) -> dict[tuple[int, int], list[bool]]:
        trials = [Trial(i, j, {pin: ns(x)}) for (i, j), x in offsets.items()]
        path, log = folder / f"run{runs[0]}.sp", folder / f"run{runs[0]}.log"
        values = _run(cell, ports, netlist, corner, pin, new, copies_, trials, stage_ns, path, log, rc)
        runs[0] += 1
        got = {}
        for t in trials:
            got[(t.i, t.j)] = []
            for k, c in enumerate(copies_):
                try:
                    got[(t.i, t.j)].append(stores_new(new, values[f"v{t.i}{t.j}_k{k}"], corner.vdd))
                except ConstraintError as e:
                    raise ConstraintError(f"{log}: point ({t.i},{t.j}) {pin} at {t.off[pin]:.6g} ns, copy {k} "
                                          f"({c.label()}): {e}") from None
        return got

    def stand(points: dict[tuple[int, int], Window]) -> set[tuple[int, int]]:
        """The points whose prior stands, in up to six runs."""
        ok = set(points)
        for end, want_new in (("hi", True), ("lo", False)):
            if ok:
                got = session(every, {k: getattr(points[k], end) for k in ok})
                ok = {k for k in ok if (all(got[k]) if want_new else not any(got[k]))}
        # a step inside each end, where the window is wider than a step: some copy must differ
        for inside, want_new in ((lambda w: w.hi - 1, False), (lambda w: w.lo + 1, True)):
            left = {k for k in ok if not narrow(points[k])}
            for copies_ in (group, check):
                if not left or not copies_:
                    continue
                got = session(copies_, {k: inside(points[k]) for k in left})
                left = {k for k in left if not (any(got[k]) if want_new else not all(got[k]))}
            ok -= left
        return ok

    def bisect(copies_):
        most, first = runs_most(), runs[0]
        while live := [k for k in keys if not pair_done(win[k])]:
            if runs[0] - first == most:
                (i, j) = live[0]
                w = win[(i, j)].every if not done(win[(i, j)].every) else win[(i, j)].some
                raise ConstraintError(f"{what}, point ({i},{j}): the window ({ns(w.lo):.6g}, {ns(w.hi):.6g}) ns "
                                      f"is still open after {most} runs, the most a search may use; {folder}")
            picks = {k: pair_pick(win[k]) for k in live}
            got = session(copies_, picks)
            for key, x in picks.items():
                w = pair_told(win[key], x, all(got[key]), any(got[key]))
                for old, now in ((win[key].every, w.every), (win[key].some, w.some)):
                    if now.widened > WIDEN:
                        raise ConstraintError(f"{what}, point ({key[0]},{key[1]}): after {WIDEN} widenings the "
                                              f"window ({ns(old.lo):.6g}, {ns(old.hi):.6g}) ns holds no boundary "
                                              f"({ns(x):.6g} ns tried last); {folder}")
                win[key] = w

    stood = stand(start)
    for k in stood:
        w = replace(start[k], lo_known=True, hi_known=True)
        win[k] = Pair(replace(w, lo=w.hi - 1), replace(w, hi=w.lo + 1)) if not narrow(w) else Pair(w, w)
    bisect(group)
    todo = [k for k in keys if k not in stood]
    if check and todo:
        at_hi = session(check, {k: win[k].every.hi for k in todo})
        at_lo = session(check, {k: win[k].some.lo for k in todo})
        failed = [k for k in todo if not all(at_hi[k]) or any(at_lo[k])]
        for k in failed:
            win[k] = Pair(cold[k], cold[k])
        if failed:
            bisect(every)
    return {k: (ns(win[k].some.lo), ns(win[k].every.hi)) for k in keys}


def _run(cell, ports, netlist, corner, pin, new, group, trials, stage_ns, path: Path, log: Path,
         rc: float = CALIBRATION_RC) -> dict[str, float]:
    """One session, again with a shorter largest step where ngspice stops on a collapsed step."""
    for n, scale in enumerate(ngspice.RETRY_STEPS):
        text, names = deck(cell, ports, str(netlist), corner, pin, new, group, trials, stage_ns, scale, rc)
        path.write_text(text)
        try:
            return ngspice.run(path, log, names)
        except ngspice.NgspiceError:
            if not ngspice.stuck(log) or n == len(ngspice.RETRY_STEPS) - 1:
                raise
            log.rename(log.with_suffix(f".stuck{n}.log"))
