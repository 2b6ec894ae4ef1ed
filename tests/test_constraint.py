import json
import math
import re
from collections import defaultdict
from pathlib import Path

import pytest

from cemgen import liberty, spec
from cemgen.char import __main__ as char
from cemgen.char import constraint, ngspice, program, run, tables
from cemgen.char.constraint import GRID_PS, ConstraintError, Copy, Pair, Window
from cemgen.char.deck import CONSTRAINT_SLEWS, RAMP, node
from cemgen.char.ngspice import TYP, NgspiceError
from helpers import CELLS, ROOT, case

PORTS = ["D0", "D1", "WE", "Q0", "Q1", "VDD", "VSS"]
PORTS_RD = ["D0", "D1", "WE", "RE", "RBL0", "RBL1", "VDD", "VSS"]
N = len(CONSTRAINT_SLEWS)
GRID = [(i, j) for i in range(N) for j in range(N)]
PS = 1e-3       # ns
STEP = GRID_PS * PS
LIB = f"cemgen_{TYP.name}.lib"
LIGHT, HEAVY = 0.001, 0.0234        # pF: the least load of the tables and cem_lat2_1's max_capacitance
RC = 31.0                           # ns per pF, a calibration other than CALIBRATION_RC
SEARCHES = (("D0", 1), ("D0", 0), ("D1", 1), ("D1", 0))


def lat2() -> program.Cell:
    return program.Cell(spec.load(ROOT / "cells" / "cem_lat2_1.toml"))


def lat2rd() -> program.Cell:
    return program.Cell(spec.load(ROOT / "cells" / "cem_lat2rd_1.toml"))


def first(i: int, j: int) -> Window:
    return constraint.first_window(CONSTRAINT_SLEWS[i] / RAMP, CONSTRAINT_SLEWS[j] / RAMP)


def lo_ns(w: Window) -> float:
    return constraint.ns(w.lo)


def hi_ns(w: Window) -> float:
    return constraint.ns(w.hi)


def mid_ns(w: Window) -> float:
    return (lo_ns(w) + hi_ns(w)) / 2


def cell_of(x: float) -> tuple[float, float]:
    """The grid cell (lo, hi] ns that holds a boundary x: hi the least grid offset at or past x."""
    k = math.floor(x / STEP) - 2
    while constraint.ns(k) < x:
        k += 1
    return constraint.ns(k - 1), constraint.ns(k)


def on_grid(x: float) -> bool:
    """x is a whole number of steps, as the double nearest that decimal."""
    k = round(x / STEP)
    return x == constraint.ns(k)


def grid_steps(x: float) -> int:
    return round(constraint.steps(x))


# FAKE NGSPICE
class Fake:
    """ngspice.run that answers per copy from known boundaries. It reads the copies from the deck:
    each instance xk<k>, its nets (the other data pins give the copy's condition) and its load
    capacitors, and the offset of each alterparam off=. A copy's latch stores the new value where the
    offset is at or past edge(i, j, pin, new, copy), else the old one. The log goes through the real
    log reader."""

    def __init__(self, edge, cell=None, ports=PORTS, vdd=TYP.vdd, garble=None):
        self.edge, self.vdd, self.garble = edge, vdd, garble
        self.cell, self.ports = cell or lat2(), ports
        self.runs: list[list[tuple[int, int, float]]] = []
        self.groups: list[list[Copy]] = []
        self.decks: list[str] = []

    def copies(self, text: str):
        """The searched pin, its new value, the copies and each copy's read node."""
        lines = text.splitlines()
        m = re.search(r" setup and hold at \S+, (\w+)=([01]), (\d+) copies: ", lines[0])
        assert m, lines[0]
        pin, new, count = m[1], int(m[2]), int(m[3])
        nets, caps = {}, defaultdict(dict)
        for line in lines:
            if m := re.fullmatch(r"xk(\d+) (.+) (\w+)", line):
                assert m[3] == self.cell.name and int(m[1]) not in nets, line
                words = m[2].split()
                assert len(words) == len(self.ports), line
                nets[int(m[1])] = dict(zip(self.ports, words))
            elif m := re.fullmatch(r"c(\w+)_k(\d+) (\S+) 0 (\S+)f", line):
                caps[int(m[2])][m[1]] = (m[3], float(m[4]))
        assert sorted(nets) == list(range(count))
        en = self.cell.enables[0]
        group, reads = [], []
        for k in range(count):
            net = nets[k]
            assert net[pin] == node(pin) and net[en] == node(en)
            assert (net["VDD"], net["VSS"]) == ("vdd", "0")
            loads = set()
            for o in self.cell.outputs:
                assert net[o] == f"{node(o)}_k{k}" == caps[k][node(o)][0]
                loads.add(round(caps[k][node(o)][1] * 1e-3, 12))
            assert len(loads) == 1, f"copy {k}: loads {loads}"
            others = []
            for d in self.cell.data:
                if d == pin:
                    continue
                how = {"0": "0", "vdd": "1", f"{node(d)}_rise": "rise", f"{node(d)}_fall": "fall"}[net[d]]
                if how in ("rise", "fall"):
                    assert re.search(rf"(?m)^v{net[d]} {net[d]} 0 pwl\(", text), net[d]
                others.append((d, how))
            group.append(Copy(tuple(others), loads.pop()))
            q = next(x.q for x in self.cell.latches if x.data == pin)
            reads.append(net[q] if q in self.ports else f"xk{k}.{node(q)}")
        return pin, new, group, reads

    def __call__(self, deck_path: Path, log: Path, names):
        text = deck_path.read_text()
        self.decks.append(text)
        pin, new, group, reads = self.copies(text)
        self.groups.append(group)
        off, trials, lines = None, [], []
        for line in text.splitlines():
            if m := re.fullmatch(r"alterparam off=(\S+)n", line):
                off = float(m[1])
            elif m := re.match(r"meas tran (v(\d)(\d)_k(\d+)) find v\((\S+)\) ", line):
                i, j, k = int(m[2]), int(m[3]), int(m[4])
                assert m[5] == reads[k], line
                if not trials or trials[-1][:2] != (i, j):
                    trials.append((i, j, off))
                stored = new if off >= self.edge(i, j, pin, new, group[k]) else 1 - new
                lines.append(f"{m[1]} = {stored * self.vdd:g}")
        self.runs.append(trials)
        if self.garble:
            lines = self.garble(len(self.runs) - 1, lines)
        if lines is not None:
            log.write_text("\n".join(lines) + "\n")
        return ngspice.read_log(log, names)

    def tried(self) -> dict[tuple[int, int], list[int]]:
        """The offsets tried at each point, in steps, run by run."""
        got = defaultdict(list)
        for trials in self.runs:
            for i, j, off in trials:
                got[(i, j)].append(grid_steps(off))
        return got


@pytest.fixture
def fake_kit(monkeypatch, tmp_path):
    """No kit and no ngspice: the header names a kit folder that need not exist."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setattr(ngspice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))


def group_of(cell=None, pin="D0", new=1, loads=(LIGHT, HEAVY)) -> list[Copy]:
    """The searched copies."""
    return constraint.copies(cell or lat2(), pin, new, loads)[0]


def check_of(cell=None, pin="D0", new=1, loads=(LIGHT, HEAVY)) -> list[Copy]:
    """The checked copies."""
    return constraint.copies(cell or lat2(), pin, new, loads)[1]


def search(monkeypatch, folder, fake, pin="D0", new=1, prior=None, group=None, cell=None, ports=PORTS, check=()):
    monkeypatch.setattr(ngspice, "run", fake)
    cell = cell or lat2()
    group = group_of(cell, pin, new) if group is None else group
    return constraint.search(cell, ports, Path(f"{cell.name}.spice"), TYP, pin, new, group, folder, 0.5, prior,
                             check=check)


def width_ps(lo, hi) -> float:
    return (hi - lo) / PS


def shifted(found, by: int, widen: int = 0):
    """Prior windows of a search's result, each moved by steps and widened by steps each way."""
    return {k: (lo + (by - widen) * STEP, hi + (by + widen) * STEP) for k, (lo, hi) in found.items()}


def skew(i, j, d, b, c=None):
    """Unequal boundaries off the grid, a different way for each point, pin and direction; the same
    in every copy."""
    return 0.0731 + 0.0413 * i - 0.0177 * j + (0.0291 if d == "D1" else 0.0) - 0.0123 * b


MOVES_LATER, LOAD_LATER = 0.0231, 0.0047     # ns


def moves(c: Copy) -> bool:
    return all(how in ("rise", "fall") for _, how in c.others)


def spread(edge, late="moves"):
    """edge in the copy that stands or moves as late does not, at the least load; MOVES_LATER ns later
    in a copy whose other data pin moves (late "moves") or stands (late "stands"), and LOAD_LATER more
    at max_capacitance. The copies' boundaries lie 2 to 14 steps apart."""
    def f(i, j, d, b, c):
        return (edge(i, j, d, b) + (MOVES_LATER if moves(c) == (late == "moves") else 0.0)
                + (LOAD_LATER if c.load > LIGHT else 0.0))
    return f


def worst_window(edge, i, j, d, b, group) -> tuple[float, float]:
    """The window a search must end in: the earliest copy's grid lo and the latest copy's grid hi."""
    xs = [edge(i, j, d, b, c) for c in group]
    return cell_of(min(xs))[0], cell_of(max(xs))[1]


# STOP RULE
@pytest.mark.parametrize("lo", [0, 29, -617, 1285])
def test_window_two_steps_wide_continues(lo):
    # 4 ps: one step over the 2 ps stop
    w = Window(lo, lo + 2, True, True)
    assert not constraint.done(w)
    assert constraint.pick(w) == lo + 1


@pytest.mark.parametrize("lo", [0, 29, -617, 1285])
def test_window_one_step_wide_stops(lo):
    w = Window(lo, lo + 1, True, True)
    assert constraint.done(w)
    with pytest.raises(ConstraintError, match="is done"):
        constraint.pick(w)
    # 0.1 + 0.002 - 0.1 was 2.0000000000000018 ps in floating point; in steps it is 1
    assert round(width_ps(lo_ns(w), hi_ns(w)), 9) == GRID_PS


@pytest.mark.parametrize("lo, hi, steps, stops", [
    (0.058, 0.0600001, (29, 31), False),        # just over 2 ps: two steps
    (0.058, 0.060, (29, 30), True),             # 2 ps on the grid: one step
    (0.0585, 0.0595, (29, 30), True),           # under 2 ps: one step
    (-0.060, -0.058, (-30, -29), True),
    (0.0572422, 0.0589258, (28, 30), False),    # 1.68 ps astride a grid point: two steps
])
def test_prior_rounded_outward_stops_in_grid_terms(lo, hi, steps, stops):
    w = constraint.prior_window(lo, hi, first(0, 0))
    assert (w.lo, w.hi) == steps and w.prior and not (w.lo_known or w.hi_known)
    assert constraint.done(Window(w.lo, w.hi, True, True)) == stops


def test_prior_from_liberty_text_lands_on_its_grid_point():
    # -0.086 read from a hold entry and negated is 42.99999999999999 steps by a plain division
    assert -(-0.086) / STEP != 43 and -(-4.06) * 1e3 / GRID_PS != 2030
    assert constraint.steps(0.086) == 43 and constraint.steps(4.06) == 2030
    assert constraint.prior_window(-(-0.086), 0.088, first(0, 0)) == Window(43, 44, prior=True)


def test_prior_no_narrower_than_the_cold_window_is_cold():
    cold = first(0, 0)
    assert constraint.prior_window(lo_ns(cold) - STEP, hi_ns(cold), cold) == cold
    with pytest.raises(ConstraintError, match="empty"):
        constraint.prior_window(0.06, 0.06, cold)


def test_narrow_window_with_an_end_untried_is_not_done():
    assert constraint.pick(Window(0, 1, False, True)) == 0
    assert constraint.pick(Window(0, 1, True, False)) == 1


def test_middle_is_the_floor_of_the_mean_strictly_inside():
    assert constraint.pick(Window(-5, -2, True, True)) == -4
    assert constraint.pick(Window(3, 6, True, True)) == 4
    assert constraint.pick(Window(-1, 1, True, True)) == 0


def test_halvings_to_one_step():
    assert [constraint.halvings(w) for w in (1, 2, 3, 4, 5, 512, 513, 1024)] == [0, 1, 2, 2, 3, 9, 10, 10]
    # the upper half is the larger one; a boundary always there takes them all
    for width in (3, 5, 6, 7, 512, 513, 1000):
        w, n = Window(0, width, True, True), 0
        while not constraint.done(w):
            w, n = constraint.told(w, False), n + 1
        assert n == constraint.halvings(width) and (w.lo, w.hi) == (width - 1, width)


# FIRST WINDOW
def test_first_window_is_a_power_of_two_steps_on_the_grid():
    for i, j in GRID:
        w = first(i, j)
        n = constraint.halvings(w.hi - w.lo)
        assert w.hi - w.lo == 2 ** n
        assert not (w.lo_known or w.hi_known or w.widened or w.prior)
        assert on_grid(lo_ns(w)) and on_grid(hi_ns(w))
        # a quarter of each ramp and 0.4 ns either side, at least
        dr, er = CONSTRAINT_SLEWS[i] / RAMP, CONSTRAINT_SLEWS[j] / RAMP
        lo, hi = -(er / 4 + 0.4), (dr + er) / 4 + 0.4
        assert lo_ns(w) <= lo and hi_ns(w) >= hi
        # the least power of two that holds it, centred within half a step
        assert (w.hi - w.lo) * STEP / 2 < hi - lo
        assert abs(mid_ns(w) - (lo + hi) / 2) <= STEP / 2 + 1e-12


# ONE STEP OF A WINDOW
def test_told_ends_then_halves():
    w = Window(-10, 10)
    w = constraint.told(w, False)               # low end stores the old value
    assert w == Window(-10, 10, True, False)
    w = constraint.told(w, True)                # high end stores the new value
    assert w == Window(-10, 10, True, True)
    assert constraint.told(w, True) == Window(-10, 0, True, True)
    assert constraint.told(w, False) == Window(0, 10, True, True)


def test_told_widens_beyond_a_wrong_end():
    # the low end stores the new value: the boundary lies below it
    assert constraint.told(Window(-10, 10), True) == Window(-50, -10, False, True, 1)
    # the high end stores the old value: the boundary lies above it
    assert constraint.told(Window(-10, 10, True), False) == Window(10, 50, True, False, 1)


def test_told_takes_a_prior_window_as_any_other():
    # prior is a mark: a wrong end widens, a right one is kept, a halving keeps the mark
    p = Window(28, 30, prior=True)
    assert constraint.told(p, True) == Window(24, 28, False, True, 1)
    assert constraint.told(p, False) == Window(28, 30, True, False, prior=True)
    assert constraint.told(constraint.told(p, False), False) == Window(30, 34, True, False, 1)
    w = constraint.told(constraint.told(p, False), True)
    assert constraint.told(w, True) == Window(28, 29, True, True, prior=True)


# PAIR OF WINDOWS
def test_pair_of_copies_that_agree_stays_one_window():
    cold = Window(-8, 8)
    p = Pair(cold, cold)
    for stored in (False, True, True, False, True, False):
        x = constraint.pair_pick(p)
        p = constraint.pair_told(p, x, stored, stored)
        assert p.every == p.some
    assert constraint.pair_done(p) and (p.every.lo, p.every.hi) == (-3, -2)


@pytest.mark.parametrize("every, some, want", [
    (False, True, (Window(-8, 8, True), Window(-40, -8, False, True, 1))),
    # the other way is no outcome of copies (every new and none new); each window still takes its own
    (True, False, (Window(-40, -8, False, True, 1), Window(-8, 8, True))),
])
def test_pair_of_copies_that_disagree_parts(every, some, want):
    cold = Window(-8, 8)
    assert constraint.pair_told(Pair(cold, cold), -8, every, some) == Pair(*want)


def test_pair_picks_every_until_done_then_some():
    p = Pair(Window(10, 14, True, True), Window(-4, -2, True, True))
    seen = []
    while not constraint.pair_done(p):
        x = constraint.pair_pick(p)
        seen.append(x)
        # every copy stores the new value from 13, some copy from -3
        p = constraint.pair_told(p, x, x >= 13, x >= -3)
    assert seen == [12, 13, -3]
    assert (p.some.lo, p.every.hi) == (-4, 13)
    with pytest.raises(ConstraintError, match="is done"):
        constraint.pair_pick(p)


def test_pair_window_that_picks_the_same_offset_takes_its_answer():
    # every's pick 0 is also some's low end: one run answers both
    p = Pair(Window(-2, 2, True, True), Window(0, 1))
    p = constraint.pair_told(p, 0, False, False)
    assert p == Pair(Window(0, 2, True, True), Window(0, 1, True))


# COPIES
def test_conditions_searched_and_checked():
    assert constraint.conditions(1) == (("rise", "1"), ("fall", "0"))
    assert constraint.conditions(0) == (("fall", "0"), ("rise", "1"))


@pytest.mark.parametrize("make, pin", [(lat2, "D0"), (lat2, "D1"), (lat2rd, "D0"), (lat2rd, "D1")])
def test_copies_are_two_conditions_at_two_loads(make, pin):
    cell = make()
    loads = run.constraint_loads(cell)
    assert len(loads) == 2 and loads[0] == LIGHT
    other = "D1" if pin == "D0" else "D0"
    for new, same, still, against, old in ((1, "rise", "1", "fall", "0"), (0, "fall", "0", "rise", "1")):
        searched, checked = constraint.copies(cell, pin, new, loads)
        # searched: the other pin moves the same way or stands at new; checked: the other way or at the old value
        assert searched == [Copy(((other, same),), loads[0]), Copy(((other, same),), loads[1]),
                            Copy(((other, still),), loads[0]), Copy(((other, still),), loads[1])]
        assert checked == [Copy(((other, against),), loads[0]), Copy(((other, against),), loads[1]),
                           Copy(((other, old),), loads[0]), Copy(((other, old),), loads[1])]


def test_copies_take_each_load_once_in_order():
    cell = lat2()
    assert constraint.copies(cell, "D0", 1, (LIGHT, LIGHT)) == (
        [Copy((("D1", "rise"),), LIGHT), Copy((("D1", "1"),), LIGHT)],
        [Copy((("D1", "fall"),), LIGHT), Copy((("D1", "0"),), LIGHT)])
    assert constraint.copies(cell, "D0", 1, (HEAVY, LIGHT)) == constraint.copies(cell, "D0", 1, (LIGHT, HEAVY))
    assert constraint.copies(cell, "D1", 0, (HEAVY, LIGHT)) == constraint.copies(cell, "D1", 0, (LIGHT, HEAVY))


@pytest.mark.parametrize("pin", ["WE", "Q0", "D2", "d0"])
def test_copies_refuse_a_pin_that_is_not_a_data_pin(pin):
    with pytest.raises(ConstraintError, match=rf"cem_lat2_1: {pin} is not a latch's data pin \(D0, D1\)"):
        constraint.copies(lat2(), pin, 1, (LIGHT, HEAVY))


@pytest.mark.parametrize("loads", [(0.0, HEAVY), (LIGHT, -1e-6), (-LIGHT,), (math.nan,), ()])
def test_copies_refuse_a_load_of_0_or_below(loads):
    with pytest.raises(ConstraintError, match=r"cem_lat2_1: expected loads above 0 pF"):
        constraint.copies(lat2(), "D0", 1, loads)


def test_copies_take_a_load_just_above_0():
    searched, checked = constraint.copies(lat2(), "D0", 0, (1e-9,))
    assert [c.load for c in searched] == [c.load for c in checked] == [1e-9, 1e-9]


@pytest.mark.parametrize("new", [1, 0])
def test_copies_of_a_one_latch_cell_are_one_a_load(new):
    # with no other data pin the conditions are one: a second copy would be the same circuit, and
    # none is left to check
    one = program.Cell(spec.load(case("latch.toml")))
    assert constraint.copies(one, "D", new, (LIGHT, HEAVY)) == ([Copy((), LIGHT), Copy((), HEAVY)], [])


def test_copy_labels_name_the_other_pin_and_the_load():
    assert [c.label() for c in group_of(new=1)] == ["D1 rises with it, 1 fF", "D1 rises with it, 23.4 fF",
                                                   "D1 at 1, 1 fF", "D1 at 1, 23.4 fF"]
    assert [c.label() for c in group_of(pin="D1", new=0)] == ["D0 falls with it, 1 fF", "D0 falls with it, 23.4 fF",
                                                              "D0 at 0, 1 fF", "D0 at 0, 23.4 fF"]
    assert [c.label() for c in check_of(new=1)] == ["D1 falls with it, 1 fF", "D1 falls with it, 23.4 fF",
                                                   "D1 at 0, 1 fF", "D1 at 0, 23.4 fF"]


# SEARCH
@pytest.mark.parametrize("where", ["low", "high", "below", "above"])
def test_boundary_inside_each_final_window(monkeypatch, tmp_path, fake_kit, where):
    # near each end of the first window, 0.3 ps inside it or outside it; D1 a different way from D0
    near = {"low": lambda w: lo_ns(w) + 0.3 * PS, "high": lambda w: hi_ns(w) - 0.3 * PS,
            "below": lambda w: lo_ns(w) - 0.3 * PS, "above": lambda w: hi_ns(w) + 0.3 * PS}
    other = {"low": "high", "high": "low", "below": "above", "above": "below"}

    def edge(i, j, d, b, c=None):
        return near[where if d == "D0" else other[where]](first(i, j)) + 0.01 * PS * (i - j)
    for pin, new in (("D0", 1), ("D1", 0)):
        got = search(monkeypatch, tmp_path / pin, Fake(edge), pin, new)
        assert sorted(got) == GRID
        for (i, j), (lo, hi) in got.items():
            assert lo < edge(i, j, pin, new) <= hi
            assert (lo, hi) == cell_of(edge(i, j, pin, new))


def test_entries_are_whole_multiples_of_2ps(monkeypatch, tmp_path, fake_kit):
    fake = Fake(spread(skew))
    cold = search(monkeypatch, tmp_path / "cold", fake)
    search(monkeypatch, tmp_path / "warm", fake, prior=shifted(cold, 2, 3))
    for lo, hi in cold.values():
        assert on_grid(lo) and on_grid(hi) and round((hi - lo) / STEP, 9) > 1
    offs = [float(x) for text in fake.decks for x in re.findall(r"^alterparam off=(\S+)n$", text, re.M)]
    assert len(offs) > 100 and all(on_grid(x) for x in offs)


@pytest.mark.parametrize("late", ["moves", "stands"])
@pytest.mark.parametrize("order", ["made", "reversed"])
def test_two_copies_setup_from_the_later_and_hold_from_the_earlier(monkeypatch, tmp_path, fake_kit, late, order):
    # one load, so two copies: the other data pin moving with D0 and standing at 1, each later in turn
    edge = spread(skew, late)
    group = group_of(loads=(LIGHT,))
    if order == "reversed":
        group = group[::-1]
    assert len(group) == 2 and edge(0, 0, "D0", 1, group[0]) != edge(0, 0, "D0", 1, group[1])
    fake = Fake(edge)
    got = search(monkeypatch, tmp_path / "s", fake, group=group)
    assert fake.groups[0] == group
    for (i, j), (lo, hi) in got.items():
        xs = sorted(edge(i, j, "D0", 1, c) for c in group)
        assert (lo, hi) == (cell_of(xs[0])[0], cell_of(xs[1])[1])
        # setup covers the later copy, which stores the old value one step below; hold the earlier
        assert hi - STEP < xs[1] <= hi and lo < xs[0] <= lo + STEP


@pytest.mark.parametrize("late", ["moves", "stands"])
@pytest.mark.parametrize("order", ["made", "reversed"])
@pytest.mark.parametrize("pin, new", SEARCHES)
def test_four_copies_give_the_worst_of_each(monkeypatch, tmp_path, fake_kit, late, order, pin, new):
    edge = spread(skew, late)
    group = group_of(pin=pin, new=new)
    if order == "reversed":
        group = group[::-1]
    got = search(monkeypatch, tmp_path / "s", Fake(edge), pin, new, group=group)
    assert got == {(i, j): worst_window(edge, i, j, pin, new, group) for i, j in GRID}


def test_copies_that_agree_within_a_step_end_both_windows_in_one(monkeypatch, tmp_path, fake_kit):
    # unequal boundaries in the same 2 ps cell: every run finds the copies agreeing
    def edge(i, j, d, b, c):
        return mid_ns(first(i, j)) + (0.3 + 0.4 * moves(c) + 0.9 * (c.load > LIGHT)) * PS
    fake = Fake(edge)
    got = search(monkeypatch, tmp_path / "s", fake)
    for (i, j), (lo, hi) in got.items():
        mid = (first(i, j).lo + first(i, j).hi) // 2
        assert (lo, hi) == (constraint.ns(mid), constraint.ns(mid + 1))
    # two ends and the halvings of the first window: as one boundary takes
    need = {k: 2 + constraint.halvings(first(*k).hi - first(*k).lo) for k in GRID}
    assert {k: len(v) for k, v in fake.tried().items()} == need


def test_points_done_leave_later_runs(monkeypatch, tmp_path, fake_kit):
    def edge(i, j, d, b, c):
        return mid_ns(first(i, j)) + 0.3 * PS
    fake = Fake(edge)
    search(monkeypatch, tmp_path / "s", fake)
    # two ends, then the halvings of each point's first window
    need = {(i, j): 2 + constraint.halvings(first(i, j).hi - first(i, j).lo) for i, j in GRID}
    assert min(need.values()) < max(need.values())
    assert len(fake.runs) == max(need.values())
    for r, trials in enumerate(fake.runs):
        assert sorted((i, j) for i, j, _ in trials) == sorted(k for k, n in need.items() if n > r), r
    assert [len(t) for t in fake.runs] == [sum(n > r for n in need.values()) for r in range(len(fake.runs))]
    # one tran a trial in each deck, and every copy in every deck
    assert [d.count("\ntran ") for d in fake.decks] == [len(t) for t in fake.runs]
    assert all(g == group_of() for g in fake.groups)


def test_every_done_first_then_some(monkeypatch, tmp_path, fake_kit):
    # the copies part at the first halving: after it, every's offsets lie above the middle until it
    # is done, then some's below it
    def edge(i, j, d, b, c):
        w = first(i, j)
        return mid_ns(w) + (0.3 * PS if c.load > LIGHT else -(hi_ns(w) - lo_ns(w)) / 4 + 0.3 * PS)
    fake = Fake(edge)
    got = search(monkeypatch, tmp_path / "s", fake)
    for k, seq in fake.tried().items():
        w = first(*k)
        mid = (w.lo + w.hi) // 2
        assert seq[:3] == [w.lo, w.hi, mid]
        rest = seq[3:]
        n = next(m for m, x in enumerate(rest) if x < mid)
        assert all(x > mid for x in rest[:n]) and all(x < mid for x in rest[n:])
        assert grid_steps(got[k][1]) == mid + 1 and rest[n - 1] == mid + 1


# WARM START
def run_files(folder: Path) -> list[str]:
    """The decks of a search, in the order of their numbers."""
    return sorted((x.name for x in folder.glob("run*.sp")), key=lambda name: int(name[3:-3]))


def moved(edge, point, which: Copy, by: float):
    """edge, with the one copy which by ns later at point (earlier where by is below 0)."""
    def f(i, j, d, b, c):
        return edge(i, j, d, b, c) + (by if (i, j) == point and c == which else 0.0)
    return f


def within(i, j, d, b, c):
    """Unequal boundaries in one 2 ps grid cell, a different cell for each point, pin and direction:
    every copy agrees at every grid offset."""
    return cell_of(skew(i, j, d, b))[0] + (0.3 + 0.4 * moves(c) + 0.9 * (c.load > LIGHT)) * PS


def points_of(fake: Fake) -> list[list[tuple[int, int]]]:
    """The points of each session, sorted."""
    return [sorted((i, j) for i, j, _ in trials) for trials in fake.runs]


def offsets_of(fake: Fake, r: int) -> dict[tuple[int, int], int]:
    """The offset of each point in session r, in steps."""
    return {(i, j): grid_steps(off) for i, j, off in fake.runs[r]}


def in_steps(found) -> dict[tuple[int, int], tuple[int, int]]:
    return {k: (grid_steps(lo), grid_steps(hi)) for k, (lo, hi) in found.items()}


# points where a checked copy is the latest of all (LATE) or the earliest (EARLY)
LATE, EARLY = {(0, 0), (1, 2), (3, 1)}, {(0, 3), (2, 2), (3, 1)}


def checked_outside(late=LATE, early=EARLY):
    """spread(skew) for D0 rising, with the checked copy D1 at 0 at max_capacitance 30 ps later at the
    points late, 6.9 ps past the latest searched copy, and the checked copy D1 falling at the least load
    30 ps earlier at the points early, 6.9 ps before the earliest searched copy."""
    check = check_of()
    edge = spread(skew)
    for k in late:
        edge = moved(edge, k, check[3], 15 * STEP)
    for k in early:
        edge = moved(edge, k, check[0], -15 * STEP)
    return edge


@pytest.mark.parametrize("pin, new", SEARCHES)
def test_final_windows_are_the_same_from_any_start(monkeypatch, tmp_path, fake_kit, pin, new):
    # boundaries off the grid and, at some points, on a grid point; each start below a different way
    def base(i, j, d, b):
        x = skew(i, j, d, b)
        return constraint.ns(round(x / STEP)) if (i + j) % 3 == 0 else x
    edge = spread(base)
    group, check = group_of(pin=pin, new=new), check_of(pin=pin, new=new)
    want = {k: worst_window(edge, *k, pin, new, group) for k in GRID}
    cold = search(monkeypatch, tmp_path / "cold", Fake(edge), pin, new, check=check)
    assert cold == want
    unaligned = {k: (lo - 0.37 * PS, hi - 0.37 * PS) for k, (lo, hi) in cold.items()}
    mixed = {k: (lo - (5 + k[0]) * STEP, hi - (2 - k[1]) * STEP) for k, (lo, hi) in cold.items()}
    starts = {"warm": cold, "above": shifted(cold, 3), "below": shifted(cold, -3), "wide": shifted(cold, 1, 6),
              "unaligned": unaligned, "mixed": mixed, "too wide": shifted(cold, 0, 5000),
              "some points": {k: v for k, v in shifted(cold, 4).items() if (k[0] + k[1]) % 2}}
    for name, prior in starts.items():
        got = search(monkeypatch, tmp_path / name.replace(" ", "_"), Fake(edge), pin, new, prior, check=check)
        assert got == want, name


def test_prior_no_narrower_than_the_cold_window_is_dropped(monkeypatch, tmp_path, fake_kit):
    # the cold window itself runs as cold; one step narrower is a prior, tried at its hi first
    cold_fake = Fake(centre)
    cold = search(monkeypatch, tmp_path / "cold", cold_fake, check=check_of())
    same = {k: (lo_ns(first(*k)), hi_ns(first(*k))) for k in GRID}
    fake = Fake(centre)
    assert search(monkeypatch, tmp_path / "same", fake, prior=same, check=check_of()) == cold
    assert fake.runs == cold_fake.runs and fake.groups == cold_fake.groups
    narrower = {k: (lo + STEP, hi) for k, (lo, hi) in same.items()}
    fake = Fake(centre)
    assert search(monkeypatch, tmp_path / "narrower", fake, prior=narrower, check=check_of()) == cold
    assert offsets_of(fake, 0) == {k: first(*k).hi for k in GRID}
    assert fake.groups[0] == [*group_of(), *check_of()]


def test_prior_that_stands_where_copies_agree_takes_2_sessions_of_every_copy(monkeypatch, tmp_path, fake_kit):
    group, check = group_of(), check_of()
    cold_fake, fake = Fake(within), Fake(within)
    cold = search(monkeypatch, tmp_path / "cold", cold_fake, check=check)
    assert all(hi - lo == 1 for lo, hi in in_steps(cold).values()) and len(cold_fake.runs) > 10
    assert search(monkeypatch, tmp_path / "warm", fake, prior=cold, check=check) == cold
    # every copy at each point's hi, then at its lo; nothing else
    assert fake.groups == [[*group, *check]] * 2
    assert offsets_of(fake, 0) == {k: hi for k, (lo, hi) in in_steps(cold).items()}
    assert offsets_of(fake, 1) == {k: lo for k, (lo, hi) in in_steps(cold).items()}
    assert run_files(tmp_path / "warm") == ["run0.sp", "run1.sp"]


@pytest.mark.parametrize("order", ["made", "reversed"])
def test_wide_prior_that_stands_takes_2_sessions_of_every_copy_then_2_searched(monkeypatch, tmp_path, fake_kit,
                                                                               order):
    # the latest and the earliest boundaries are searched copies' (and checked copies' alike)
    edge = spread(skew)
    group, check = group_of(), check_of()
    if order == "reversed":
        group, check = group[::-1], check[::-1]
    want = {k: worst_window(edge, *k, "D0", 1, [*group, *check]) for k in GRID}
    assert all(hi - lo > 2 for lo, hi in in_steps(want).values())
    fake = Fake(edge)
    assert search(monkeypatch, tmp_path / "s", fake, prior=want, group=group, check=check) == want
    assert fake.groups == [[*group, *check]] * 2 + [group] * 2
    # hi, lo, a step below hi, a step above lo: every point in every session
    assert points_of(fake) == [GRID] * 4
    for k, (lo, hi) in in_steps(want).items():
        assert fake.tried()[k] == [hi, lo, hi - 1, lo + 1]


@pytest.mark.parametrize("order", ["made", "reversed"])
def test_checked_copy_that_alone_differs_a_step_inside_is_run_there_only(monkeypatch, tmp_path, fake_kit, order):
    # at LATE no searched copy keeps the old value a step below hi, at EARLY none stores the new value a
    # step above lo: a session of the checked copies at those points alone, and the prior stands
    edge = checked_outside()
    group, check = group_of(), check_of()
    if order == "reversed":
        group, check = group[::-1], check[::-1]
    every = [*group, *check]
    want = {k: worst_window(edge, *k, "D0", 1, every) for k in GRID}
    assert all(want[k] != worst_window(edge, *k, "D0", 1, group) for k in LATE | EARLY)
    fake = Fake(edge)
    assert search(monkeypatch, tmp_path / "s", fake, prior=want, group=group, check=check) == want
    assert fake.groups == [every, every, group, check, group, check]
    assert points_of(fake) == [GRID, GRID, GRID, sorted(LATE), GRID, sorted(EARLY)]
    steps_ = in_steps(want)
    assert offsets_of(fake, 3) == {k: steps_[k][1] - 1 for k in LATE}
    assert offsets_of(fake, 5) == {k: steps_[k][0] + 1 for k in EARLY}


@pytest.mark.parametrize("by, stands", [((0, 0), True), ((0, 1), False)])
def test_prior_of_a_one_latch_cell_has_no_checked_session(monkeypatch, tmp_path, fake_kit, by, stands):
    # the heavy copy 2 or 3 steps past the light one, so the window is wider than a step. One step
    # wider at hi, no copy keeps the old value a step below it; with no checked copy to try, the
    # point is bisected
    one = program.Cell(spec.load(case("latch.toml")))
    ports = ["D", "WE", "Q", "VDD", "VSS"]
    group = group_of(one, "D", 1, (LIGHT, HEAVY))
    edge = spread(skew)
    want = {k: worst_window(edge, *k, "D", 1, group) for k in GRID}
    prior = {k: (lo + by[0] * STEP, hi + by[1] * STEP) for k, (lo, hi) in want.items()}
    cold, fake = Fake(edge, one, ports), Fake(edge, one, ports)
    assert search(monkeypatch, tmp_path / "cold", cold, "D", 1, group=group, cell=one, ports=ports) == want
    assert search(monkeypatch, tmp_path / "s", fake, "D", 1, prior, group=group, cell=one, ports=ports) == want
    assert fake.groups[:4] == [group] * 4 and points_of(fake)[:3] == [GRID] * 3
    if stands:
        assert len(fake.runs) == 4 and points_of(fake)[3] == GRID
    else:
        assert fake.runs[3:] == cold.runs


def instances(text: str) -> list[str]:
    return [x for x in text.splitlines() if x.startswith("xk")]


def lat2_instance(k: int, c: Copy) -> str:
    """Copy k of cem_lat2_1 with D0 searched."""
    (d, how), = c.others
    assert d == "D1"
    net = {"rise": "d1_rise", "fall": "d1_fall", "1": "vdd", "0": "0"}[how]
    return f"xk{k} d0 {net} we q0_k{k} q1_k{k} vdd 0 cem_lat2_1"


def test_stand_sessions_hold_the_points_still_judged_in_the_copies_named(monkeypatch, tmp_path, fake_kit):
    # (2,1)'s prior fails at hi and leaves the sessions; the decks hold the copies in order and the
    # points' offsets in order of their trials
    edge = checked_outside()
    group, check = group_of(), check_of()
    want = {k: worst_window(edge, *k, "D0", 1, [*group, *check]) for k in GRID}
    prior = {**want, (2, 1): (want[(2, 1)][0], want[(2, 1)][1] - 3 * STEP)}
    fake = Fake(edge)
    assert search(monkeypatch, tmp_path / "s", fake, prior=prior, check=check) == want
    rest = [k for k in GRID if k != (2, 1)]
    steps_ = in_steps(prior)
    wanted = [([*group, *check], GRID, lambda k: steps_[k][1]), ([*group, *check], rest, lambda k: steps_[k][0]),
              (group, rest, lambda k: steps_[k][1] - 1), (check, sorted(LATE), lambda k: steps_[k][1] - 1),
              (group, rest, lambda k: steps_[k][0] + 1), (check, sorted(EARLY), lambda k: steps_[k][0] + 1)]
    for r, (copies_, points, at) in enumerate(wanted):
        text = fake.decks[r]
        assert instances(text) == [lat2_instance(k, c) for k, c in enumerate(copies_)], r
        trials = [(int(m[1]), int(m[2])) for m in re.finditer(r"(?m)^meas tran v(\d)(\d)_k0 ", text)]
        offs = [grid_steps(float(x)) for x in re.findall(r"(?m)^alterparam off=(\S+)n$", text)]
        assert sorted(trials) == points and offs == [at(k) for k in trials], r
        names = re.findall(r"(?m)^meas tran (v\d\d_k\d+) ", text)
        assert names == [f"v{i}{j}_k{k}" for i, j in trials for k in range(len(copies_))], r
    # then (2,1) alone
    assert points_of(fake)[len(wanted):] == [[(2, 1)]] * (len(fake.runs) - len(wanted))


@pytest.mark.parametrize("order", ["made", "reversed"])
@pytest.mark.parametrize("fails, by, sessions", [
    # by: steps added to the true (lo, hi) at (2,1); sessions: the copies and points of stand's sessions
    ("at hi", (0, -3), [("every", "all"), ("every", "rest"), ("group", "rest"), ("group", "rest")]),
    ("at lo", (3, 0), [("every", "all"), ("every", "all"), ("group", "rest"), ("group", "rest")]),
    ("below hi", (0, 3), [("every", "all"), ("every", "all"), ("group", "all"), ("check", "point"),
                          ("group", "rest")]),
    ("above lo", (-3, 0), [("every", "all"), ("every", "all"), ("group", "all"), ("check", "point"),
                           ("group", "all"), ("check", "point")]),
])
def test_prior_that_fails_bisects_that_point_only(monkeypatch, tmp_path, fake_kit, order, fails, by, sessions):
    # at (2,1) the checked copies are the latest and the earliest, so a step inside each end only
    # they differ; elsewhere the searched copies do. The point whose prior fails is bisected as a cold
    # one is: the searched copies, the checked ones at its ends, then all of them
    point = (2, 1)
    edge = checked_outside({point}, {point})
    group, check = group_of(), check_of()
    if order == "reversed":
        group, check = group[::-1], check[::-1]
    every = [*group, *check]
    want = {k: worst_window(edge, *k, "D0", 1, every) for k in GRID}
    assert want[point] != worst_window(edge, *point, "D0", 1, group)
    prior = {**want, point: (want[point][0] + by[0] * STEP, want[point][1] + by[1] * STEP)}
    cold_fake, fake = Fake(edge), Fake(edge)
    assert search(monkeypatch, tmp_path / "cold", cold_fake, group=group, check=check) == want
    got = search(monkeypatch, tmp_path / "s", fake, prior=prior, group=group, check=check)
    # the true worst over every copy there, and the prior everywhere else
    assert got == want
    n = len(sessions)
    copies_ = {"every": every, "group": group, "check": check}
    points = {"all": GRID, "rest": [k for k in GRID if k != point], "point": [point]}
    assert [(g, p) for g, p in zip(fake.groups[:n], points_of(fake)[:n])] == \
        [(copies_[g], points[p]) for g, p in sessions]
    # then that point alone, tried as cold tries it
    assert points_of(fake)[n:] == [[point]] * (len(fake.runs) - n)
    tried = fake.tried()[point]
    assert tried[len(tried) - len(cold_fake.tried()[point]):] == cold_fake.tried()[point]
    assert fake.groups[n:] == [g for g, t in zip(cold_fake.groups, cold_fake.runs)
                               if point in [(i, j) for i, j, _ in t]]
    assert fake.groups[-1] == every
    assert run_files(tmp_path / "s") == [f"run{r}.sp" for r in range(len(fake.runs))]


def test_prior_astride_a_grid_point_where_copies_agree_is_bisected(monkeypatch, tmp_path, fake_kit):
    # a window of an older search, under 2 ps but astride a grid point, is two steps: a step below its
    # hi every copy stores the new value, so it does not stand, and every point runs as cold
    group, check = group_of(), check_of()
    cold_fake = Fake(within)
    one = search(monkeypatch, tmp_path / "one", cold_fake, check=check)
    old = {k: (lo, hi + 0.1 * PS) for k, (lo, hi) in one.items()}
    fake = Fake(within)
    assert search(monkeypatch, tmp_path / "old", fake, prior=old, check=check) == one
    assert fake.groups[:4] == [[*group, *check]] * 2 + [group, check] and points_of(fake)[:4] == [GRID] * 4
    assert offsets_of(fake, 2) == offsets_of(fake, 3) == {k: hi for k, (lo, hi) in in_steps(one).items()}
    assert fake.runs[4:] == cold_fake.runs and fake.groups[4:] == cold_fake.groups


def test_empty_prior_window_fails_naming_the_point(monkeypatch, tmp_path, fake_kit):
    prior = {(1, 3): (0.06, 0.06)}
    with pytest.raises(ConstraintError, match=r"cem_lat2_1 D0=1 at typ_1p20V_25C, point \(1,3\): .* empty"):
        search(monkeypatch, tmp_path / "s", Fake(skew), prior=prior)


# CHECKED COPIES
@pytest.mark.parametrize("late", ["moves", "stands"])
@pytest.mark.parametrize("pin, new", SEARCHES)
def test_checked_copies_that_agree_cost_2_runs(monkeypatch, tmp_path, fake_kit, late, pin, new):
    # each checked copy's boundary is that of the searched copy that moves or stands as it does, so
    # the earliest and the latest boundaries are checked ones too
    edge = spread(skew, late)
    group, check = group_of(pin=pin, new=new), check_of(pin=pin, new=new)
    bare, fake = Fake(edge), Fake(edge)
    want = search(monkeypatch, tmp_path / "bare", bare, pin, new)
    assert search(monkeypatch, tmp_path / "s", fake, pin, new, check=check) == want
    assert len(fake.runs) == len(bare.runs) + 2
    assert fake.runs[:-2] == bare.runs and fake.groups[:-2] == [group] * len(bare.runs)
    # the checked copies alone at every point: at hi, then at lo
    assert fake.groups[-2:] == [check, check]
    assert fake.runs[-2] == [(i, j, want[(i, j)][1]) for i, j in GRID]
    assert fake.runs[-1] == [(i, j, want[(i, j)][0]) for i, j in GRID]
    assert run_files(tmp_path / "s") == [f"run{r}.sp" for r in range(len(fake.runs))]
    # warm from its own result: its ends with every copy, then a step inside each with the searched
    # ones, which hold the latest and the earliest boundaries; no checked session
    warm = Fake(edge)
    assert search(monkeypatch, tmp_path / "warm", warm, pin, new, prior=want, check=check) == want
    assert warm.groups == [[*group, *check]] * 2 + [group] * 2


@pytest.mark.parametrize("order", ["made", "reversed"])
@pytest.mark.parametrize("at, by", [("hi", 0.05), ("lo", -0.05)])
def test_checked_copy_that_disagrees_searches_its_point_again(monkeypatch, tmp_path, fake_kit, at, by, order):
    # at (2,1) one checked copy's boundary lies over 10 steps past the searched ones: later, so it
    # stores the old value at hi; or earlier, so it stores the new value at lo
    point = (2, 1)
    group, check = group_of(), check_of()
    which = check[3] if at == "hi" else check[0]
    if order == "reversed":
        check = check[::-1]
    edge = moved(spread(skew), point, which, by)
    xs = sorted(edge(*point, "D0", 1, c) for c in group)
    x = edge(*point, "D0", 1, which)
    assert x > xs[-1] + 10 * STEP if at == "hi" else x < xs[0] - 10 * STEP
    bare, fake = Fake(edge), Fake(edge)
    before = search(monkeypatch, tmp_path / "bare", bare)
    got = search(monkeypatch, tmp_path / "s", fake, check=check)
    n = len(bare.runs)
    assert fake.runs[:n] == bare.runs and fake.groups[n:n + 2] == [check, check]
    # that point alone again from its cold window, with every copy in its decks
    again = len(fake.runs) - n - 2
    assert again > 2
    assert [[(i, j) for i, j, _ in trials] for trials in fake.runs[n + 2:]] == [[point]] * again
    assert fake.groups[n + 2:] == [[*group, *check]] * again
    seq, m = fake.tried()[point], len(bare.tried()[point])
    assert seq[m:m + 4] == [grid_steps(before[point][1]), grid_steps(before[point][0]), first(*point).lo,
                            first(*point).hi]
    assert run_files(tmp_path / "s") == [f"run{r}.sp" for r in range(len(fake.runs))]
    # the worst over all copies there: setup from the later checked copy, or hold from the earlier
    assert got[point] == worst_window(edge, *point, "D0", 1, [*group, *check])
    if at == "hi":
        assert got[point] == (before[point][0], cell_of(x)[1]) and got[point][1] > before[point][1]
    else:
        assert got[point] == (cell_of(x)[0], before[point][1]) and got[point][0] < before[point][0]
    # the other points keep their windows
    assert {k: v for k, v in got.items() if k != point} == {k: v for k, v in before.items() if k != point}


# TABLES
def test_setup_is_hi_and_hold_minus_lo(monkeypatch, tmp_path, fake_kit):
    # unequal boundaries (ns) per pin and data direction; a rising D0 needs setup, a falling D0 has
    # a negative setup and so a positive hold. The copies disagree: setup from the latest copy, hold
    # from the earliest
    base = {("D0", 1): 0.2501, ("D0", 0): -0.1003, ("D1", 1): 0.1207, ("D1", 0): 0.3309}

    def edge0(i, j, d, b):
        return base[(d, b)] + 0.05 * i - 0.03 * j
    edge = spread(edge0)
    found = [({d: b}, {k: {d: v} for k, v in search(monkeypatch, tmp_path / f"{d}{b}", Fake(edge), d, b).items()})
             for d, b in SEARCHES]
    # the searches in either order give the same tables
    got = tables.constraint_tables(found, "t")
    assert tables.constraint_tables(found[::-1], "t") == got
    assert list(got) == ["setup_falling", "hold_falling"]
    for (d, b), (new, pts) in zip(SEARCHES, found):
        key = "rise_constraint" if b else "fall_constraint"
        assert new == {d: b}
        for i, j in GRID:
            lo, hi = pts[(i, j)][d]
            early, late = edge0(i, j, d, b), edge0(i, j, d, b) + MOVES_LATER + LOAD_LATER
            setup, hold = got["setup_falling"][d][key][i][j], got["hold_falling"][d][key][i][j]
            assert setup == hi and hold == -lo
            # setup is the latest boundary or up to 2 ps more; hold is minus the earliest and up to 2 ps more
            assert 0 <= setup - late < STEP and 0 < hold + early <= STEP
        # warm from its own result, in 4 runs
        fake = Fake(edge)
        warm = search(monkeypatch, tmp_path / f"warm_{d}{b}", fake, d, b, {k: v[d] for k, v in pts.items()})
        assert {k: {d: v} for k, v in warm.items()} == pts and len(fake.runs) == 4
    # the rising D0 stores 1 in every copy from 0.278 ns before WE falls, in some from 0.25 ns
    assert got["setup_falling"]["D0"]["rise_constraint"][0][0] == pytest.approx(0.2779, abs=2 * PS)
    assert got["hold_falling"]["D0"]["rise_constraint"][0][0] == pytest.approx(-0.2501, abs=2 * PS)
    assert got["setup_falling"]["D0"]["fall_constraint"][0][0] == pytest.approx(-0.0725, abs=2 * PS)
    assert got["hold_falling"]["D0"]["fall_constraint"][0][0] == pytest.approx(0.1003, abs=2 * PS)


def four_searches(monkeypatch, folder, edge):
    """The four searches of cem_lat2_1 as plan's works return them."""
    return [({d: b}, {k: {d: v} for k, v in search(monkeypatch, folder / f"{d}{b}", Fake(edge), d, b).items()})
            for d, b in SEARCHES]


def test_constraint_tables_write_a_liberty(monkeypatch, tmp_path, fake_kit):
    # the tables of four searches in place of cem_lat2rd_1's in the small case, as corner_json puts them
    def edge(i, j, d, b, c):
        return 0.1 * b + 0.02 * i - 0.01 * j + (0.03 if d == "D1" else 0.0) + (0.01 if moves(c) else 0.0)
    found = four_searches(monkeypatch, tmp_path, edge)
    out = write_lib(tmp_path / "small.lib", found, "cem_lat2rd_1")
    read = {(x.pin, x.type): x.tables for x in liberty.read(out)["cem_lat2rd_1"].constraints}
    assert sorted(read) == [("D0", "hold_falling"), ("D0", "setup_falling"), ("D1", "hold_falling"), ("D1", "setup_falling")]
    lo, hi = found[0][1][(2, 1)]["D0"]
    assert read[("D0", "setup_falling")]["rise_constraint"].values[2][1] == hi
    assert read[("D0", "hold_falling")]["rise_constraint"].values[2][1] == -lo
    lo, hi = found[3][1][(1, 2)]["D1"]
    assert read[("D1", "setup_falling")]["fall_constraint"].values[1][2] == hi
    assert read[("D1", "hold_falling")]["fall_constraint"].values[1][2] == -lo


def test_constraint_tables_need_both_directions_of_each_pin():
    pts = {(i, j): {"D0": (0.1, 0.102), "D1": (0.2, 0.202)} for i, j in GRID}
    with pytest.raises(tables.TableError, match="typ/cem_lat2_1 D0: setup_falling has only its rise_constraint"):
        tables.constraint_tables([({"D0": 1, "D1": 0}, pts)], "typ/cem_lat2_1")
    with pytest.raises(tables.TableError, match="typ/cem_lat2_1 D0: two searches give its rise_constraint"):
        tables.constraint_tables([({"D0": 1, "D1": 0}, pts), ({"D0": 1, "D1": 1}, pts)], "typ/cem_lat2_1")
    short = {k: v for k, v in pts.items() if k != (3, 2)}
    with pytest.raises(tables.TableError, match=re.escape("D0 rise_constraint: no window at (3,2)")):
        tables.constraint_tables([({"D0": 1, "D1": 0}, short), ({"D0": 0, "D1": 1}, pts)], "t")
    # one pin a search, as plan gives them: D1 never falls
    one = {k: {"D0": v["D0"]} for k, v in pts.items()}
    d1 = {k: {"D1": v["D1"]} for k, v in pts.items()}
    with pytest.raises(tables.TableError, match="t D1: setup_falling has only its rise_constraint"):
        tables.constraint_tables([({"D0": 1}, one), ({"D0": 0}, one), ({"D1": 1}, d1)], "t")


# PRIOR FILE
def write_lib(path: Path, found, name="cem_lat2_1") -> Path:
    """A Liberty with the tables of the searches for the latch of the small case, named name."""
    top = json.loads(case("char_small.json").read_text())
    top["cells"][1]["name"] = name
    top["cells"][1]["constraints"] = [{"pin": pin, "related": "WE", "type": kind, **tabs}
                                      for kind, of in tables.constraint_tables(found, "t").items() for pin, tabs in of.items()]
    src = path.with_suffix(".json")
    src.write_text(json.dumps(top))
    assert liberty.main([str(src), "-o", str(path)]) == 0
    return path


@pytest.fixture
def prior_lib(monkeypatch, tmp_path, fake_kit):
    """The windows of the four searches of cem_lat2_1 (copies that agree) and a Liberty of them in
    tmp_path/prior."""
    found = four_searches(monkeypatch, tmp_path / "c", skew)
    (tmp_path / "prior").mkdir()
    return found, write_lib(tmp_path / "prior" / LIB, found)


@pytest.fixture
def calibrated(monkeypatch):
    """A calibration that needs no ngspice."""
    monkeypatch.setattr(run, "calibrate", lambda cell, corner, ports, netlist, folder: RC)


def test_prior_read_from_liberty_is_the_search_result(prior_lib):
    found, path = prior_lib
    cells = constraint.read_prior(path)
    for new, got in found:
        assert constraint.prior_of(cells, path, lat2(), new) == got


def constraint_works(folder: Path, prior):
    (folder / "x").mkdir(exist_ok=True)
    (folder / "x" / "cem_lat2_1.spice").write_text(f".subckt cem_lat2_1 {' '.join(PORTS)}\n.ends\n")
    sp = spec.load(ROOT / "cells" / "cem_lat2_1.toml")
    return [w for w in char.plan([sp], [TYP], folder / "runs", folder / "x", prior) if w.label[0] == "constraint"]


# a job's point-edges, a run at a point a copy. Warm: the prior's ends with the 4 searched and the 4
# checked copies, and a step inside each with the searched ones. Cold: a bisection of the searched
# copies and two runs of the checked ones
WARM_EDGES = constraint.PRIOR_RUNS * (2 * 4 + 4) * 16
COLD_EDGES = (constraint.runs_most() * 4 + 2 * 4) * 16


def test_plan_reads_the_prior_and_a_search_that_holds_takes_2_runs(monkeypatch, tmp_path, prior_lib, calibrated):
    # copies that agree: a prior one step wide, so 2 runs of every copy, at its hi and then at its lo
    found, path = prior_lib
    works = constraint_works(tmp_path, tmp_path / "prior")
    assert [w.label[3] for w in works] == ["D01", "D00", "D11", "D10"]
    assert all(w.kind == "constraint_warm" and w.edges == WARM_EDGES for w in works)
    for w, (new, got) in zip(works, found):
        fake = Fake(skew)
        monkeypatch.setattr(ngspice, "run", fake)
        assert w.fn() == (new, got)
        (d, b), = new.items()
        every = [*group_of(pin=d, new=b), *check_of(pin=d, new=b)]
        assert fake.groups == [every] * 2
        assert offsets_of(fake, 0) == {k: grid_steps(v[d][1]) for k, v in got.items()}
        assert offsets_of(fake, 1) == {k: grid_steps(v[d][0]) for k, v in got.items()}
        # the deck of the copies, settled at the cell's calibration
        trials = [constraint.Trial(i, j, {d: off}) for i, j, off in fake.runs[0]]
        netlist = str((tmp_path / "x" / "cem_lat2_1.spice").resolve())
        text, _ = constraint.deck(lat2(), PORTS, netlist, TYP, d, b, every, trials, 0.5, 1.0, RC)
        assert fake.decks[0] == text


@pytest.mark.parametrize("prior", ["none", None, "missing"])
def test_no_prior_file_or_none_means_cold(monkeypatch, tmp_path, fake_kit, calibrated, prior):
    cold = search(monkeypatch, tmp_path / "cold", Fake(skew))
    if prior == "missing":
        prior = tmp_path / "missing"
    assert char._prior_lib(prior, TYP)[1] is None
    w = constraint_works(tmp_path, prior)[0]
    assert w.kind == "constraint" and w.edges == COLD_EDGES
    fake = Fake(skew)
    monkeypatch.setattr(ngspice, "run", fake)
    assert w.fn() == ({"D0": 1}, {k: {"D0": v} for k, v in cold.items()})
    assert len(fake.runs) > 10 and fake.groups[-2:] == [check_of()] * 2


def test_no_such_cell_pin_or_table_means_cold_for_it(tmp_path, prior_lib):
    found, path = prior_lib
    cells = constraint.read_prior(path)
    other = program.Cell(spec.load(ROOT / "cells" / "cem_lat2rd_1.toml"))
    assert constraint.prior_of(cells, path, other, {"D0": 1}) == {}
    # D1's setup_falling without its fall_constraint: D1 falling has no prior, D0 rising keeps its own
    text = path.read_text()
    pin_d1 = text.index("pin (D1)")
    setup = text.index("timing_type : setup_falling;", pin_d1)
    start = text.index("fall_constraint", setup)
    stop = text.index("}", text.index("values", start)) + 1
    path.write_text(text[:start] + text[stop:])
    cut = constraint.read_prior(path)
    assert constraint.prior_of(cut, path, lat2(), {"D1": 0}) == {}
    assert constraint.prior_of(cut, path, lat2(), {"D1": 1}) == found[2][1]
    assert constraint.prior_of(cut, path, lat2(), {"D0": 1}) == found[0][1]
    # so the plan searches D1 falling cold and the rest warm
    works = constraint_works(tmp_path, tmp_path / "prior")
    assert {w.label[3]: w.kind for w in works} == {"D01": "constraint_warm", "D00": "constraint_warm",
                                                   "D11": "constraint_warm", "D10": "constraint"}


def garble_first_values_row(text: str, row: str) -> str:
    start = text.index("values ( \\", text.index("timing_type : setup_falling;"))
    a = text.index('"', start)
    b = text.index('"', a + 1)
    return text[:a + 1] + row + text[b:]


def regrid(text: str) -> str:
    """The first setup table on a 3x3 grid, which the Liberty reader takes."""
    start = text.index("rise_constraint (CONSTRAINT_4x4)", text.index("timing_type : setup_falling;"))
    stop = text.index("}", start)
    table = ('rise_constraint (CONSTRAINT_4x4) {\n index_1 ("0.0186, 0.51636, 1.263");\n'
             ' index_2 ("0.0186, 0.51636, 1.263");\n values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");\n')
    return text[:start] + table + text[stop:]


@pytest.mark.parametrize("garble, why", [
    (lambda t: t[:t.rindex("}")], "unbalanced brace"),
    (lambda t: garble_first_values_row(t, "0.1, 0.1, 0.1"), "expected 4 rows of 4 numbers"),
    (lambda t: garble_first_values_row(t, "0.1, 0.1x, 0.1, 0.1"), "expected a number .* got '0.1x'"),
    (regrid, "expected index_1 0.0186, 0.51636, 1.263, 2.5074, the kit's constraint grid, got 0.0186, 0.51636, 1.263"),
    (lambda t: garble_first_values_row(t, "-1, 0.1, 0.1, 0.1"), r"pin D0 rise_constraint at \(0,0\): setup -1 ns .* leave no window"),
])
def test_garbled_prior_fails_naming_the_file(tmp_path, capsys, prior_lib, garble, why):
    _, path = prior_lib
    path.write_text(garble(path.read_text()))
    with pytest.raises(run.CharError, match=rf"^prior {re.escape(str(path))}: .*{why}"):
        constraint_works(tmp_path, tmp_path / "prior")
    capsys.readouterr()
    assert char.main([str(ROOT / "cells" / "cem_lat2_1.toml"), "--count", "--prior", str(tmp_path / "prior"),
                      "--extracted", str(tmp_path / "x"), "--runs", str(tmp_path / "runs")]) == 1
    assert re.fullmatch(rf"cemgen.char: prior {re.escape(str(path))}: .*{why}.*\n", capsys.readouterr().err)


# RUN COUNT
def worst(i, j, d, b, c):
    """At the widest point each window widens twice: the heavy copies' boundaries lie 4 first-window
    widths above its high end, the light copies' 4 widths below its low end."""
    w = first(3, 3)
    if (i, j) == (3, 3):
        span = hi_ns(w) - lo_ns(w)
        return (hi_ns(w) + 4 * span if c.load > LIGHT else lo_ns(w) - 4 * span) + 0.3 * PS
    return mid_ns(first(i, j)) + 0.3 * PS


def test_runs_most_is_what_a_bisection_can_use(monkeypatch, tmp_path, fake_kit):
    widest = max(first(i, j).hi - first(i, j).lo for i, j in GRID)
    assert first(3, 3).hi - first(3, 3).lo == widest
    one = 2 + constraint.WIDEN + constraint.halvings(widest * 2 ** constraint.WIDEN)
    assert constraint.runs_most() == 2 * one == 34
    fake = Fake(worst)
    got = search(monkeypatch, tmp_path / "s", fake)
    assert got[(3, 3)] == worst_window(worst, 3, 3, "D0", 1, group_of())
    # every's window widens up twice and is halved, then some's down. They share the run at the low
    # end, and a window widened has its other end known: two runs under runs_most
    assert len(fake.runs) == 2 * one - 2
    w, span = first(3, 3), widest
    seq = fake.tried()[(3, 3)]
    assert seq[:4] == [w.lo, w.hi, w.hi + 2 * span, w.hi + 6 * span]
    assert seq[one:one + 2] == [w.lo - 2 * span, w.lo - 6 * span]
    # after the first runs only that point is left
    assert [len(t) for t in fake.runs[-2:]] == [1, 1]


def test_search_past_its_run_count_fails_naming_the_point(monkeypatch, tmp_path, fake_kit):
    fake = Fake(worst)
    cold = search(monkeypatch, tmp_path / "cold", fake)
    used = len(fake.runs)
    # at its limit; and warm, where the prior's sessions do not count: (3,3)'s prior fails at hi
    monkeypatch.setattr(constraint, "runs_most", lambda: used)
    assert search(monkeypatch, tmp_path / "at", Fake(worst)) == cold
    prior = {**cold, (3, 3): (0.1, 0.2)}
    warm = Fake(worst)
    assert search(monkeypatch, tmp_path / "warm", warm, prior=prior) == cold
    assert len(warm.runs) == 2 + used
    # one run past it
    monkeypatch.setattr(constraint, "runs_most", lambda: used - 1)
    for name, start in (("past", None), ("warm_past", prior)):
        folder = tmp_path / name
        with pytest.raises(ConstraintError, match=rf"cem_lat2_1 D0=1 at typ_1p20V_25C, point \(3,3\): the window "
                                                 rf".* is still open after {used - 1} runs, .*; "
                                                 rf"{re.escape(str(folder))}$"):
            search(monkeypatch, folder, Fake(worst), prior=start)
        assert len(list(folder.glob("run*.sp"))) == (used - 1 if start is None else 2 + used - 1)


def test_second_bisection_past_its_run_count_fails_naming_the_point(monkeypatch, tmp_path, fake_kit):
    # at (3,3) a checked copy's boundary lies half a first-window width above it: the second
    # bisection widens that window and takes more runs than the first. Each may take runs_most()
    point, w, check = (3, 3), first(3, 3), check_of()
    edge = moved(centre, point, check[2], hi_ns(w) - lo_ns(w))
    bare, fake = Fake(edge), Fake(edge)
    search(monkeypatch, tmp_path / "bare", bare)
    want = search(monkeypatch, tmp_path / "s", fake, check=check)
    first_runs, second = len(bare.runs), len(fake.runs) - len(bare.runs) - 2
    assert first_runs < second <= constraint.runs_most(), (first_runs, second)
    # at its limit
    monkeypatch.setattr(constraint, "runs_most", lambda: second)
    assert search(monkeypatch, tmp_path / "at", Fake(edge), check=check) == want
    # one run past it
    monkeypatch.setattr(constraint, "runs_most", lambda: second - 1)
    folder = tmp_path / "past"
    with pytest.raises(ConstraintError, match=rf"cem_lat2_1 D0=1 at typ_1p20V_25C, point \(3,3\): the window .* is "
                                             rf"still open after {second - 1} runs, .*; {re.escape(str(folder))}$"):
        search(monkeypatch, folder, Fake(edge), check=check)
    assert len(list(folder.glob("run*.sp"))) == first_runs + 2 + second - 1


@pytest.mark.parametrize("side, widths, fails", [("below", 5, False), ("below", 7, True),
                                                 ("above", 5, False), ("above", 7, True)])
def test_boundary_past_the_widenings_fails_naming_the_point(monkeypatch, tmp_path, fake_kit, side, widths, fails):
    # at (2,1) one copy's boundary lies widths first-window widths outside it: two widenings reach
    # 6 widths, a third would be needed for 7. Below, the earliest copy moves some's window; above,
    # the latest moves every's
    w = first(2, 1)
    width = hi_ns(w) - lo_ns(w)

    def edge(i, j, d, b, c):
        if (i, j) == (2, 1) and c == group_of()[0 if side == "below" else 3]:
            return lo_ns(w) - widths * width + 0.3 * PS if side == "below" else hi_ns(w) + widths * width + 0.3 * PS
        return mid_ns(first(i, j)) + 0.3 * PS
    folder = tmp_path / "s"
    if not fails:
        got = search(monkeypatch, folder, Fake(edge))
        assert got[(2, 1)] == worst_window(edge, 2, 1, "D0", 1, group_of())
        return
    span = w.hi - w.lo
    old = (w.lo - 6 * span, w.lo - 2 * span) if side == "below" else (w.hi + 2 * span, w.hi + 6 * span)
    last = old[0] if side == "below" else old[1]
    shown = f"({constraint.ns(old[0]):.6g}, {constraint.ns(old[1]):.6g}) ns"
    with pytest.raises(ConstraintError, match=rf"cem_lat2_1 D0=1 at typ_1p20V_25C, point \(2,1\): after 2 widenings "
                                             rf"the window {re.escape(shown)} holds no boundary "
                                             rf"\({constraint.ns(last):.6g} ns tried last\); {re.escape(str(folder))}$"):
        search(monkeypatch, folder, Fake(edge))


# LOGS
def centre(i, j, d, b, c):
    return mid_ns(first(i, j)) + 0.3 * PS


def rails(k, run=1):
    """A run's log with copy k's level at (0,0) half the supply."""
    return lambda r, lines: [re.sub(r"= \S+$", "= 0.6", x) if x.startswith(f"v00_k{k} ") else x for x in lines] \
        if r == run else lines


@pytest.mark.parametrize("garble, why", [
    (lambda r, lines: lines if r < 3 else lines[:5] + lines[6:], r"run3\.log: garbled ngspice log: no line 'v\d\d_k\d = number'"),
    (lambda r, lines: lines if r < 2 else None, r"run2\.log: no such ngspice log"),
    (rails(2), r"run1\.log: point \(0,0\) D0 at \S+ ns, copy 2 \(D1 at 1, 1 fF\): a latch ends at 0\.6 V, between the rails"),
    (rails(1), r"run1\.log: point \(0,0\) D0 at \S+ ns, copy 1 \(D1 rises with it, 23\.4 fF\): a latch ends at 0\.6 V, "
               r"between the rails"),
    (lambda r, lines: [re.sub(r"= \S+$", "= nan", x) for x in lines], r"run0\.log: the measure v00_k0 reads 'nan'"),
    (lambda r, lines: [re.sub(r"= \S+$", "= 1.2x", x) for x in lines], r"run0\.log: the measure v00_k0 reads '1\.2x'"),
])
def test_garbled_or_missing_log_fails(monkeypatch, tmp_path, fake_kit, garble, why):
    with pytest.raises((NgspiceError, ConstraintError), match=why):
        search(monkeypatch, tmp_path / "s", Fake(centre, garble=garble))


@pytest.mark.parametrize("after, k, label", [(0, 3, "D1 at 0, 23.4 fF"), (1, 0, "D1 falls with it, 1 fF"),
                                             (2, 6, "D1 at 0, 1 fF")])
def test_checked_copy_between_the_rails_fails_naming_it(monkeypatch, tmp_path, fake_kit, after, k, label):
    # in the run at hi, the run at lo, or the first of the second bisection, where the copies are the
    # searched ones and then the checked ones; at (0,0) a checked copy stores the old value at hi
    group, check = group_of(), check_of()
    edge = moved(centre, (0, 0), check[1], 0.05)
    bare = Fake(edge)
    found = search(monkeypatch, tmp_path / "bare", bare)
    n = len(bare.runs)
    off = (found[(0, 0)][1], found[(0, 0)][0], lo_ns(first(0, 0)))[after]
    fake = Fake(edge, garble=rails(k, n + after))
    with pytest.raises(ConstraintError, match=rf"/run{n + after}\.log: point \(0,0\) D0 at {re.escape(f'{off:.6g}')} ns, "
                                             rf"copy {k} \({label}\): a latch ends at 0\.6 V, between the rails$"):
        search(monkeypatch, tmp_path / "s", fake, check=check)
    assert fake.groups[-1] == (check if after < 2 else [*group, *check])


def level_at(point, k, run, level="0.6"):
    """A run's log with copy k's level at point set to level."""
    name = f"v{point[0]}{point[1]}_k{k} "
    return lambda r, lines: [re.sub(r"= \S+$", f"= {level}", x) if x.startswith(name) else x for x in lines] \
        if r == run else lines


def dropped(point, k, run):
    """A run's log without copy k's line at point."""
    name = f"v{point[0]}{point[1]}_k{k} "
    return lambda r, lines: [x for x in lines if not x.startswith(name)] if r == run else lines


@pytest.mark.parametrize("run_, point, k, label, at", [
    # the sessions of stand: every copy at hi and at lo, then the searched and the checked a step inside
    (0, (0, 0), 6, "D1 at 0, 1 fF", "hi"),
    (1, (1, 2), 1, "D1 rises with it, 23.4 fF", "lo"),
    (2, (0, 0), 2, "D1 at 1, 1 fF", "below hi"),
    (3, (0, 0), 3, "D1 at 0, 23.4 fF", "below hi"),
    (4, (2, 2), 3, "D1 at 1, 23.4 fF", "above lo"),
    (5, (0, 3), 0, "D1 falls with it, 1 fF", "above lo"),
])
def test_stand_session_between_the_rails_fails_naming_the_copy(monkeypatch, tmp_path, fake_kit, run_, point, k,
                                                             label, at):
    edge = checked_outside()
    prior = {p: worst_window(edge, *p, "D0", 1, [*group_of(), *check_of()]) for p in GRID}
    lo, hi = in_steps(prior)[point]
    off = constraint.ns({"hi": hi, "lo": lo, "below hi": hi - 1, "above lo": lo + 1}[at])
    fake = Fake(edge, garble=level_at(point, k, run_))
    with pytest.raises(ConstraintError, match=rf"/run{run_}\.log: point \({point[0]},{point[1]}\) D0 at "
                                             rf"{re.escape(f'{off:.6g}')} ns, copy {k} \({label}\): a latch ends at "
                                             rf"0\.6 V, between the rails$"):
        search(monkeypatch, tmp_path / "s", fake, prior=prior, check=check_of())
    assert len(fake.runs) == run_ + 1


@pytest.mark.parametrize("garble, why", [
    (dropped((0, 0), 5, 0), r"run0\.log: garbled ngspice log: no line 'v00_k5 = number'"),
    (dropped((0, 0), 3, 3), r"run3\.log: garbled ngspice log: no line 'v00_k3 = number'"),
    (level_at((0, 3), 2, 5, "1.2x"), r"run5\.log: the measure v03_k2 reads '1\.2x', not a number"),
    (level_at((1, 2), 7, 1, "nan"), r"run1\.log: the measure v12_k7 reads 'nan', not a finite number"),
    (lambda r, lines: lines if r < 2 else None, r"run2\.log: no such ngspice log"),
    (lambda r, lines: lines if r < 5 else None, r"run5\.log: no such ngspice log"),
])
def test_stand_session_garbled_or_missing_log_fails(monkeypatch, tmp_path, fake_kit, garble, why):
    # a measure's name holds the copy's number in that session's deck
    edge = checked_outside()
    prior = {p: worst_window(edge, *p, "D0", 1, [*group_of(), *check_of()]) for p in GRID}
    with pytest.raises(NgspiceError, match=why):
        search(monkeypatch, tmp_path / "s", Fake(edge, garble=garble), prior=prior, check=check_of())


def test_collapsed_step_runs_again_shorter(monkeypatch, tmp_path, fake_kit):
    calls = []
    fake = Fake(centre)

    def run(deck_path, log, names):
        calls.append(deck_path.read_text())
        if len(calls) in (1, 2):
            log.write_text("doAnalyses: TRAN:  Timestep too small; time = 3.1e-10, timestep = 3.75e-24\n")
            return ngspice.read_log(log, names)
        return fake(deck_path, log, names)
    folder = tmp_path / "s"
    search(monkeypatch, folder, run)
    steps = [float(re.search(r"^tran 10p \S+ 0 (\S+)p$", c, re.M)[1]) for c in calls[:3]]
    assert steps[1] == pytest.approx(steps[0] * ngspice.RETRY_STEPS[1], rel=1e-2)
    assert steps[2] == pytest.approx(steps[0] * ngspice.RETRY_STEPS[2], rel=1e-2)
    assert (folder / "run0.stuck0.log").exists() and (folder / "run0.stuck1.log").exists()


def test_collapsed_step_three_times_fails(monkeypatch, tmp_path, fake_kit):
    def run(deck_path, log, names):
        log.write_text("doAnalyses: TRAN:  Timestep too small\n")
        return ngspice.read_log(log, names)
    with pytest.raises(NgspiceError, match=r"(?i)run0\.log: ngspice: .*timestep too small"):
        search(monkeypatch, tmp_path / "s", run)


def test_stores_new_between_rails_fails():
    vdd = 1.2
    assert constraint.stores_new(1, 1.19, vdd)
    assert not constraint.stores_new(1, 0.01, vdd)
    assert constraint.stores_new(0, 0.01, vdd)
    assert not constraint.stores_new(0, 1.19, vdd)
    # just inside and just past a quarter supply from the middle, on either side
    assert constraint.stores_new(1, 0.6 + 0.3001, vdd)
    assert not constraint.stores_new(1, 0.6 - 0.3001, vdd)
    for level in (0.6 + 0.2999, 0.6 - 0.2999):
        with pytest.raises(ConstraintError, match="a latch ends at .* V, between the rails"):
            constraint.stores_new(1, level, vdd)


# DECK
def deck_of(cell=None, ports=PORTS, pin="D0", new=1, loads=(LIGHT, HEAVY), rc=RC, off=0.25):
    cell = cell or lat2()
    trials = [constraint.Trial(0, 3, {pin: off})]
    return constraint.deck(cell, ports, f"{cell.name}.spice", TYP, pin, new, group_of(cell, pin, new, loads),
                           trials, 0.5, 1.0, rc)


def stop_ns(text: str) -> float:
    return float(re.search(r"(?m)^tran 10p (\S+)n ", text)[1])


def test_deck_moves_the_pin_and_the_other_pin_at_one_instant(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    text, names = deck_of()
    lines = text.splitlines()
    assert lines[0] == "cem_lat2_1 setup and hold at typ_1p20V_25C, D0=1, 4 copies: 1 points, written by cemgen.char"
    assert "vd0 d0 0 pwl(0 0 'tfall-off-dramp/2' 0 'tfall-off+dramp/2' 'vdd')" in lines
    assert "vd1_rise d1_rise 0 pwl(0 0 'tfall-off-dramp/2' 0 'tfall-off+dramp/2' 'vdd')" in lines
    assert "vwe we 0 pwl(0 'vdd' 'tfall-eramp/2' 'vdd' 'tfall+eramp/2' 0)" in lines
    # one source a net, shared by the copies
    assert len([x for x in lines if re.match(r"v\S+ \S+ 0 ", x)]) == 4
    assert ".param dramp=0.1n eramp=0.1n tfall=2n off=0" in lines and "alterparam off=0.25n" in lines
    assert names == ["v03_k0", "v03_k1", "v03_k2", "v03_k3"]
    # falling: the other pin falls with it or stands at 0
    text, _ = deck_of(pin="D1", new=0)
    lines = text.splitlines()
    assert "vd1 d1 0 pwl(0 'vdd' 'tfall-off-dramp/2' 'vdd' 'tfall-off+dramp/2' 0)" in lines
    assert "vd0_fall d0_fall 0 pwl(0 'vdd' 'tfall-off-dramp/2' 'vdd' 'tfall-off+dramp/2' 0)" in lines
    assert not any(x.startswith(("vd0 ", "vd1_")) for x in lines)


def test_deck_nets_and_loads_of_each_copy(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    text, _ = deck_of()
    inst = [x for x in text.splitlines() if x.startswith("xk") or re.match(r"c\w+_k\d ", x)]
    assert inst == ["xk0 d0 d1_rise we q0_k0 q1_k0 vdd 0 cem_lat2_1", "cq0_k0 q0_k0 0 1f", "cq1_k0 q1_k0 0 1f",
                    "xk1 d0 d1_rise we q0_k1 q1_k1 vdd 0 cem_lat2_1", "cq0_k1 q0_k1 0 23.4f", "cq1_k1 q1_k1 0 23.4f",
                    "xk2 d0 vdd we q0_k2 q1_k2 vdd 0 cem_lat2_1", "cq0_k2 q0_k2 0 1f", "cq1_k2 q1_k2 0 1f",
                    "xk3 d0 vdd we q0_k3 q1_k3 vdd 0 cem_lat2_1", "cq0_k3 q0_k3 0 23.4f", "cq1_k3 q1_k3 0 23.4f"]
    text, _ = deck_of(pin="D1", new=0)
    assert "xk2 0 d1 we q0_k2 q1_k2 vdd 0 cem_lat2_1" in text.splitlines()
    # the ports in the netlist's order; RE held where every output is driven
    text, _ = deck_of(lat2rd(), ["RBL1", "VSS", "RE", "D1", "WE", "D0", "RBL0", "VDD"], loads=(LIGHT, 0.3))
    lines = text.splitlines()
    assert "vre re 0 1.2" in lines
    assert "xk1 rbl1_k1 0 re d1_rise we d0 rbl0_k1 vdd cem_lat2rd_1" in lines
    assert "crbl0_k1 rbl0_k1 0 300f" in lines and "crbl1_k3 rbl1_k3 0 300f" in lines


def test_deck_fails_on_a_port_of_no_kind(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(ConstraintError, match="cem_lat2_1: port X0 is no input, output or supply of the spec"):
        deck_of(ports=[*PORTS, "X0"])


def test_deck_reads_q_at_the_port_or_inside_the_copy(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    reads = lambda text: re.findall(r"(?m)^meas tran (\w+) find v\((\S+)\) at=", text)
    assert reads(deck_of(pin="D1")[0]) == [(f"v03_k{k}", f"q1_k{k}") for k in range(4)]
    assert reads(deck_of(lat2rd(), PORTS_RD)[0]) == [(f"v03_k{k}", f"xk{k}.q0") for k in range(4)]
    assert constraint.storage_node(lat2(), "D0", PORTS, 3) == "q0_k3"
    assert constraint.storage_node(lat2rd(), "D1", PORTS_RD, 2) == "xk2.q1"


@pytest.mark.parametrize("off", [0.25, -0.5])
def test_deck_settles_only_where_q_is_an_output_port(monkeypatch, tmp_path, off):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    dramp, eramp = CONSTRAINT_SLEWS[0] / RAMP, CONSTRAINT_SLEWS[3] / RAMP
    tfall = 0.3 + max(eramp / 2, max(0.0, off) + dramp / 2)
    bare = tfall + max(eramp / 2, max(0.0, -off) + dramp / 2) + 1.5 * 0.5
    # Q0 is a port: 4.6 RC of the largest load of the copies
    assert stop_ns(deck_of(off=off)[0]) == pytest.approx(bare + 4.6 * RC * HEAVY, abs=1e-6)
    assert stop_ns(deck_of(off=off, loads=(LIGHT,))[0]) == pytest.approx(bare + 4.6 * RC * LIGHT, abs=1e-6)
    assert stop_ns(deck_of(off=off, rc=2 * RC)[0]) == pytest.approx(bare + 9.2 * RC * HEAVY, abs=1e-6)
    # Q0 inside cem_lat2rd_1: none, whatever the load and RC
    for loads, rc in (((LIGHT, 0.3), RC), ((LIGHT,), 2 * RC)):
        assert stop_ns(deck_of(lat2rd(), PORTS_RD, off=off, loads=loads, rc=rc)[0]) == pytest.approx(bare, abs=1e-6)
    # each read 10 ps before the stop
    text = deck_of(off=off)[0]
    at = float(re.search(r"(?m)^meas tran v03_k0 find v\(q0_k0\) at=(\S+)n$", text)[1])
    assert at == pytest.approx(stop_ns(text) - 0.01, abs=1e-5)


def test_search_reads_q_inside_the_copies_of_cem_lat2rd_1(monkeypatch, tmp_path, fake_kit):
    cell = lat2rd()
    edge = spread(skew)
    group = group_of(cell, "D1", 0, run.constraint_loads(cell))
    fake = Fake(edge, cell, PORTS_RD)
    got = search(monkeypatch, tmp_path / "s", fake, "D1", 0, group=group, cell=cell, ports=PORTS_RD)
    assert got == {k: worst_window(edge, *k, "D1", 0, group) for k in GRID}
    assert fake.groups[0] == group and {c.load for c in group} == {LIGHT, 0.3}


# WIRING
LATCH_CELLS = ("cem_lat2_1", "cem_lat2rd_1")
TAGS = ("D01", "D00", "D11", "D10")


def test_plan_has_one_search_a_data_pin_and_direction(tmp_path):
    specs = spec.load_all(CELLS)
    works = [w for w in char.plan(specs, ngspice.CORNERS, tmp_path, tmp_path, "none") if w.label[0] == "constraint"]
    assert [w.label for w in works] == [("constraint", corner.name, name, tag) for corner in ngspice.CORNERS
                                        for name in LATCH_CELLS for tag in TAGS]
    # two conditions of the other data pin at two loads, searched and checked
    assert all(w.kind == "constraint" and w.edges == COLD_EDGES for w in works)


@pytest.mark.parametrize("prior", ["none", "lib"])
def test_plan_counts_each_run_of_each_copy(tmp_path, prior_lib, prior):
    # cold: runs_most() runs of the 4 searched copies and 2 of the 4 checked; warm: PRIOR_RUNS runs of
    # all 8 copies and PRIOR_RUNS of the 4 searched; at 16 points
    works = constraint_works(tmp_path, "none" if prior == "none" else tmp_path / "prior")
    want = (("constraint", (constraint.runs_most() * 4 + 2 * 4) * 16) if prior == "none"
            else ("constraint_warm", constraint.PRIOR_RUNS * (2 * 4 + 4) * 16))
    assert {(w.kind, w.edges) for w in works} == {want}
    assert want[1] == ((34 * 4 + 8) * 16 if prior == "none" else 2 * 12 * 16)
    # one latch: a searched copy a load and no checked ones
    # the Liberty writer takes the pins of the small case's latch: D0's tables renamed to D
    found = [({"D0": b}, {k: {"D0": (0.02, 0.06)} for k in GRID}) for b in (1, 0)]
    (tmp_path / "one").mkdir()
    lib = write_lib(tmp_path / "one" / LIB, found, "t_latch")
    lib.write_text(lib.read_text().replace("pin (D0)", "pin (D)"))
    one = [w for w in char.plan([spec.load(case("latch.toml"))], [TYP], tmp_path / "runs", tmp_path / "x",
                                "none" if prior == "none" else tmp_path / "one") if w.label[0] == "constraint"]
    kind, edges = (("constraint", constraint.runs_most() * 2 * 16) if prior == "none"
                   else ("constraint_warm", constraint.PRIOR_RUNS * 2 * 2 * 16))
    assert [(w.label[3], w.kind, w.edges) for w in one] == [("D1", kind, edges), ("D0", kind, edges)]
