import csv
import math

import pytest

from cemgen import network, size, spec
from cemgen.char import ngspice
from cemgen.size import Group, Result, SizeError
from helpers import ROOT, built, case, variant

ROWS = [("r1", "typ"), ("r1", "slow"), ("r2", "typ"), ("r2", "slow")]
LIMITS = dict.fromkeys(ROWS, 100.0)          # a step holds under 99
WDRV = "size/cem_wdrv_2.toml"


def stand_in(groups, k, base=90.0, seen=None):
    # delay = base + k * (first / w - 1) per group, row and corner
    first = {g.name: g.first for g in groups}

    def measure(sizes):
        if seen is not None:
            seen.append(dict(sizes))
        return Result({key: base + sum(k.get(g, {}).get(key, 0.0) * (first[g] / w - 1) for g, w in sizes.items())
                       for key in ROWS})
    return measure


def run(groups, measure, move_ps=0.0):
    # the stand-ins move their rows by less than 0.5 ps a step; the rule on no limited arc has tests of its own
    steps = []
    return size.loop("cem_t", groups, LIMITS, measure, steps.append, move_ps), steps


# THE LOOP


def test_keeps_least_widths_that_hold():
    g = Group("G.n", (1.0,))
    kept, steps = run([g], stand_in([g], {"G.n": {("r1", "typ"): 4.0}}))
    assert kept == {"G.n": 0.4}                # 96.0 ps; 0.3 gives 99.3
    assert [s.width for s in steps] == [None, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3]
    assert [s.kept for s in steps] == [True] * 7 + [False]


def test_group_stops_at_first_refused_step():
    g = Group("G.n", (1.0,))

    def measure(sizes):                        # 0.8 misses, 0.7 would hold
        return Result(dict.fromkeys(ROWS, 99.5 if sizes.get("G.n") == 0.8 else 90.0))
    kept, steps = run([g], measure)
    assert kept == {"G.n": 0.9}
    assert [s.width for s in steps] == [None, 0.9, 0.8]


@pytest.mark.parametrize("row", ROWS)
def test_step_missing_one_row_at_one_corner_is_refused(row):
    g = Group("G.n", (1.0,))
    kept, steps = run([g], stand_in([g], {"G.n": {row: 4.0}}))
    assert kept == {"G.n": 0.4}
    assert steps[-1].why.startswith(f"{row[0]} at {row[1]} 99.3 ps against 100")


def test_group_stops_after_steps_max():
    g = Group("G.p", (4.0,))                   # step 9 would be 0.4 um
    kept, steps = run([g], stand_in([g], {}))
    assert kept == {"G.p": 0.8}
    assert len(steps) == 1 + size.STEPS_MAX and all(s.kept for s in steps)


@pytest.mark.parametrize("order", [1, -1])
def test_same_widths_whichever_order_groups_are_listed(order):
    # one shared row: listed order would give B.n 0.4 and A.n 0.8
    a, b = Group("A.n", (1.0,)), Group("B.n", (0.8,))
    k = {g: {("r1", "typ"): 2.2} for g in ("A.n", "B.n")}
    kept, steps = run([a, b][::order], stand_in([a, b], k, base=96.0))
    assert kept == {"A.n": 0.5, "B.n": 0.64}
    assert steps[1].group == "A.n"


def test_refused_layout_is_a_refused_step():
    a, b = Group("A.n", (1.0,)), Group("B.n", (0.6,))

    def measure(sizes):
        return Result(refused="layout: no plan routes") if "A.n" in sizes else Result(dict.fromkeys(ROWS, 90.0))
    kept, steps = run([a, b], measure)
    assert kept == {"B.n": 0.3}
    assert (steps[1].group, steps[1].kept, steps[1].why) == ("A.n", False, "layout: no plan routes")
    assert [s.width for s in steps[2:]] == [0.54, 0.48, 0.42, 0.36, 0.3]


@pytest.mark.parametrize("at", ["first", "step"])
@pytest.mark.parametrize("value", [None, math.nan, math.inf, "12.5", -5.0, 0.0, True])
def test_missing_or_garbled_figure_stops_loop(at, value):
    g = Group("G.n", (1.0,))

    def measure(sizes):
        d = dict.fromkeys(ROWS, 90.0)
        if bool(sizes) == (at == "step"):
            d[("r2", "slow")] = value
            if value is None:
                del d[("r2", "slow")]
        return Result(d)
    with pytest.raises(SizeError, match=r"^cem_t: .*r2 at slow"):
        run([g], measure)


def test_no_width_under_least_is_tried():
    u, v = Group("U.n", (0.55, 0.45)), Group("V.p", (0.5,))
    seen = []
    kept, _ = run([u, v], stand_in([u, v], {}, seen=seen))
    by_name = {g.name: g for g in (u, v)}
    assert all(size.least(by_name[k], w) >= size.W_LEAST_UM for s in seen for k, w in s.items())
    assert kept == {"U.n": 0.385, "V.p": 0.3}  # U.n at 0.33 would put 0.45 at 0.27


def test_first_size_missing_a_row_raises():
    first = Result({**dict.fromkeys(ROWS, 90.0), ("r2", "slow"): 101.0})
    with pytest.raises(SizeError, match=r"^cem_t: the first size misses r2 at slow 101.0 ps against 100;"):
        run([Group("G.n", (1.0,))], lambda sizes: first)


def test_first_size_that_does_not_build_raises():
    with pytest.raises(SizeError, match="^cem_t: the first size does not build: layout: no plan"):
        run([Group("G.n", (1.0,))], lambda sizes: Result(refused="layout: no plan"))


def test_no_limits_raises():
    with pytest.raises(SizeError, match="^cem_t: no delay row"):
        size.loop("cem_t", [Group("G.n", (1.0,))], {}, stand_in([], {}))


# LIMITS AND MISSES


def test_cell_limits_of_wdrv_2():
    got = size.cell_limits("cem_wdrv_2", (ROOT / size.LIMITS).read_text())
    assert got == {("cem_wdrv_2_a_x_ps", "typ_1p20V_25C"): 165.0, ("cem_wdrv_2_a_x_ps", "slow_1p08V_125C"): 238.0}
    assert {c for _, c in got} == {c.name for c in ngspice.CORNERS}


def test_cell_limits_garbled_toml():
    with pytest.raises(SizeError, match="^cem_wdrv_2: the limits do not read as TOML"):
        size.cell_limits("cem_wdrv_2", "[[spec]\nname = ")


def test_cell_limits_row_without_limit():
    text = '[[spec]]\nname = "d_q"\nfigure = "delay.cem_lat2_1_d_q_ps"\nmax = 277\ncorners = ["typ_1p20V_25C"]\n'
    with pytest.raises(SizeError, match="^cem_lat2_1: no limit for the delay rows cem_lat2_1_d_q_ps at "
                                        "slow_1p08V_125C, cem_lat2_1_we_q_ps at slow_1p08V_125C, "
                                        "cem_lat2_1_we_q_ps at typ_1p20V_25C$"):
        size.cell_limits("cem_lat2_1", text)


@pytest.mark.parametrize("value, n", [(99.05, 1), (98.95, 0)])
def test_misses_with_spare(value, n):
    assert len(size.misses(Result({("r1", "typ"): value}), {("r1", "typ"): 100.0}, 0.01, "cem_t")) == n


@pytest.mark.parametrize("a, b, row", [(99.5, 98.0, "r1"), (98.0, 99.5, "r2")])
def test_misses_names_the_row_that_misses(a, b, row):
    limits = {("r1", "typ"): 100.0, ("r2", "typ"): 100.0}
    got = size.misses(Result({("r1", "typ"): a, ("r2", "typ"): b}), limits, 0.01, "cem_t")
    assert len(got) == 1 and got[0].startswith(f"{row} at typ 99.5 ps against 100")


# SPEC TEXT


def test_spec_text_replaces_only_the_shrink_line():
    text = case(WDRV).read_text()
    got = size.spec_text(text, {"X.n": 1.33, "A_N.p": 0.855})
    assert got == text.replace("shrink = {}", 'shrink = { "A_N.p" = 0.855, "X.n" = 1.33 }')


def test_spec_text_replaces_an_earlier_comment():
    text = case(WDRV).read_text()
    once = size.spec_text(text, {"X.n": 1.33}, "run 1")
    twice = size.spec_text(once, {"X.n": 1.185}, "run 2")
    assert twice == text.replace("shrink = {}", '# kept by make size: run 2\nshrink = { "X.n" = 1.185 }')


@pytest.mark.parametrize("new, found", [("", 0), ("shrink = {}\nshrink = {}\n", 2)])
def test_spec_text_needs_one_shrink_line(new, found):
    with pytest.raises(SizeError, match=f"found {found}$"):
        size.spec_text(case(WDRV).read_text().replace("shrink = {}\n", new), {})


# THE SPEC SIDE


@pytest.mark.parametrize("old, new, key, words", [
    ("shrink = {}", 'shrink = { "X.q" = 0.5 }', "sizing.shrink.X.q", "GROUP.n or GROUP.p"),
    ("shrink = {}", 'shrink = { "X.n" = -1 }', "sizing.shrink.X.n", "positive number"),
    ('out = "X"\n', 'out = "X"\ngroup = "X.n"\n', "stage[1].group", "X.n"),
])
def test_bad_shrink_or_group_refused(tmp_path, old, new, key, words):
    with pytest.raises(spec.SpecError) as e:
        spec.load(variant(tmp_path, WDRV, "cem_wdrv_2", {old: new}))
    assert e.value.key == key and words in str(e.value)


@pytest.mark.parametrize("table, words", [
    ('{ "Y.n" = 0.5 }', "(A_N.n, A_N.p, X.n, X.p), got Y.n"),
    ('{ "X.n" = 1.5 }', "at most the first size 1.48 um"),
    ('{ "A_N.n" = 0.25 }', "MN0 would be 0.25 um"),
])
def test_shrink_table_refused_by_network(tmp_path, table, words):
    p = variant(tmp_path, WDRV, "cem_wdrv_2", {"shrink = {}": f"shrink = {table}"})
    with pytest.raises(network.NetworkError) as e:
        network.build(spec.load(p))
    assert words in str(e.value)


def test_narrow_device_of_group_refused(tmp_path):
    # BUF.n is 0.63 and 1.48 um; at 0.6 the narrower goes to 0.255
    p = variant(tmp_path, WDRV, "cem_wdrv_2", {'out = "A_N"\n': 'out = "A_N"\ngroup = "BUF"\n',
                                              'out = "X"\n': 'out = "X"\ngroup = "BUF"\n',
                                              "shrink = {}": 'shrink = { "BUF.n" = 0.6 }'})
    with pytest.raises(network.NetworkError, match="MN0 would be 0.255 um"):
        network.build(spec.load(p))


def test_group_key_shrinks_both_stages(tmp_path):
    p = variant(tmp_path, "size/rbl.toml", "rbl", {"shrink = {}": 'shrink = { "RBL.n" = 0.45 }'})
    first, c = built("size/rbl.toml"), network.build(spec.load(p))
    pairs = [(st.out, d0, d) for st0, st in zip(first.stages, c.stages) for d0, d in zip(st0.devices, st.devices)]
    shrunk = [d.name for out, d0, d in pairs if d.w != d0.w]
    assert shrunk == ["MN8", "MN9", "MN15", "MN16"]
    assert all(d.w == 0.45 and out in ("RBL0", "RBL1") for out, d0, d in pairs if d.name in shrunk)


def test_keepers_belong_to_no_group(tmp_path):
    sp = spec.load(case("size/rbl.toml"))
    c = network.build(sp)
    got = network.groups(sp, c.stages)
    assert sorted(got) == ["Q.n", "Q.p", "RBL.n", "RBL.p", "RE_N.n", "RE_N.p", "WE_N.n", "WE_N.p", "X.n", "X.p"]
    assert sum(map(len, got.values())) == sum(len(st.devices) for st in c.stages if not st.keeper)
    assert not any(c.stages[i].keeper for idx in got.values() for i, _ in idx)
    p = variant(tmp_path, "size/rbl.toml", "rbl", {"shrink = {}": 'shrink = { "X.n" = 0.45, "X.p" = 0.45 }'})
    assert {d.w for d in network.build(spec.load(p)).devices() if d.keeper} == {network.KEEPER_W_UM}


@pytest.mark.parametrize("w, first, kept, want", [
    (1.48, 1.48, 0.74, 0.74),      # the widest goes to kept
    (0.63, 1.48, 0.74, 0.315),     # the others in proportion
    (0.45, 0.55, 0.495, 0.405),
    (0.5, 1.0, 0.333, 0.165),      # 0.1665 to the grid
    (0.625, 1.0, 0.9, 0.565),      # half a grid step rounds up
])
def test_shrunk_on_grid(w, first, kept, want):
    got = network.shrunk(w, first, kept)
    assert got == want and round(got / network.GRID_UM, 6).is_integer()


# THE RUN RECORD


def test_main_writes_record_and_shrink_table(tmp_path, monkeypatch):
    p = variant(tmp_path, WDRV, "cem_wdrv_2", {})
    groups = size.cell_groups(spec.load(p))
    first = {g.name: g.first for g in groups}
    limits = size.cell_limits("cem_wdrv_2", (ROOT / size.LIMITS).read_text())

    def measure(sizes):                        # 150 ps typ and 225 ps slow at first
        return Result({k: (225.0 if k[1].startswith("slow") else 150.0)
                       + 20 * sum(first[g] / w - 1 for g, w in sizes.items()) for k in limits}, width_um=2.4)
    steps = []
    want = size.loop("cem_wdrv_2", groups, limits, measure, steps.append)
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(size, "Bench", lambda spec_path, folder: measure)
    assert size.main([str(p), "--csv", str(tmp_path / "size.csv"), "--write"]) == 0
    text = (tmp_path / "size.csv").read_text()
    assert text.startswith("# generated by cemgen.size (make size CELL=cem_wdrv_2 at ")
    rows = list(csv.reader(text.splitlines()[2:]))
    assert [(r[1], r[-2]) for r in rows] == [(s.group or "first size", "yes" if s.kept else "no") for s in steps]
    assert {"yes", "no"} <= {r[-2] for r in rows}
    assert spec.load(p).sizing.shrink == want and network.build(spec.load(p))


def test_check_fails_unless_spec_holds_the_kept_widths(tmp_path, monkeypatch, capsys):
    p = variant(tmp_path, WDRV, "cem_wdrv_2", {})
    groups = size.cell_groups(spec.load(p))
    first = {g.name: g.first for g in groups}
    limits = size.cell_limits("cem_wdrv_2", (ROOT / size.LIMITS).read_text())

    def measure(sizes):
        return Result({k: (225.0 if k[1].startswith("slow") else 150.0)
                       + 20 * sum(first[g] / w - 1 for g, w in sizes.items()) for k in limits}, width_um=2.4)
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(size, "Bench", lambda spec_path, folder: measure)
    # the spec's table is empty, the loop keeps widths: --check fails and names both tables
    assert size.main([str(p), "--csv", str(tmp_path / "a.csv"), "--check"]) == 1
    assert "cem_wdrv_2: the loop keeps shrink = { " in capsys.readouterr().err
    assert size.main([str(p), "--csv", str(tmp_path / "b.csv"), "--write"]) == 0
    assert size.main([str(p), "--csv", str(tmp_path / "c.csv"), "--check"]) == 0


@pytest.mark.parametrize("line, why", [
    ("cem_t: 2.40 x 7.56 um, Magic DRC count 0", ""),
    ("cem_t: 2.40 x 7.56 um, Magic DRC count 2", "layout: Magic DRC count 2"),
    ("cem_t: 2.40 x 7.56 um, Magic DRC count 10", "layout: Magic DRC count 10"),
])
def test_a_step_that_magic_flags_is_refused(line, why):
    assert size.drc_refusal("cem_t", line) == why


@pytest.mark.parametrize("line", ["cem_t: 2.40 x 7.56 um", "cem_t: 2.40 x 7.56 um, Magic DRC count ?"])
def test_drc_count_missing_or_garbled_stops_the_loop(line):
    with pytest.raises(SizeError, match="^cem_t: no Magic DRC count"):
        size.drc_refusal("cem_t", line)


def test_a_group_on_no_limited_arc_keeps_its_first_size():
    # G moves r1 by 0.444 ps at its first step, under 0.5: refused; H moves it by 2.2 ps: kept
    g, h = Group("G.n", (1.0,)), Group("H.n", (0.8,))
    measure = stand_in([g, h], {"G.n": {("r1", "typ"): 4.0}, "H.n": {("r1", "typ"): 20.0}})
    kept, steps = run([g, h], measure, move_ps=size.MOVE_PS)
    assert "G.n" not in kept and kept["H.n"] < 0.8
    assert [s.why for s in steps if s.group == "G.n"] == [
        "no delay row moved by 0.5 ps or more (at most 0.44): on no limited arc"]


@pytest.mark.parametrize("a, b, why", [(90.0, 90.49, True), (90.0, 90.5, False), (90.5, 90.0, False), (90.49, 90.0, True)])
def test_unmoved_at_the_threshold_both_ways(a, b, why):
    last, r = Result({("r1", "typ"): a}), Result({("r1", "typ"): b})
    assert bool(size.unmoved(r, last, {("r1", "typ"): 100.0})) is why
