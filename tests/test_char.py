import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

import pytest

from cemgen import spec
from cemgen.char import __main__ as char
from cemgen.char import bench, constraint, deck, ngspice, program, run, tables
from cemgen.char.constraint import ConstraintError
from cemgen.char.ngspice import SLOW, TYP, NgspiceError
from cemgen.char.program import COMB, DISABLE, EDGE, ENABLE, ProgramError, Z
from helpers import CELLS, ROOT, case

def cell(name: str) -> program.Cell:
    return program.Cell(spec.load(ROOT / "cells" / f"{name}.toml"))


def progs(name: str) -> dict[str, program.Program]:
    return {p.name: p for p in program.programs(cell(name))}


def changed(prog: program.Program, k: int) -> list[str]:
    return [p for p in prog.slots[k] if prog.slots[k][p] != prog.slots[k - 1][p]]


# JOB CAP
@dataclass
class FakeJob:
    n: int

    def point_edges(self) -> int:
        return self.n


def test_count_at_cap_passes():
    assert run.count([FakeJob(40), FakeJob(50), FakeJob(10)], cap=100) == 100


def test_count_past_cap_fails():
    with pytest.raises(run.CharError, match=r"101 point-edges, over the budget of 100"):
        run.count([FakeJob(40), FakeJob(51), FakeJob(10)], cap=100)


def test_count_real_delay_jobs_at_and_under_their_count():
    jobs = run.jobs(spec.load_all(CELLS))
    n = run.count(jobs, cap=10**9)
    assert n > 0
    assert run.count(jobs, cap=n) == n
    with pytest.raises(run.CharError, match=f"over the budget of {n - 1}"):
        run.count(jobs, cap=n - 1)


def count_command(*extra: str) -> subprocess.CompletedProcess:
    cmd = [sys.executable, "-m", "cemgen.char", "--count", *map(str, CELLS), *extra]
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_count_command_at_and_under_its_count():
    first = count_command()
    assert first.returncode == 0, first.stderr
    n = int(re.search(r"(\d+) point-edges", first.stdout).group(1))
    at = count_command("--cap", str(n))
    assert at.returncode == 0, at.stderr
    assert f"{n} point-edges against a budget of {n}" in at.stdout
    under = count_command("--cap", str(n - 1))
    assert under.returncode == 1
    assert f"{n} point-edges are over the budget of {n - 1}" in under.stderr


def test_count_command_missing_and_garbled_spec(capsys):
    for path, why in ((case("char/no_such.toml"), "expected a readable cell spec"),
                      (case("bad_garbled_toml.toml"), "expected valid TOML")):
        assert char.main(["--count", str(path)]) == 1
        err = capsys.readouterr().err
        assert err.startswith(f"cemgen.char: {path}: ") and why in err, err


def test_count_command_program_error(tmp_path, capsys):
    path = tmp_path / "t_lat2_nor.toml"
    path.write_text(case("char/lat2_nor.toml").read_text())
    assert char.main(["--count", str(path)]) == 1
    assert "cemgen.char: t_lat2_nor data: slot 1 changes D0, D1" in capsys.readouterr().err


# NGSPICE LOG
def test_log_good():
    got = ngspice.read_log(case("char/good.log"), ["d0", "S0", "q0"])
    assert got == {"d0": 6.93567e-10, "s0": 1.21e-11, "q0": -3.5e-15}


def test_log_missing():
    path = case("char/no_such.log")
    with pytest.raises(NgspiceError, match=re.escape(f"{path}: no such ngspice log")):
        ngspice.read_log(path, ["d0"])


def test_log_garbled():
    path = case("char/garbled.log")
    assert ngspice.read_log(path, ["d0"]) == {"d0": 6.93567e-10}
    for name in ("s0", "q0"):
        with pytest.raises(NgspiceError, match=re.escape(f"{path}: garbled ngspice log: no line '{name} = number'")):
            ngspice.read_log(path, ["d0", name])


@pytest.mark.parametrize("log", ["failed_word.log", "failed_control.log", "out_of_interval.log"])
def test_log_failed_measure(log):
    path = case(f"char/{log}")
    with pytest.raises(NgspiceError, match=re.escape(f"{path}: the measure s0 did not cross")):
        ngspice.read_log(path, ["d0", "s0"])


@pytest.mark.parametrize("word", ["nan", "NaN", "-nan", "inf", "-inf", "1e400", "fast", "1.2ns"])
def test_log_not_a_number(tmp_path, word):
    path = tmp_path / "session.log"
    path.write_text(f"d0 = 6.9E-10\ns0 = {word}\n")
    with pytest.raises(NgspiceError, match=re.escape(f"{path}: the measure s0 reads '{word}'")):
        ngspice.read_log(path, ["d0", "s0"])


def ngspice_run(tmp_path, deck_case: str, names):
    folder = tmp_path / "run"
    ngspice.prepare(folder)
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    path = folder / "session.sp"
    path.write_text(case(f"char/{deck_case}").read_text())
    return ngspice.run(path, folder / "session.log", names)


def test_ngspice_measure_that_never_crosses(tmp_path):
    with pytest.raises(NgspiceError, match=r"the measure dnever did not cross"):
        ngspice_run(tmp_path, "rc_never.sp", ["dnever"])


def test_ngspice_measure_that_crosses(tmp_path):
    # 1k and 1p reach half of a 1 V step about RC ln 2 after the step's own half
    got = ngspice_run(tmp_path, "rc_good.sp", ["dhalf"])
    assert got["dhalf"] == pytest.approx(0.693e-9, rel=0.05)


# SLOWEST AND SENSE
def test_slowest_both_orders():
    assert tables.slowest({0: 1.0, 1: 2.0}, "t") == 1
    assert tables.slowest({0: 2.0, 1: 1.0}, "t") == 0
    assert tables.slowest({3: 0.5, 7: 0.50001}, "t") == 7
    assert tables.slowest({3: 0.50001, 7: 0.5}, "t") == 3


def test_slowest_equal_keeps_first_event():
    assert tables.slowest({2: 1.5, 5: 1.5}, "t") == 2
    assert tables.slowest({5: 1.5, 2: 1.5}, "t") == 2
    assert tables.slowest({0: 1.0, 1: 3.0, 2: 3.0}, "t") == 1


def test_slowest_empty():
    with pytest.raises(tables.TableError, match="cem_x Y A1: no event was measured"):
        tables.slowest({}, "cem_x Y A1")


def test_sense():
    assert tables.sense(COMB, {("rise", "rise"), ("fall", "fall")}) == "positive_unate"
    assert tables.sense(COMB, {("rise", "fall"), ("fall", "rise")}) == "negative_unate"
    assert tables.sense(COMB, {("rise", "rise"), ("rise", "fall")}) == "non_unate"
    assert tables.sense(EDGE, {("rise", "rise"), ("rise", "fall")}) == "non_unate"


def test_sense_three_state():
    # as the kit's sg13g2_ebufn_2 with its active-low TE_B: enable on RE rising, disable on RE falling
    assert tables.sense(ENABLE, {("rise", "rise"), ("rise", "fall")}) == "positive_unate"
    assert tables.sense(DISABLE, {("fall", "rise"), ("fall", "fall")}) == "negative_unate"
    assert tables.sense(ENABLE, {("fall", "rise")}) == "negative_unate"
    with pytest.raises(tables.TableError, match="three_state_enable arc moves on both edges"):
        tables.sense(ENABLE, {("rise", "rise"), ("fall", "fall")})


# PROGRAMS
def test_a22oi_each_input_three_side_states():
    got = progs("cem_a22oi_rd_1")
    assert sorted(got) == ["A1", "A2", "B1", "B2"]
    for pin, prog in got.items():
        assert {e.related for e in prog.events} == {pin}
        assert sorted(e.edge for e in prog.events) == ["fall"] * 3 + ["rise"] * 3
        assert all((e.kind, e.output, e.out_edge) == (COMB, "Y", "fall" if e.edge == "rise" else "rise")
                   for e in prog.events)
        sides = {}
        for e in prog.events:
            assert changed(prog, e.slot) == [pin]
            sides.setdefault(e.side, []).append(e.edge)
        assert len(sides) == 3
        assert all(sorted(edges) == ["fall", "rise"] for edges in sides.values())
        assert prog.edges() == 6


def test_wdrv_one_rise_one_fall():
    got = progs("cem_wdrv_2")
    assert list(got) == ["A"]
    assert [(e.related, e.edge, e.output, e.out_edge, e.kind) for e in got["A"].events] == [
        ("A", "rise", "X", "rise", COMB), ("A", "fall", "X", "fall", COMB)]


def test_lat2rd_arcs_both_bits_both_edges():
    got = progs("cem_lat2rd_1")
    assert sorted(got) == ["RE", "WE", "data"]
    seen = {(e.related, e.output, e.kind, e.out_edge) for p in got.values() for e in p.events}
    for bit in "01":
        out = f"RBL{bit}"
        for edge in ("rise", "fall"):
            assert (f"D{bit}", out, COMB, edge) in seen
            assert ("WE", out, EDGE, edge) in seen
            assert ("RE", out, ENABLE, edge) in seen
            assert ("RE", out, DISABLE, edge) in seen
    # no data pin moves the other bit
    assert not {s for s in seen if s[0] in ("D0", "D1") and s[0][1] != s[1][3]}
    assert {e.related for e in got["data"].events} == {"D0", "D1"}
    assert {e.related for e in got["WE"].events} == {"WE"}
    assert {e.kind for e in got["RE"].events} == {ENABLE, DISABLE}


def floated_at(prog: program.Program, o: str, k: int):
    """The last level that output o was driven to before slot k."""
    for levels in reversed(prog.levels[:k]):
        if levels[o] != Z:
            return levels[o]
    return None


def test_lat2rd_enable_events_change_level():
    for prog in program.programs(cell("cem_lat2rd_1")):
        for e in prog.events:
            if e.kind == ENABLE:
                assert prog.levels[e.slot - 1][e.output] == Z
                assert floated_at(prog, e.output, e.slot) != prog.levels[e.slot][e.output]


def test_enable_onto_floated_level_is_no_event():
    c = cell("cem_lat2rd_1")
    on = {"D0": 1, "D1": 0, "WE": 1, "RE": 1}
    slots = [on, {**on, "RE": 0}, on, {**on, "RE": 0},
             {"D0": 0, "D1": 1, "WE": 1, "RE": 0}, {"D0": 0, "D1": 1, "WE": 0, "RE": 0},
             {"D0": 0, "D1": 1, "WE": 0, "RE": 1}]
    prog = program.build(c, "t", slots, [False, True, True, False, False, False, True])
    got = [(e.slot, e.output, e.kind, e.out_edge) for e in prog.events]
    assert got == [(1, "RBL0", DISABLE, "fall"), (1, "RBL1", DISABLE, "rise"),
                   (6, "RBL0", ENABLE, "fall"), (6, "RBL1", ENABLE, "rise")]
    assert prog.edges() == 2


def test_two_inputs_move_one_output():
    c = program.Cell(spec.load(case("char/lat2_nor.toml")))
    with pytest.raises(ProgramError, match="t_lat2_nor data: slot 1 changes D0, D1, and no one of them alone moves Y"):
        program.programs(c)


def test_three_state_without_latch():
    # t_tristate: Z = !A while RE is 1; the RE program must write no latch
    c = program.Cell(spec.load(case("tristate.toml")))
    got = {p.name: p for p in program.programs(c)}
    seen = {(e.kind, e.out_edge) for e in got["RE"].events}
    assert seen == {(ENABLE, "rise"), (ENABLE, "fall"), (DISABLE, "rise"), (DISABLE, "fall")}


def test_logic_input_that_reads_a_stored_bit():
    # t_latch_and: Y = !(Q & S); S moves Y only while Q holds 1
    c = program.Cell(spec.load(case("char/latch_and.toml")))
    got = {p.name: p for p in program.programs(c)}
    assert {(e.edge, e.out_edge) for e in got["S"].events if e.output == "Y"} == {("rise", "fall"), ("fall", "rise")}


# CONSTRAINT WINDOW
def test_halved_keeps_the_half_with_the_boundary():
    win = {"a": (0.0, 1.0), "b": (-1.0, 1.0)}
    got = constraint.halved(win, {"a": True, "b": False})
    assert got == {"a": (0.0, 0.5), "b": (0.0, 1.0)}
    # the other order of the same results
    got = constraint.halved(win, {"a": False, "b": True})
    assert got == {"a": (0.5, 1.0), "b": (-1.0, 0.0)}


def test_halvings_close_on_a_boundary():
    edge = 0.3137
    win = {"a": (-1.0, 1.0)}
    for _ in range(constraint.HALVINGS):
        lo, hi = win["a"]
        win = constraint.halved(win, {"a": (lo + hi) / 2 >= edge})
    lo, hi = win["a"]
    assert lo < edge <= hi and hi - lo == pytest.approx(2.0 / 2 ** constraint.HALVINGS)


def test_halved_other_windows_fail():
    with pytest.raises(constraint.ConstraintError):
        constraint.halved({"a": (0.0, 1.0)}, {"b": True})


def test_unbracketed():
    low = {"a": False, "b": True, "c": False}
    high = {"a": True, "b": True, "c": False}
    assert constraint.unbracketed(low, high) == ["b", "c"]
    assert constraint.unbracketed({"a": False}, {"a": True}) == []
    with pytest.raises(constraint.ConstraintError):
        constraint.unbracketed({"a": False}, {"b": True})


def test_widened():
    assert constraint.widened((-0.5, 0.5)) == (-1.5, 1.5)
    with pytest.raises(constraint.ConstraintError):
        constraint.widened((0.5, 0.5))


def test_right_after_between_rails_fails():
    vdd = 1.2
    assert constraint.right_after(constraint.SETUP, 1, 1.19, vdd)
    assert not constraint.right_after(constraint.SETUP, 1, 0.01, vdd)
    assert constraint.right_after(constraint.HOLD, 0, 0.01, vdd)
    # just inside and just past a quarter supply from the middle
    assert constraint.right_after(constraint.SETUP, 1, 0.6 + 0.3001, vdd)
    with pytest.raises(constraint.ConstraintError):
        constraint.right_after(constraint.SETUP, 1, 0.6 + 0.2999, vdd)


def test_runs_most_counts_ends_widening_and_halvings():
    assert constraint.runs_most() == 2 * (constraint.WIDEN + 1) + constraint.HALVINGS


# SLOTS AND STEPS
def test_points_scale_loads_by_drive():
    one, two = deck.points(1), deck.points(2)
    assert len(one) == len(two) == 49
    assert [p.load for p in one if p.i == 0] == list(deck.LOADS)
    assert two[1].j == 1 and two[1].load == pytest.approx(0.0468)
    assert [p.slew for p in two if p.j == 0] == list(deck.SLEWS)
    assert deck.points(4, only=(1, 1)) == [deck.Point(1, 1, 0.0966, 0.0936)]


@pytest.mark.parametrize("stages", [2, 4])
def test_slow_corner_longer_slots(stages):
    for drive in (1, 2, 4):
        for p in deck.points(drive):
            assert deck.slot_ns(p, SLOW, stages, 10.0) > deck.slot_ns(p, TYP, stages, 10.0)


def test_slot_holds_4p6_rc_of_the_load():
    p = deck.points(1)[6]            # 18.6 ps, 0.3 pF
    rc = 12.0                        # ns per pF
    assert deck.slot_ns(p, TYP, 2, rc) - deck.slot_ns(p, TYP, 2, 0.0) == pytest.approx(4.6 * rc * 0.3, abs=1e-3)


def test_tmax_never_under_three_ps_off_grid():
    g = deck.OFF_GRID
    assert all(deck.tmax_ps(p, d) >= 3.0 * g - 1e-9 for d in (1, 2, 4) for p in deck.points(d))
    # a third of the faster edge: a 10.8 ps ramp gives 3.6 ps, an 8.4 ps ramp gives 2.8, raised to 3
    assert deck.tmax_ps(deck.Point(0, 6, 0.6 * 0.0108, 0.3), 1) == pytest.approx(3.6 * g, abs=1e-4)
    assert deck.tmax_ps(deck.Point(0, 6, 0.6 * 0.0084, 0.3), 1) == pytest.approx(3.0 * g, abs=1e-4)
    assert deck.tmax_ps(deck.Point(0, 0, 0.0, 0.0), 1) == pytest.approx(3.0 * g, abs=1e-4)


def test_tmax_divides_no_ramp_evenly():
    # the 2.5074 ns slew's ramp is 1393 steps of 3 ps; an even division stopped a session
    for d in (1, 2, 4):
        for p in deck.points(d):
            steps = p.ramp * 1000 / deck.tmax_ps(p, d)
            assert abs(steps - round(steps)) > 1e-3


# DELAY BENCH
def test_bench_max_nests_every_measure():
    assert bench._max(["a"]) == "a"
    assert bench._max(["a", "b", "c"]) == "max(max(a,b),c)"


@pytest.mark.parametrize("order", [(120, 180, 150), (180, 150, 120), (150, 120, 180)])
def test_bench_figure_is_the_slowest_in_any_order(tmp_path, order):
    # three measures in each order; ngspice's max must give 180 whichever comes where
    names = [f"d{k}" for k in range(len(order))]
    lines = ["bench max", "v1 a 0 pwl(0 0 1n 1)", "r1 a 0 1k", ".tran 10p 2n", ".meas tran vend find v(a) at=2n"]
    lines += [f".meas tran {n} param='{ps}e-12'" for n, ps in zip(names, order)]
    lines += [f".meas tran row_ps param='1e12*{bench._max(names)}'", ".end"]
    folder = tmp_path / "run"
    ngspice.prepare(folder)
    path = folder / "b.sp"
    path.write_text("\n".join(lines) + "\n")
    assert ngspice.run(path, folder / "b.log", ["row_ps"])["row_ps"] == pytest.approx(180)


def bench_text():
    cells = [cell(n) for n in ("cem_a22oi_rd_1", "cem_lat2rd_1", "cem_lat2_1", "cem_wdrv_2", "cem_wlbuf_4")]
    ports = {c.name: [*c.inputs, *c.outputs, "VDD", "VSS"] for c in cells}
    return bench.body(cells, ports)


def test_bench_rows_take_every_edge_input_and_side_state():
    lines, figures = bench_text()
    rows = {ln.split()[2]: ln for ln in lines if ln.startswith(".meas tran cem_")}
    assert set(figures) == {r.figure for r in bench.ROWS} == set(rows)
    # a22oi: four inputs, three side states each, both edges
    assert rows["cem_a22oi_rd_1_in_y_ps"].count("da22oi_rd_1_") == 24
    # both bits and both edges of each latch row
    for row in ("cem_lat2_1_d_q_ps", "cem_lat2_1_we_q_ps", "cem_lat2rd_1_d_rbl_ps", "cem_lat2rd_1_we_rbl_ps"):
        assert rows[row].count("max(") >= 3
    meas = [ln for ln in lines if ln.startswith(".meas tran dlat2rd_1_re_")]
    assert {("rbl0" in m, "rise=1" in m.split("targ")[1]) for m in meas} == {(True, True), (True, False), (False, True), (False, False)}


def test_bench_prints_its_loads():
    lines, _ = bench_text()
    loads = {ln.split()[2]: ln for ln in lines if ln.startswith(".meas tran") and ln.split()[2].endswith("_load_ff")}
    assert "param='46.8'" in loads["wdrv_2_load_ff"] and "param='93.6'" in loads["wlbuf_4_load_ff"]
    assert "param='23.4'" in loads["lat2rd_1_load_ff"]


def test_lat2rd_d_we_rbl_arcs():
    """cem_lat2rd_1's D->RBL and WE->RBL with RE at 1: in the committed Liberty of both corners, in the
    specify block and in the delay bench."""
    from cemgen import liberty
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        cells = liberty.read(ROOT / "lib" / f"cemgen_{corner}.lib")
        arcs = {(a.output, a.related, a.type) for a in cells["cem_lat2rd_1"].arcs}
        for bit in "01":
            assert (f"RBL{bit}", f"D{bit}", "combinational") in arcs
            assert (f"RBL{bit}", "WE", "rising_edge") in arcs
    text = (ROOT / "verilog" / "cem_lat2rd_1.v").read_text()
    for bit in "01":
        assert f"(D{bit} => RBL{bit})" in text and re.search(rf"\(posedge WE => \(RBL{bit} : D{bit}\)\)", text)
    deck_text = (ROOT / "benches" / "delay.sp").read_text()
    assert ".meas tran cem_lat2rd_1_d_rbl_ps" in deck_text and ".meas tran cem_lat2rd_1_we_rbl_ps" in deck_text
    assert re.search(r"vlat2rd_1_data_re lat2rd_1_data_re 0 pwl\(0 'vdd'\)", deck_text)


# PINS, LEAKAGE AND ENERGY
def test_storage_net_of_each_latch():
    from cemgen.char import pins
    c = cell("cem_lat2_1")
    assert pins.storage(c, "Q0") == ("X0", 0) and pins.storage(c, "Q1") == ("X1", 0)
    with pytest.raises(NgspiceError, match="no inverter drives Q9"):
        pins.storage(c, "Q9")


def test_leak_decks_one_per_stored_set():
    from cemgen.char import pins
    c = cell("cem_lat2_1")
    decks = pins.leak_decks(c, [*c.inputs, *c.outputs, "VDD", "VSS"], "x.spice", TYP)
    # states with WE at 1, then the four stored pairs while WE is 0
    assert len(decks) == 5
    assert sum(len(w) for _, _, _, w in decks) == len(pins.states(c)) == 4 + 4 * 4
    held = [text for _, text, _, _ in decks if ".nodeset" in text]
    assert len(held) == 4
    # Q0 = 1 is X0 at 0 V
    assert any(".nodeset v(xdut.x0)=0" in t and ".nodeset v(xdut.x1)=1.2" in t for t in held)


def test_check_states_refuses_the_other_side():
    from cemgen.char import pins
    c = cell("cem_lat2_1")
    values = {}
    for k, (inputs, stored) in enumerate(pins.states(c)):
        values[f"leak{k}"] = -1e-10
        for x in c.latches:
            values[f"leak{k}_{x.q.lower()}"] = 1.2 * stored.get(x.q, inputs[x.data])
    pins.check_states(c, values, 1.2, "log")
    k = next(k for k, (_, stored) in enumerate(pins.states(c)) if stored.get("Q0") == 1)
    values[f"leak{k}_q0"] = 0.0
    with pytest.raises(NgspiceError, match=f"state {k} .* holds Q0 at 0 V"):
        pins.check_states(c, values, 1.2, "log")
    values[f"leak{k}_q0"] = 0.6
    with pytest.raises(NgspiceError, match="holds Q0"):
        pins.check_states(c, values, 1.2, "log")


def energy_case(risers, share):
    p = deck.Point(1, 6, 0.0966, 0.3)
    ms = {(0, 1, 6, "energy"): deck.Measure("q", 0, p, "energy", 10.0),
          (0, 1, 6, "leak"): deck.Measure("l", 0, p, "leak", 10.0)}
    # the supply gives 1 pC over the slot and 1 uA of leakage: 1.2 pJ less 12 fJ
    values = {"q": -1e-12, "l": -1e-6}
    return tables.energy(values, ms, 0, 1, 6, risers, 1.2, share, "t")


def test_energy_takes_one_cv2_for_each_rising_load():
    cv2 = 0.3 * 1.2 * 1.2
    assert energy_case(0, 1) == pytest.approx(1.2 - 0.012)
    assert energy_case(1, 1) == pytest.approx(1.2 - 0.012 - cv2)
    # two outputs, one rising and one falling: one load charged, the rest shared
    assert energy_case(1, 2) == pytest.approx((1.2 - 0.012 - cv2) / 2)
    assert energy_case(2, 2) == pytest.approx((1.2 - 0.012 - 2 * cv2) / 2)
