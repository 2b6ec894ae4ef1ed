import json
import math
import re
from pathlib import Path

import pytest

from cemgen import liberty, spec
from cemgen.char import __main__ as char
from cemgen.char import constraint, ngspice, program, run, tables
from cemgen.char.constraint import GRID_PS, ConstraintError, Window
from cemgen.char.deck import CONSTRAINT_SLEWS, RAMP
from cemgen.char.ngspice import TYP, NgspiceError
from helpers import ROOT, case

PORTS = ["D0", "D1", "WE", "Q0", "Q1", "VDD", "VSS"]
N = len(CONSTRAINT_SLEWS)
GRID = [(i, j) for i in range(N) for j in range(N)]
PS = 1e-3       # ns
STEP = GRID_PS * PS
LIB = f"cemgen_{TYP.name}.lib"


def lat2() -> program.Cell:
    return program.Cell(spec.load(ROOT / "cells" / "cem_lat2_1.toml"))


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


class Fake:
    """ngspice.run that answers from known boundaries: a data pin stores its new value where its
    offset is at or past edge(i, j, pin, new value), else the old one. The log goes through the
    real log reader."""

    def __init__(self, edge, vdd=TYP.vdd, garble=None):
        self.edge, self.vdd, self.garble = edge, vdd, garble
        self.runs: list[list[tuple[int, int, dict[str, float]]]] = []
        self.decks: list[str] = []

    def __call__(self, deck_path: Path, log: Path, names):
        text = deck_path.read_text()
        self.decks.append(text)
        new = {d: int(v) for d, v in re.findall(r" (\w+)=([01])\b", text.splitlines()[0])}
        offs, trials, lines = {}, [], []
        for line in text.splitlines():
            if m := re.match(r"alterparam off_(\w+)=(\S+)n$", line):
                offs[m[1].upper()] = float(m[2])
            elif m := re.match(r"meas tran (v(\d)(\d)_(\w+)) ", line):
                i, j, d = int(m[2]), int(m[3]), m[4].upper()
                if not trials or trials[-1][:2] != (i, j):
                    trials.append((i, j, dict(offs)))
                b = new[d]
                stored = b if offs[d] >= self.edge(i, j, d, b) else 1 - b
                lines.append(f"{m[1]} = {stored * self.vdd:g}")
        self.runs.append(trials)
        if self.garble:
            lines = self.garble(len(self.runs) - 1, lines)
        if lines is not None:
            log.write_text("\n".join(lines) + "\n")
        return ngspice.read_log(log, names)


@pytest.fixture
def fake_kit(monkeypatch, tmp_path):
    """No kit and no ngspice: the header names a kit folder that need not exist."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setattr(ngspice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))


def search(monkeypatch, folder, new, fake, prior=None):
    monkeypatch.setattr(ngspice, "run", fake)
    return constraint.search(lat2(), PORTS, Path("cem_lat2_1.spice"), TYP, new, folder, 0.5, prior)


def width_ps(lo, hi) -> float:
    return (hi - lo) / PS


def shifted(found, by: int, widen: int = 0):
    """Prior windows of a search's result, each moved by steps and widened by steps each way."""
    return {k: {d: (lo + (by - widen) * STEP, hi + (by + widen) * STEP) for d, (lo, hi) in pins.items()}
            for k, pins in found.items()}


def skew(i, j, d, b):
    """Unequal boundaries off the grid, a different way for each point, pin and direction."""
    return 0.0731 + 0.0413 * i - 0.0177 * j + (0.0291 if d == "D1" else 0.0) - 0.0123 * b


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


def test_told_prior_falls_back_to_cold():
    cold = first(1, 2)
    p = Window(28, 30, prior=True)
    assert constraint.told(p, True, cold) == cold
    assert constraint.told(constraint.told(p, False, cold), False, cold) == cold
    assert constraint.told(p, False, cold) == Window(28, 30, True, False, prior=True)
    # a wider prior that holds is halved like any other window
    w = constraint.told(constraint.told(p, False, cold), True, cold)
    assert constraint.told(w, True, cold) == Window(28, 29, True, True, prior=True)


# SEARCH
@pytest.mark.parametrize("where", ["low", "high", "below", "above"])
def test_boundary_inside_each_final_window(monkeypatch, tmp_path, fake_kit, where):
    # near each end of the first window, 0.3 ps inside it or outside it; D1 a different way from D0
    near = {"low": lambda w: lo_ns(w) + 0.3 * PS, "high": lambda w: hi_ns(w) - 0.3 * PS,
            "below": lambda w: lo_ns(w) - 0.3 * PS, "above": lambda w: hi_ns(w) + 0.3 * PS}
    other = {"low": "high", "high": "low", "below": "above", "above": "below"}

    def edge(i, j, d, b):
        return near[where if d == "D0" else other[where]](first(i, j)) + 0.01 * PS * (i - j)
    got = search(monkeypatch, tmp_path / "s", {"D0": 1, "D1": 0}, Fake(edge))
    assert sorted(got) == GRID
    for (i, j), pins in got.items():
        for d, (lo, hi) in pins.items():
            assert lo < edge(i, j, d, None) <= hi
            assert (lo, hi) == cell_of(edge(i, j, d, None))


def test_entries_are_whole_multiples_of_2ps(monkeypatch, tmp_path, fake_kit):
    fake = Fake(skew)
    cold = search(monkeypatch, tmp_path / "cold", {"D0": 1, "D1": 0}, fake)
    search(monkeypatch, tmp_path / "warm", {"D0": 1, "D1": 0}, fake, shifted(cold, 2, 3))
    for pins in cold.values():
        for lo, hi in pins.values():
            assert on_grid(lo) and on_grid(hi) and round((hi - lo) / STEP, 9) == 1
    offs = [float(x) for text in fake.decks for x in re.findall(r"^alterparam off_\w+=(\S+)n$", text, re.M)]
    assert len(offs) > 100 and all(on_grid(x) for x in offs)


def test_setup_is_hi_and_hold_minus_lo(monkeypatch, tmp_path, fake_kit):
    # unequal boundaries (ns) per pin and data direction; a rising D0 needs setup, a falling D0 has
    # a negative setup and so a positive hold
    base = {("D0", 1): 0.2501, ("D0", 0): -0.1003, ("D1", 1): 0.1207, ("D1", 0): 0.3309}

    def edge(i, j, d, b):
        return base[(d, b)] + 0.05 * i - 0.03 * j
    found = {}
    for order in (("D0", "D1"), ("D1", "D0")):
        for k in (1, 0):
            new = {d: (k + (d == "D1")) % 2 for d in order}
            tag = "".join(str(new[d]) for d in ("D0", "D1"))
            found[(order, tag)] = (new, search(monkeypatch, tmp_path / f"{''.join(order)}_{tag}", new, Fake(edge)))
    # the order of the bits in a search gives the same windows, cold and warm from the other order
    for tag in ("10", "01"):
        assert found[(("D0", "D1"), tag)][1] == found[(("D1", "D0"), tag)][1]
        new, cold = found[(("D0", "D1"), tag)]
        back = {d: new[d] for d in ("D1", "D0")}
        fake = Fake(edge)
        assert search(monkeypatch, tmp_path / f"warm_{tag}", back, fake, cold) == cold and len(fake.runs) == 2
    a = [found[(("D0", "D1"), "10")], found[(("D0", "D1"), "01")]]
    b = [found[(("D1", "D0"), "01")], found[(("D1", "D0"), "10")]]
    got = tables.constraint_tables(a, "t")
    assert tables.constraint_tables(b, "t") == got
    assert list(got) == ["setup_falling", "hold_falling"]
    for d in ("D0", "D1"):
        for key, b_new in (("rise_constraint", 1), ("fall_constraint", 0)):
            search_of = a[0] if a[0][0][d] == b_new else a[1]
            assert search_of[0][d] == b_new
            for i, j in GRID:
                lo, hi = search_of[1][(i, j)][d]
                x = edge(i, j, d, b_new)
                setup, hold = got["setup_falling"][d][key][i][j], got["hold_falling"][d][key][i][j]
                assert setup == hi and hold == -lo
                # setup is the boundary or up to 2 ps more; hold is minus the boundary and up to 2 ps more
                assert 0 <= setup - x <= STEP and 0 < hold + x < STEP
    # the rising D0 stores 1 from 0.25 ns before WE falls; the falling D0 stores 0 from 0.1 ns after
    assert got["setup_falling"]["D0"]["rise_constraint"][0][0] == pytest.approx(0.2501, abs=2 * PS)
    assert got["hold_falling"]["D0"]["rise_constraint"][0][0] == pytest.approx(-0.2501, abs=2 * PS)
    assert got["setup_falling"]["D0"]["fall_constraint"][0][0] == pytest.approx(-0.1003, abs=2 * PS)
    assert got["hold_falling"]["D0"]["fall_constraint"][0][0] == pytest.approx(0.1003, abs=2 * PS)


def test_constraint_tables_write_a_liberty(monkeypatch, tmp_path, fake_kit):
    # the tables of two searches in place of cem_lat2rd_1's in the small case, as corner_json puts them
    def edge(i, j, d, b):
        return 0.1 * b + 0.02 * i - 0.01 * j + (0.03 if d == "D1" else 0.0)
    found = [(new, search(monkeypatch, tmp_path / "".join(map(str, new.values())), new, Fake(edge)))
             for new in ({"D0": 1, "D1": 0}, {"D0": 0, "D1": 1})]
    out = write_lib(tmp_path / "small.lib", found, "cem_lat2rd_1")
    read = {(x.pin, x.type): x.tables for x in liberty.read(out)["cem_lat2rd_1"].constraints}
    assert sorted(read) == [("D0", "hold_falling"), ("D0", "setup_falling"), ("D1", "hold_falling"), ("D1", "setup_falling")]
    lo, hi = found[0][1][(2, 1)]["D0"]
    assert read[("D0", "setup_falling")]["rise_constraint"].values[2][1] == hi
    assert read[("D0", "hold_falling")]["rise_constraint"].values[2][1] == -lo


def test_constraint_tables_need_both_directions_of_each_pin():
    pts = {(i, j): {"D0": (0.1, 0.102), "D1": (0.2, 0.202)} for i, j in GRID}
    with pytest.raises(tables.TableError, match="typ/cem_lat2_1 D0: setup_falling has only its rise_constraint"):
        tables.constraint_tables([({"D0": 1, "D1": 0}, pts)], "typ/cem_lat2_1")
    with pytest.raises(tables.TableError, match="typ/cem_lat2_1 D0: two searches give its rise_constraint"):
        tables.constraint_tables([({"D0": 1, "D1": 0}, pts), ({"D0": 1, "D1": 1}, pts)], "typ/cem_lat2_1")
    short = {k: v for k, v in pts.items() if k != (3, 2)}
    with pytest.raises(tables.TableError, match=re.escape("D0 rise_constraint: no window at (3,2)")):
        tables.constraint_tables([({"D0": 1, "D1": 0}, short), ({"D0": 0, "D1": 1}, pts)], "t")


def test_points_done_leave_later_runs(monkeypatch, tmp_path, fake_kit):
    def edge(i, j, d, b):
        return mid_ns(first(i, j)) + 0.3 * PS
    fake = Fake(edge)
    search(monkeypatch, tmp_path / "s", {"D0": 1, "D1": 0}, fake)
    # two ends, then the halvings of each point's first window
    need = {(i, j): 2 + constraint.halvings(first(i, j).hi - first(i, j).lo) for i, j in GRID}
    assert min(need.values()) < max(need.values())
    assert len(fake.runs) == max(need.values())
    for r, trials in enumerate(fake.runs):
        assert sorted((i, j) for i, j, _ in trials) == sorted(k for k, n in need.items() if n > r), r
    assert [len(t) for t in fake.runs] == [sum(n > r for n in need.values()) for r in range(len(fake.runs))]
    # one tran a trial in each deck
    assert [d.count("\ntran ") for d in fake.decks] == [len(t) for t in fake.runs]


def test_a_bit_that_is_done_moves_at_its_high_end(monkeypatch, tmp_path, fake_kit):
    # D1's boundary lies outside its first window, so D1 needs two runs more than D0
    def edge(i, j, d, b):
        w = first(i, j)
        return mid_ns(w) + 0.3 * PS if d == "D0" else hi_ns(w) + 0.3 * PS
    fake = Fake(edge)
    got = search(monkeypatch, tmp_path / "s", {"D0": 1, "D1": 0}, fake)
    last = fake.runs[-1]
    assert last and all(off["D0"] == got[(i, j)]["D0"][1] for i, j, off in last)


# WARM START
@pytest.mark.parametrize("new", [{"D0": 1, "D1": 0}, {"D1": 1, "D0": 0}])
def test_final_windows_are_the_same_from_any_start(monkeypatch, tmp_path, fake_kit, new):
    # boundaries off the grid and, at some points, on a grid point; each start below a different way
    def edge(i, j, d, b):
        x = skew(i, j, d, b)
        return constraint.ns(round(x / STEP)) if (i + j) % 3 == 0 else x
    cold = search(monkeypatch, tmp_path / "cold", new, Fake(edge))
    want = {k: {d: cell_of(edge(*k, d, new[d])) for d in new} for k in GRID}
    assert cold == want
    unaligned = {k: {d: (lo - 0.37 * PS, hi - 0.37 * PS) for d, (lo, hi) in pins.items()} for k, pins in cold.items()}
    mixed = {k: {d: (lo - (5 + i) * STEP, hi - (2 - j) * STEP) for d, (lo, hi) in pins.items()}
             for k, pins in cold.items() for i, j in [k]}
    starts = {"warm": cold, "above": shifted(cold, 3), "below": shifted(cold, -3), "wide": shifted(cold, 1, 6),
              "unaligned": unaligned, "mixed": mixed, "too wide": shifted(cold, 0, 5000),
              "one pin": {k: {"D1": pins["D1"]} for k, pins in shifted(cold, 4).items()}}
    for name, prior in starts.items():
        assert search(monkeypatch, tmp_path / name.replace(" ", "_"), new, Fake(edge), prior) == want, name


def test_warm_prior_that_holds_finishes_in_2_runs(monkeypatch, tmp_path, fake_kit):
    new = {"D0": 1, "D1": 0}
    cold_fake, warm_fake = Fake(skew), Fake(skew)
    cold = search(monkeypatch, tmp_path / "cold", new, cold_fake)
    assert search(monkeypatch, tmp_path / "warm", new, warm_fake, cold) == cold
    assert len(warm_fake.runs) == 2 and len(cold_fake.runs) > 10
    # the low ends, then the high ends, of every point at once
    for r, end in ((0, 0), (1, 1)):
        assert sorted((i, j) for i, j, _ in warm_fake.runs[r]) == GRID
        assert all(off[d] == cold[(i, j)][d][end] for i, j, off in warm_fake.runs[r] for d in new)


@pytest.mark.parametrize("by, spent", [(3, 1), (-3, 2)])
def test_prior_off_at_one_end_falls_back_to_cold(monkeypatch, tmp_path, fake_kit, by, spent):
    # above the boundary its low end stores the new value; below, its high end stores the old one
    new = {"D0": 1, "D1": 0}
    cold_fake, warm_fake = Fake(skew), Fake(skew)
    cold = search(monkeypatch, tmp_path / "cold", new, cold_fake)
    assert search(monkeypatch, tmp_path / "warm", new, warm_fake, shifted(cold, by)) == cold
    assert len(warm_fake.runs) == len(cold_fake.runs) + spent <= len(cold_fake.runs) + constraint.PRIOR_RUNS
    # after the prior's runs, the cold search's offsets
    assert warm_fake.runs[spent:] == cold_fake.runs


def test_prior_off_at_one_point_costs_that_point_only(monkeypatch, tmp_path, fake_kit):
    new = {"D0": 1, "D1": 0}
    cold_fake, warm_fake = Fake(skew), Fake(skew)
    cold = search(monkeypatch, tmp_path / "cold", new, cold_fake)
    prior = {k: dict(pins) for k, pins in cold.items()}
    prior[(2, 1)]["D1"] = shifted(cold, -3)[(2, 1)]["D1"]
    assert search(monkeypatch, tmp_path / "warm", new, warm_fake, prior) == cold
    need = 2 + 2 + constraint.halvings(first(2, 1).hi - first(2, 1).lo)
    assert len(warm_fake.runs) == need
    assert [sorted((i, j) for i, j, _ in t) for t in warm_fake.runs[2:]] == [[(2, 1)]] * (need - 2)


def test_prior_wider_than_one_step_is_halved(monkeypatch, tmp_path, fake_kit):
    new = {"D0": 1, "D1": 0}
    cold = search(monkeypatch, tmp_path / "cold", new, Fake(skew))
    # 1 + 2 x 3 steps wide about the cell: two ends and three halvings at most
    fake = Fake(skew)
    assert search(monkeypatch, tmp_path / "wide", new, fake, shifted(cold, 0, 3)) == cold
    assert len(fake.runs) == 2 + constraint.halvings(7)
    # windows of the old search, under 2 ps but astride a grid point, are two steps: one halving
    old = {k: {d: (lo + 0.2 * PS, hi + 0.1 * PS) for d, (lo, hi) in pins.items()} for k, pins in cold.items()}
    fake = Fake(skew)
    assert search(monkeypatch, tmp_path / "old", new, fake, old) == cold
    assert len(fake.runs) == 3


def test_empty_prior_window_fails_naming_the_point(monkeypatch, tmp_path, fake_kit):
    prior = {(1, 3): {"D1": (0.06, 0.06)}}
    with pytest.raises(ConstraintError, match=r"cem_lat2_1 D0=1 D1=0 at typ_1p20V_25C, point \(1,3\) D1: .* empty"):
        search(monkeypatch, tmp_path / "s", {"D0": 1, "D1": 0}, Fake(skew), prior)


# PRIOR FILE
def write_lib(path: Path, found, name="cem_lat2_1") -> Path:
    """A Liberty with the tables of two searches for the latch of the small case, named name."""
    top = json.loads(case("char_small.json").read_text())
    top["cells"][1]["name"] = name
    top["cells"][1]["constraints"] = [{"pin": pin, "related": "WE", "type": kind, **tabs}
                                      for kind, of in tables.constraint_tables(found, "t").items() for pin, tabs in of.items()]
    src = path.with_suffix(".json")
    src.write_text(json.dumps(top))
    assert liberty.main([str(src), "-o", str(path)]) == 0
    return path


DIRECTIONS = ({"D0": 1, "D1": 0}, {"D0": 0, "D1": 1})


@pytest.fixture
def prior_lib(monkeypatch, tmp_path, fake_kit):
    """The windows of both searches of cem_lat2_1 and a Liberty of them in tmp_path/prior."""
    found = [(new, search(monkeypatch, tmp_path / "c" / "".join(map(str, new.values())), new, Fake(skew)))
             for new in DIRECTIONS]
    (tmp_path / "prior").mkdir()
    return found, write_lib(tmp_path / "prior" / LIB, found)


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


def test_plan_reads_the_prior_and_a_search_that_holds_takes_2_runs(monkeypatch, tmp_path, prior_lib):
    found, path = prior_lib
    works = constraint_works(tmp_path, tmp_path / "prior")
    assert [w.label[3] for w in works] == ["10", "01"]
    for w, (new, got) in zip(works, found):
        fake = Fake(skew)
        monkeypatch.setattr(ngspice, "run", fake)
        assert w.fn() == (new, got)
        assert len(fake.runs) == 2


@pytest.mark.parametrize("prior", ["none", None, "missing"])
def test_no_prior_file_or_none_means_cold(monkeypatch, tmp_path, fake_kit, prior):
    cold = search(monkeypatch, tmp_path / "cold", DIRECTIONS[0], Fake(skew))
    if prior == "missing":
        prior = tmp_path / "missing"
    assert char._prior_lib(prior, TYP)[1] is None
    w = constraint_works(tmp_path, prior)[0]
    fake = Fake(skew)
    monkeypatch.setattr(ngspice, "run", fake)
    assert w.fn() == (DIRECTIONS[0], cold)
    assert len(fake.runs) > 10


def test_no_such_cell_pin_or_table_means_cold_for_it(prior_lib):
    found, path = prior_lib
    cells = constraint.read_prior(path)
    other = program.Cell(spec.load(ROOT / "cells" / "cem_lat2rd_1.toml"))
    assert constraint.prior_of(cells, path, other, DIRECTIONS[0]) == {}
    # D1's setup_falling without its fall_constraint: D1 falling has no prior, D0 rising keeps its own
    text = path.read_text()
    pin_d1 = text.index("pin (D1)")
    setup = text.index("timing_type : setup_falling;", pin_d1)
    start = text.index("fall_constraint", setup)
    stop = text.index("}", text.index("values", start)) + 1
    cut = path.with_name("cut.lib")
    cut.write_text(text[:start] + text[stop:])
    got = constraint.prior_of(constraint.read_prior(cut), cut, lat2(), DIRECTIONS[0])
    assert got == {k: {"D0": pins["D0"]} for k, pins in found[0][1].items()}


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
def worst(i, j, d, b):
    """At the widest point, D0's boundary lies where its high end fails twice."""
    w = first(3, 3)
    if (i, j, d) == (3, 3, "D0"):
        return hi_ns(w) + 4 * (hi_ns(w) - lo_ns(w)) + 0.3 * PS
    return mid_ns(first(i, j)) + 0.3 * PS


# a prior at the widest point whose high end stores the old value
WORST_PRIOR = {(3, 3): {"D0": (0.1, 0.102)}}


def test_runs_most_is_what_a_search_can_use(monkeypatch, tmp_path, fake_kit):
    widest = max(first(i, j).hi - first(i, j).lo for i, j in GRID)
    assert first(3, 3).hi - first(3, 3).lo == widest
    fake = Fake(worst)
    got = search(monkeypatch, tmp_path / "s", {"D0": 1, "D1": 0}, fake, WORST_PRIOR)
    assert len(fake.runs) == constraint.runs_most() == (constraint.PRIOR_RUNS + 2 + 2 * constraint.WIDEN
                                                        + constraint.halvings(widest))
    lo, hi = got[(3, 3)]["D0"]
    assert lo < worst(3, 3, "D0", 1) <= hi
    # after the first runs only that point is left
    assert [len(t) for t in fake.runs[-2:]] == [1, 1]
    # cold, the same search takes the prior's two runs fewer
    cold = Fake(worst)
    assert search(monkeypatch, tmp_path / "c", {"D0": 1, "D1": 0}, cold) == got
    assert len(cold.runs) == constraint.runs_most() - constraint.PRIOR_RUNS


def test_search_past_its_run_count_fails_naming_the_point(monkeypatch, tmp_path, fake_kit):
    most = constraint.runs_most()
    monkeypatch.setattr(constraint, "runs_most", lambda: most - 1)
    folder = tmp_path / "s"
    with pytest.raises(ConstraintError, match=rf"point \(3,3\) D0: .* still open after {most - 1} runs, .*; {re.escape(str(folder))}$"):
        search(monkeypatch, folder, {"D0": 1, "D1": 0}, Fake(worst), WORST_PRIOR)
    assert len(list(folder.glob("run*.sp"))) == most - 1


def test_boundary_past_the_widenings_fails_naming_the_point(monkeypatch, tmp_path, fake_kit):
    def edge(i, j, d, b):
        w = first(i, j)
        if (i, j, d) == (2, 1, "D1"):
            return lo_ns(w) - 7 * (hi_ns(w) - lo_ns(w))
        return mid_ns(w)
    folder = tmp_path / "s"
    with pytest.raises(ConstraintError, match=rf"point \(2,1\) D1: .* stores the new value; after 2 widenings the window "
                                             rf".* holds no boundary; {re.escape(str(folder))}$"):
        search(monkeypatch, folder, {"D0": 1, "D1": 0}, Fake(edge))


# LOGS
def centre(i, j, d, b):
    return mid_ns(first(i, j)) + 0.3 * PS


@pytest.mark.parametrize("garble, why", [
    (lambda r, lines: lines if r < 3 else lines[:5] + lines[6:], r"run3\.log: garbled ngspice log: no line 'v\d\d_d\d = number'"),
    (lambda r, lines: lines if r < 2 else None, r"run2\.log: no such ngspice log"),
    (lambda r, lines: [re.sub(r"= \S+$", "= 0.6", x) for x in lines] if r == 1 else lines,
     r"run1\.log: point \(0,0\) D0 at .* ns: an output ends at 0\.6 V, between the rails"),
    (lambda r, lines: [re.sub(r"= \S+$", "= nan", x) for x in lines], r"run0\.log: the measure v00_d0 reads 'nan'"),
])
def test_garbled_or_missing_log_fails(monkeypatch, tmp_path, fake_kit, garble, why):
    with pytest.raises((NgspiceError, ConstraintError), match=why):
        search(monkeypatch, tmp_path / "s", {"D0": 1, "D1": 0}, Fake(centre, garble=garble))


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
    monkeypatch.setattr(ngspice, "run", run)
    constraint.search(lat2(), PORTS, Path("cem_lat2_1.spice"), TYP, {"D0": 1, "D1": 0}, folder, 0.5)
    steps = [float(re.search(r"^tran 10p \S+ 0 (\S+)p$", c, re.M)[1]) for c in calls[:3]]
    assert steps[1] == pytest.approx(steps[0] * ngspice.RETRY_STEPS[1], rel=1e-2)
    assert steps[2] == pytest.approx(steps[0] * ngspice.RETRY_STEPS[2], rel=1e-2)
    assert (folder / "run0.stuck0.log").exists() and (folder / "run0.stuck1.log").exists()


def test_collapsed_step_three_times_fails(monkeypatch, tmp_path, fake_kit):
    def run(deck_path, log, names):
        log.write_text("doAnalyses: TRAN:  Timestep too small\n")
        return ngspice.read_log(log, names)
    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(NgspiceError, match=r"(?i)run0\.log: ngspice: .*timestep too small"):
        constraint.search(lat2(), PORTS, Path("cem_lat2_1.spice"), TYP, {"D0": 1, "D1": 0}, tmp_path / "s", 0.5)


def test_stores_new_between_rails_fails():
    vdd = 1.2
    assert constraint.stores_new(1, 1.19, vdd)
    assert not constraint.stores_new(1, 0.01, vdd)
    assert constraint.stores_new(0, 0.01, vdd)
    # just inside and just past a quarter supply from the middle
    assert constraint.stores_new(1, 0.6 + 0.3001, vdd)
    with pytest.raises(ConstraintError, match="between the rails"):
        constraint.stores_new(1, 0.6 + 0.2999, vdd)


# DECK
def test_deck_moves_each_bit_to_its_new_value(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    trials = [constraint.Trial(0, 3, {"D0": 0.25, "D1": -0.125})]
    text, names = constraint.deck(lat2(), PORTS, "cem_lat2_1.spice", TYP, {"D0": 1, "D1": 0}, trials, 0.5)
    assert text.splitlines()[0] == "cem_lat2_1 setup and hold at typ_1p20V_25C, data to D0=1 D1=0: 1 points, written by cemgen.char"
    assert "vd0 d0 0 pwl(0 0 'tfall-off_d0-dramp/2' 0 'tfall-off_d0+dramp/2' 'vdd')" in text
    assert "vd1 d1 0 pwl(0 'vdd' 'tfall-off_d1-dramp/2' 'vdd' 'tfall-off_d1+dramp/2' 0)" in text
    assert "alterparam off_d0=0.25n" in text and "alterparam off_d1=-0.125n" in text
    assert names == ["v03_d0", "v03_d1"]


# WIRING
def test_plan_has_one_search_a_pair_of_directions(tmp_path):
    sp = spec.load(ROOT / "cells" / "cem_lat2_1.toml")
    works = [w for w in char.plan([sp], [TYP], tmp_path, tmp_path, "none") if w.label[0] == "constraint"]
    assert [w.label for w in works] == [("constraint", TYP.name, "cem_lat2_1", "10"),
                                        ("constraint", TYP.name, "cem_lat2_1", "01")]
    assert all(w.edges == constraint.runs_most() * 16 for w in works)
