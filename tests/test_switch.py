import csv
import re

import pytest

from cemgen import model, network, spec, switch
from cemgen.switch import CONFLICT, FLOAT, Finding, check, pass_limit, resolve
from helpers import CELLS, ROOT, built, case, chain, inverter, nmos, pmos, ring, same_topology, variant


def lines(c, **kw):
    return [f.line() for f in check(c, **kw)[1]]


# REAL CELLS


@pytest.mark.parametrize("path", CELLS, ids=lambda p: p.stem)
def test_real_cells_pass(path):
    c = network.build(spec.load(path))
    n, found = check(c)
    assert n == 2 ** (len(c.inputs) + len(c.latches)) and found == []


def test_cli_real_cells(capsys):
    assert switch.main([str(p) for p in CELLS]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["cem_a22oi_rd_1: 16 states, 0 findings", "cem_lat2_1: 32 states, 0 findings",
                   "cem_lat2rd_1: 64 states, 0 findings", "cem_wdrv_2: 2 states, 0 findings",
                   "cem_wlbuf_4: 2 states, 0 findings"]


# TRUTH TABLE OF "Chapter 5: Static CMOS Logic Gates", section 25.3


def book_rows():
    with open(case("a_and_b_or_c_truth.csv")) as f:
        return list(csv.DictReader(ln for ln in f if not ln.startswith("#")))


def test_book_table_shape():
    rows = book_rows()
    assert len(rows) == 8
    assert [(r["A"], r["B"], r["C"]) for r in rows] == [(a, b, c) for a in "01" for b in "01" for c in "01"]


@pytest.mark.parametrize("row", book_rows(), ids=lambda r: r["A"] + r["B"] + r["C"])
def test_checker_against_book(row):
    c = built("a_and_b_or_c.toml")
    ins = {k: int(row[k]) for k in "ABC"}
    r = resolve(c, ins)
    rail = model.VDD if row["Y"] == "1" else model.VSS
    assert r.settled and r.values["Y"] == rail
    # exactly one network conducts: the book's network column names it
    assert row["network"].startswith("PUN" if rail == model.VDD else "PDN")
    on = {d.name for d in c.devices() if (ins[d.gate] == 1) == (d.kind == "nmos")}
    kind = "pmos" if rail == model.VDD else "nmos"
    path_gates = set(re.findall(r"\b[ABC]\b", row["network"].split(":")[1]))
    assert path_gates
    assert path_gates <= {d.gate for d in c.devices() if d.name in on and d.kind == kind}


def test_checker_book_gate_clean():
    assert check(built("a_and_b_or_c.toml")) == (8, [])


# PULL-UP WITH THE PULL-DOWN'S TOPOLOGY


def test_same_topology_nand2():
    c = same_topology(spec.load(case("nand2.toml")))
    assert {(d.drain, d.source) for d in c.devices() if d.kind == "pmos"} == {("Y", "Y_p0"), ("Y_p0", "VDD")}
    found = check(c)[1]
    assert Finding("t_nand2", "A=0,B=1", "Y", switch.FLOATING_OUTPUT) in found
    assert Finding("t_nand2", "A=1,B=0", "Y", switch.FLOATING_OUTPUT) in found


def test_same_topology_a22oi():
    c = same_topology(spec.load(ROOT / "cells" / "cem_a22oi_rd_1.toml"))
    found = check(c)[1]
    assert Finding("cem_a22oi_rd_1", "A1=1,A2=0,B1=1,B2=0", "Y", switch.FLOATING_OUTPUT) in found


def test_swapped_inputs_wrong_rail():
    # A1 and B1 exchanged in the pull-down: Y is driven, but not as the function says
    found = check(built("a22oi_swapped.toml"))[1]
    assert found and {f.finding for f in found} == {switch.WRONG_RAIL}
    assert Finding("t_a22oi_swapped", "A1=1,A2=1,B1=0,B2=0", "Y", switch.WRONG_RAIL) in found


# VDD-VSS PATH


def fighting(order):
    """Y pulled down by A and up by !B: both conduct at A=1, B=0."""
    devs = [nmos("MN0", "Y", "A", "VSS"), pmos("MP0", "Y", "B", "VDD")]
    devs = devs if order else devs[::-1]
    st = model.Stage("Y", model.COMPLEMENTARY, "lower", ["A", "B"], devs)
    return model.Circuit("t_fight", ["A", "B"], ["Y"], {"Y": "!A"}, [st])


@pytest.mark.parametrize("order", [True, False])
def test_vdd_vss_path(order):
    c = fighting(order)
    assert resolve(c, {"A": 1, "B": 0}).values["Y"] == CONFLICT
    found = check(c)[1]
    assert Finding("t_fight", "A=1,B=0", "Y", switch.SHORT) in found
    assert [f for f in found if f.finding == switch.SHORT] == [Finding("t_fight", "A=1,B=0", "Y", switch.SHORT)]


def test_vdd_vss_path_inner_group_reported_once():
    # Y and an inner node in one group: one line, on the output
    devs = [nmos("MN0", "Y", "A", "Y_n0"), nmos("MN1", "Y_n0", "A", "VSS"), pmos("MP0", "Y_n0", "A", "VDD"),
            pmos("MP1", "Y", "B", "VDD")]
    for ds in (devs, devs[::-1]):
        st = model.Stage("Y", model.COMPLEMENTARY, "lower", ["A", "B"], ds)
        c = model.Circuit("t_fight2", ["A", "B"], ["Y"], {"Y": "!A"}, [st])
        shorts = [f for f in check(c)[1] if f.state == "A=1,B=0"]
        assert shorts == [Finding("t_fight2", "A=1,B=0", "Y", switch.SHORT)]


def test_direct_rail_to_rail_device():
    st = inverter("Y", "A", 0)
    st.devices.append(nmos("MN9", "VDD", "A", "VSS"))
    c = model.Circuit("t_direct", ["A"], ["Y"], {"Y": "!A"}, [st])
    assert check(c)[1] == [Finding("t_direct", "A=1", "VDD", switch.SHORT)]
    # an input shorted to VSS
    st.devices[-1] = nmos("MN9", "A", "A", "VSS")
    assert check(c)[1] == [Finding("t_direct", "A=1", "A", switch.SHORT)]


def test_gate_on_conflict_is_unknown():
    # Z2's gate sits on Y while Y fights: Z2 is not taken as driven
    c = fighting(True)
    c.stages.append(inverter("Z2", "Y", 5))
    c.outputs.append("Z2")
    c.function["Z2"] = "A"
    found = [f for f in check(c)[1] if f.state == "A=1,B=0"]
    assert found == [Finding("t_fight", "A=1,B=0", "Y", switch.SHORT),
                     Finding("t_fight", "A=1,B=0", "Z2", switch.FLOATING_OUTPUT)]


# FLOATING NETS


def test_aoi22_inner_node_not_flagged():
    c = network.build(spec.load(ROOT / "cells" / "cem_a22oi_rd_1.toml"))
    r = resolve(c, dict(A1=0, A2=0, B1=1, B2=0))
    assert r.values["Y_n0"] == FLOAT and r.values["Y"] == model.VDD
    n, found = check(c)
    assert n == 16 and found == []


def test_floating_gate_net():
    # G is pulled low by A only; at A=0 it floats and drives the inverter's gates
    st = inverter("Y", "G", 0)
    st.devices.append(nmos("MN9", "G", "A", "VSS"))
    c = model.Circuit("t_open", ["A"], ["Y"], {"Y": "A"}, [st])
    found = check(c)[1]
    assert Finding("t_open", "A=0", "G", switch.FLOATING_GATE) in found
    assert Finding("t_open", "A=0", "Y", switch.FLOATING_OUTPUT) in found
    assert not [f for f in found if f.state == "A=1"]


def test_float_when_holds():
    st = model.Stage("Y", model.TRISTATE, "lower", ["A", "E"],
                     [nmos("MN0", "Y", "A", "Y_n0"), nmos("MN1", "Y_n0", "E", "VSS")], float_when="!(A&E)")
    c = model.Circuit("t_od", ["A", "E"], ["Y"], {"Y": "!(A&E)"}, [st])
    # floats only where float_when holds, and is low otherwise
    assert check(c) == (4, [])
    st.float_when = "!A"
    assert check(c)[1] == [Finding("t_od", "A=1,E=0", "Y", switch.FLOATING_OUTPUT)]


# LABELS: a rail first, else the earliest input, in either device order


@pytest.mark.parametrize("order", [True, False])
def test_label_choice(order):
    devs = [nmos("MN0", "N", "VDD", "B"), nmos("MN1", "N", "VDD", "A"), nmos("MN2", "M", "VDD", "A"),
            nmos("MN3", "M", "VDD", "VDD")]
    st = model.Stage("N", model.PASS, "lower", ["A", "B"], devs if order else devs[::-1])
    c = model.Circuit("t_label", ["A", "B"], [], {}, [st])
    r = resolve(c, {"A": 1, "B": 1})
    assert r.values["N"] == "A" and r.values["M"] == model.VDD
    assert resolve(c, {"A": 0, "B": 1}).values["N"] == CONFLICT


# UNDECIDED AND THE PASS LIMIT


def test_pass_limit_is_twice_the_nets():
    c = chain(3)
    assert len(c.nets()) == 6 and pass_limit(c) == 12


def test_odd_ring_undecided():
    c = ring(3)
    r = resolve(c, {})
    assert not r.settled and r.passes == pass_limit(c)
    assert sorted(r.changing) == ["n0", "n1", "n2"]
    n, found = check(c)
    assert n == 1 and found and {f.finding for f in found} == {switch.UNDECIDED}
    assert Finding("ring", "-", "n0", switch.UNDECIDED) in found


@pytest.mark.parametrize("n", [1, 4, 7])
def test_chain_at_the_limit(n):
    # a chain of n inverters from A=0 needs n passes to settle and one more to see it
    c = chain(n)
    assert resolve(c, {"A": 0}).passes == n + 1
    assert resolve(c, {"A": 0}, limit=n + 1).settled
    r = resolve(c, {"A": 0}, limit=n)
    assert not r.settled and r.changing == [f"s{n}"]
    assert [f.finding for f in check(c, limit=n)[1]] == [switch.UNDECIDED]
    assert check(c, limit=n + 1)[1] == []


def test_even_loop_without_storage_undecided():
    # a storage loop the spec does not declare has no stored value to start from
    assert not resolve(ring(2), {}).settled


def test_stored_value_seeds_loop():
    c = ring(2)
    for v in (0, 1):
        r = resolve(c, {}, {"n0": v})
        assert r.settled and r.values["n0"] == (model.VDD if v else model.VSS)
        assert r.values["n1"] == (model.VSS if v else model.VDD)
    n, found = check(c, storage=["n0"])
    assert n == 2 and found == []


# CLI


def test_cli_broken_and_missing(capsys):
    rc = switch.main([str(CELLS[0]), str(case("bad_garbled_pull_down.toml")), str(case("no_such_cell.toml"))])
    out, err = capsys.readouterr()
    assert rc == 1
    assert out.splitlines() == ["cem_a22oi_rd_1: 16 states, 0 findings"]
    assert "bad_garbled_pull_down.toml: stage[0].pull_down:" in err
    assert "no_such_cell.toml: file:" in err


def test_cli_findings(capsys):
    # the CLI takes a spec only under its own stem: lt_a22oi_swapped.toml is a22oi_swapped.toml so named
    assert switch.main([str(case("lt_a22oi_swapped.toml"))]) == 1
    out = capsys.readouterr().out.splitlines()
    assert "lt_a22oi_swapped A1=1,A2=1,B1=0,B2=0 Y wrong rail" in out
    assert out[-1].startswith("lt_a22oi_swapped: 16 states, ") and out[-1].endswith(f"{len(out) - 1} findings")


def test_cli_one_name_twice(tmp_path, capsys):
    (tmp_path / "b").mkdir()
    a = variant(tmp_path, "nand2.toml", "t_nand2", {})
    b = variant(tmp_path / "b", "nand2.toml", "t_nand2", {})
    assert switch.main([str(a), str(b)]) == 1
    out, err = capsys.readouterr()
    assert out.splitlines() == ["t_nand2: 4 states, 0 findings"]
    assert f"{b}: name:" in err and str(a) in err


def test_cli_name_is_stem(tmp_path, capsys):
    p = variant(tmp_path, "nand2.toml", "nand2", {})
    assert switch.main([str(p)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and f"{p}: name:" in err


# LATCHES: inputs first, then each stored q; first name most significant
LAT2 = ROOT / "cells" / "cem_lat2_1.toml"
LAT2RD = ROOT / "cells" / "cem_lat2rd_1.toml"


def rail(v):
    return model.VDD if v else model.VSS


def test_latch_state_order():
    c = network.build(spec.load(LAT2))
    st = switch.states(c, [x.q for x in c.latches])
    assert len(st) == 32
    assert [switch.state_text(s) for s in (st[0], st[1], st[2], st[-1])] == [
        "D0=0,D1=0,WE=0,Q0=0,Q1=0", "D0=0,D1=0,WE=0,Q0=0,Q1=1", "D0=0,D1=0,WE=0,Q0=1,Q1=0", "D0=1,D1=1,WE=1,Q0=1,Q1=1"]


@pytest.mark.parametrize("d, q", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_lat2_write_and_hold(d, q):
    c = network.build(spec.load(LAT2))
    # writing: Q follows D over the stored value; holding: Q keeps the stored value against D
    r = resolve(c, {"D0": d, "D1": 1 - d, "WE": 1}, {"Q0": q, "Q1": q})
    assert r.settled and (r.values["Q0"], r.values["Q1"]) == (rail(d), rail(1 - d))
    r = resolve(c, {"D0": d, "D1": 1 - d, "WE": 0}, {"Q0": q, "Q1": 1 - q})
    assert r.settled and (r.values["Q0"], r.values["Q1"], r.values["X0"]) == (rail(q), rail(1 - q), rail(1 - q))


@pytest.mark.parametrize("re, we", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_lat2rd_read(re, we):
    c = network.build(spec.load(LAT2RD))
    r = resolve(c, {"D0": 1, "D1": 0, "WE": we, "RE": re}, {"Q0": 0, "Q1": 1})
    want0, want1 = (1, 0) if we else (0, 1)
    assert (r.values["Q0"], r.values["Q1"]) == (rail(want0), rail(want1))
    if re:
        assert (r.values["RBL0"], r.values["RBL1"]) == (rail(want0), rail(want1))
    else:
        assert r.values["RBL0"] == r.values["RBL1"] == FLOAT


def test_expected_values():
    c = network.build(spec.load(LAT2RD))
    env = dict(D0=1, D1=0, WE=0, RE=1, Q0=0, Q1=1)
    assert switch.expected(c, env) == {"Q0": 0, "Q1": 1, "RBL0": 0, "RBL1": 1}
    assert switch.expected(c, {**env, "WE": 1}) == {"Q0": 1, "Q1": 0, "RBL0": 1, "RBL1": 0}


def test_keeper_inverted_flagged_in_hold():
    # design review L4 and O2: feedback clocked by WE leaves X floating while WE is 0
    c = built("lt_keeper_inverted.toml")
    n, found = check(c)
    assert n == 8
    hold = [f for f in found if ",WE=0," in f.state]
    for s in ("D=0,WE=0,Q=0", "D=0,WE=0,Q=1", "D=1,WE=0,Q=0", "D=1,WE=0,Q=1"):
        assert [f for f in hold if f.state == s] == [Finding("lt_keeper_inverted", s, "Q", switch.FLOATING_OUTPUT),
                                                      Finding("lt_keeper_inverted", s, "X", switch.FLOATING_GATE)]
    # writing against the stored value, keeper and write stage fight
    assert Finding("lt_keeper_inverted", "D=0,WE=1,Q=1", "X", switch.SHORT) in found
    assert Finding("lt_keeper_inverted", "D=1,WE=1,Q=0", "X", switch.SHORT) in found
    # the same latch with its keeper on WE_N is clean
    assert check(built("latch.toml")) == (8, [])


def test_keeper_inverted_inner_storage(tmp_path):
    # in the read latch q is an inner net: the floating storage node is a floating gate net
    p = variant(tmp_path, LAT2RD, "cem_lat2rd_1", {
        'pull_down = "WE_N & Q0"\npull_up = "!WE & !Q0"\nfloat_when = "WE"\norder = ["WE_N", "WE"]':
        'pull_down = "WE & Q0"\npull_up = "!WE_N & !Q0"\nfloat_when = "!WE"\norder = ["WE", "WE_N"]'})
    found = check(network.build(spec.load(p)))[1]
    s = "D0=0,D1=0,WE=0,RE=1,Q0=1,Q1=0"
    mine = [f for f in found if f.state == s]
    assert Finding("cem_lat2rd_1", s, "X0", switch.FLOATING_GATE) in mine
    assert Finding("cem_lat2rd_1", s, "Q0", switch.FLOATING_GATE) in mine
    assert Finding("cem_lat2rd_1", s, "RBL0", switch.FLOATING_OUTPUT) in mine
    assert not [f for f in mine if f.net in ("X1", "Q1", "RBL1")]


def test_write_we_d_swapped_flagged():
    found = check(built("lt_write_we_d_swapped.toml"))[1]
    cell = "lt_write_we_d_swapped"
    assert found == [Finding(cell, "D=0,WE=1,Q=0", "Q", switch.FLOATING_OUTPUT),
                     Finding(cell, "D=0,WE=1,Q=0", "X", switch.FLOATING_GATE),
                     Finding(cell, "D=0,WE=1,Q=1", "Q", switch.FLOATING_OUTPUT),
                     Finding(cell, "D=0,WE=1,Q=1", "X", switch.FLOATING_GATE)]


def test_inner_q_compared(tmp_path):
    # Q0 from D0 instead of X0: the read path still gives D0 while writing, only the inner q is wrong
    p = variant(tmp_path, LAT2RD, "cem_lat2rd_1", {'out = "Q0"\npull_down = "X0"': 'out = "Q0"\npull_down = "D0"'})
    found = check(network.build(spec.load(p)))[1]
    s = "D0=1,D1=0,WE=1,RE=1,Q0=0,Q1=0"
    assert [f for f in found if f.state == s] == [Finding("cem_lat2rd_1", s, "Q0", switch.WRONG_RAIL)]


# THREE-STATE OUTPUTS


def test_tristate_clean():
    assert check(built("tristate.toml")) == (4, [])


def test_tristate_floats_outside_float_when(tmp_path):
    p = variant(tmp_path, "tristate.toml", "t_tristate", {'float_when = "!RE"': 'float_when = "!RE & A"'})
    # floats at both A for RE = 0; only A = 0 is outside float_when
    assert check(network.build(spec.load(p)))[1] == [Finding("t_tristate", "A=0,RE=0", "Z", switch.FLOATING_OUTPUT)]


def test_tristate_floats_where_function_drives(tmp_path):
    p = variant(tmp_path, "tristate.toml", "t_tristate", {'function.three_state.Z = "!RE"': 'function.three_state.Z = "!RE & !A"'})
    assert check(network.build(spec.load(p)))[1] == [Finding("t_tristate", "A=1,RE=0", "Z", switch.FLOATING_OUTPUT)]


def test_tristate_driven_in_three_state(tmp_path):
    p = variant(tmp_path, "tristate.toml", "t_tristate", {
        'pull_down = "RE & A"\npull_up = "!RE_N & !A"\nfloat_when = "!RE"': 'pull_down = "A"'})
    assert check(network.build(spec.load(p)))[1] == [Finding("t_tristate", "A=0,RE=0", "Z", switch.DRIVEN_HIGH_Z),
                                                    Finding("t_tristate", "A=1,RE=0", "Z", switch.DRIVEN_HIGH_Z)]


def test_pass_mux_clean():
    c = built("pass.toml")
    assert check(c) == (8, [])
    assert resolve(c, {"A": 1, "B": 0, "S": 0}).values["Y"] == "A"


@pytest.mark.parametrize("order", [True, False])
def test_float_when_of_every_stage(order):
    # Z floats at A=0, B=0: stage a may float there, stage b may not, in either stage order
    a = model.Stage("Z", model.TRISTATE, "lower", ["A"], [nmos("MN0", "Z", "A", "VSS", "Z")], float_when="!A")
    b = model.Stage("Z", model.TRISTATE, "lower", ["B"], [nmos("MN1", "Z", "B", "VSS", "Z")], float_when="A")
    c = model.Circuit("t_two", ["A", "B"], ["Z"], {"Z": "!(A | B)"}, [a, b] if order else [b, a])
    assert check(c)[1] == [Finding("t_two", "A=0,B=0", "Z", switch.FLOATING_OUTPUT)]
    b.float_when = "!B"
    assert check(c)[1] == []


# STATE LIMIT: inputs plus stored bits


def wide(n_in: int, loop: bool = False) -> model.Circuit:
    """n_in inputs, Y = !A0, and a two-inverter loop on n0 if asked."""
    stages = [inverter("Y", "A0", 0)] + (ring(2).stages if loop else [])
    return model.Circuit("t_wide", [f"A{i}" for i in range(n_in)], ["Y"], {"Y": "!A0"}, stages)


def test_limit_at_12_bits():
    assert check(wide(12)) == (4096, [])
    assert check(wide(11, loop=True), storage=["n0"]) == (4096, [])


@pytest.mark.parametrize("n_in, loop", [(13, False), (12, True)])
def test_limit_past_12_bits(n_in, loop):
    with pytest.raises(switch.TooManyStates) as e:
        check(wide(n_in, loop), storage=["n0"] if loop else None)
    assert "13 state bits" in str(e.value) and "limit of 12" in str(e.value)


def test_cli_limit(tmp_path, capsys):
    ins = [f"A{i}" for i in range(13)]
    p = tmp_path / "t_wide.toml"
    p.write_text(f'name = "t_wide"\nabout = "13 inputs"\nkit = "ihp-sg13g2"\ninputs = {ins}\noutputs = ["Y"]\n'
                 f'function.Y = "!A0"\nreference = "none"\n\n[[stage]]\nout = "Y"\npull_down = "A0"\nhalf = "lower"\n\n'
                 f'[sizing]\nwn_ref = 0.5\nwp_ref = 0.7\ndrive = 1\n'.replace("'", '"'))
    assert switch.main([str(p), str(CELLS[0])]) == 1
    out, err = capsys.readouterr()
    assert "t_wide: 13 state bits (13 inputs, 0 stored), over the limit of 12 (4096 states)" in err
    assert out.splitlines() == ["cem_a22oi_rd_1: 16 states, 0 findings"]
