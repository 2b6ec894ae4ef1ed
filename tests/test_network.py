import inspect
import re
from dataclasses import replace
import subprocess
import sys

import pytest

from cemgen import model, network, spec
from cemgen.boolean import parse
from cemgen.network import Leaf, Parallel, Series, arrange, depth, dual, stacks, width
from helpers import CELLS, ROOT, built, case, variant

WN, WP = 0.5, 0.7   # wn_ref, wp_ref of the test gates


def topology(devs, top, rail):
    """Reduce a device graph to its series-parallel form, items sorted."""
    edges = [(d.drain, d.source, d.gate) for d in devs]

    def join(op, a, b):
        items = []
        for x in (a, b):
            items += x[1] if isinstance(x, tuple) and x[0] == op else [x]
        return (op, tuple(sorted(items, key=repr)))

    while len(edges) > 1:
        for i, (u, v, e) in enumerate(edges):
            j = next((j for j, (p, q, _) in enumerate(edges) if j > i and {p, q} == {u, v}), None)
            if j is not None:
                edges[i] = (u, v, join("|", e, edges[j][2]))
                del edges[j]
                break
        else:
            nodes = {n for u, v, _ in edges for n in (u, v)} - {top, rail}
            n = next(n for n in sorted(nodes) if sum(n in (u, v) for u, v, _ in edges) == 2)
            (i, a), (j, b) = [(k, x) for k, x in enumerate(edges) if n in x[:2]]
            ends = [x for x in a[:2] + b[:2] if x != n]
            edges = [x for k, x in enumerate(edges) if k not in (i, j)] + [(ends[0], ends[1], join("&", a[2], b[2]))]
    (u, v, e), = edges
    assert {u, v} == {top, rail}
    return e


def form(n):
    """Series-parallel network in the same sorted form."""
    if isinstance(n, Leaf):
        return n.name
    op = "&" if isinstance(n, Series) else "|"
    return (op, tuple(sorted((form(i) for i in n.items), key=repr)))


# SEEDS' WORKED GATES: pdn, pun, NMOS widths and PMOS widths by input
GATES = [
    ("nand2.toml", Series((Leaf("A"), Leaf("B"))), Parallel((Leaf("A"), Leaf("B"))),
     dict(A=2, B=2), dict(A=1, B=1)),
    ("nor2.toml", Parallel((Leaf("A"), Leaf("B"))), Series((Leaf("A"), Leaf("B"))),
     dict(A=1, B=1), dict(A=2, B=2)),
    ("aoi21.toml", Parallel((Series((Leaf("A"), Leaf("B"))), Leaf("C"))),
     Series((Parallel((Leaf("A"), Leaf("B"))), Leaf("C"))), dict(A=2, B=2, C=1), dict(A=2, B=2, C=2)),
    ("oai21.toml", Series((Parallel((Leaf("A"), Leaf("B"))), Leaf("C"))),
     Parallel((Series((Leaf("A"), Leaf("B"))), Leaf("C"))), dict(A=2, B=2, C=2), dict(A=2, B=2, C=1)),
    ("a_and_b_or_c.toml", Series((Leaf("A"), Parallel((Leaf("B"), Leaf("C"))))),
     Parallel((Leaf("A"), Series((Leaf("B"), Leaf("C"))))), dict(A=2, B=2, C=2), dict(A=1, B=2, C=2)),
]


@pytest.mark.parametrize("name, pdn, pun, kn, kp", GATES)
def test_worked_gates(name, pdn, pun, kn, kp):
    s = spec.load(case(name))
    got = network.pull_down(s.stages[0], s.path)
    assert got == pdn
    assert dual(got) == pun
    c = network.build(s)
    n = [d for d in c.devices() if d.kind == "nmos"]
    p = [d for d in c.devices() if d.kind == "pmos"]
    # 2k devices, one NMOS and one PMOS per input
    assert len(c.devices()) == 2 * len(s.inputs)
    assert sorted(d.gate for d in n) == sorted(d.gate for d in p) == sorted(s.inputs)
    # topology of the devices as drawn
    assert topology(n, "Y", model.VSS) == form(pdn)
    assert topology(p, "Y", model.VDD) == form(pun)
    assert form(pun) != form(pdn)
    # first sizing
    assert {d.gate: d.w for d in n} == {g: width(k, WN, 1) for g, k in kn.items()}
    assert {d.gate: d.w for d in p} == {g: width(k, WP, 1) for g, k in kp.items()}


def test_nand2_devices():
    c = built("nand2.toml")
    rows = [(d.name, d.drain, d.gate, d.source, d.body, d.w) for d in c.devices()]
    assert rows == [("MN0", "Y", "A", "Y_n0", "VSS", 1.0), ("MN1", "Y_n0", "B", "VSS", "VSS", 1.0),
                    ("MP0", "Y", "A", "VDD", "VDD", 0.7), ("MP1", "Y", "B", "VDD", "VDD", 0.7)]


def test_dual_twice_is_identity():
    for _, pdn, pun, _, _ in GATES:
        assert dual(dual(pdn)) == pdn and dual(pun) == pdn


def test_pun_line_for_fault_patch():
    # tests/faults replaces exactly this line
    lines = [ln.strip() for ln in inspect.getsource(network.build).splitlines()]
    assert lines.count("pun = dual(pdn)") == 1


# SIZING


def test_depth_both_orders():
    ab = Series((Leaf("A"), Leaf("B")))
    assert depth(Parallel((ab, Leaf("C")))) == 2
    assert depth(Parallel((Leaf("C"), ab))) == 2
    assert depth(Series((Leaf("C"), ab))) == 3


def test_stacks_both_orders():
    bc = Series((Leaf("B"), Leaf("C")))
    assert stacks(Series((Parallel((Leaf("A"), bc)), Leaf("D")))) == [2, 3, 3, 1 + 2]
    assert stacks(Series((Parallel((bc, Leaf("A"))), Leaf("D")))) == [3, 3, 2, 3]
    assert stacks(Series((Leaf("D"), Parallel((bc, Leaf("A")))))) == [3, 3, 3, 2]


def test_width_grid():
    assert width(2, 0.45, 1) == 0.9
    assert width(2, 0.62, 1) == 1.24
    assert width(1, 0.4425, 1) == 0.445      # half a step rounds up
    assert width(1, 0.4424, 1) == 0.44       # just under rounds down
    assert width(1, 0.74, 1.5) == 1.11


def test_drive_per_stage():
    # first sizes (the spec without its shrink table), then the widths that the area loop kept
    wd = spec.load(ROOT / "cells" / "cem_wdrv_2.toml")
    first = network.build(replace(wd, sizing=replace(wd.sizing, shrink={})))
    assert [(d.name, d.stage, d.w) for d in first.devices()] == [
        ("MN0", "A_N", 0.63), ("MP0", "A_N", 0.95), ("MN1", "X", 1.48), ("MP1", "X", 2.24)]
    assert [d.w for d in network.build(wd).devices()] == [0.505, 0.95, 1.185, 2.015]
    wl = spec.load(ROOT / "cells" / "cem_wlbuf_4.toml")
    assert [d.w for d in network.build(replace(wl, sizing=replace(wl.sizing, shrink={}))).devices()] == [
        1.11, 1.68, 2.96, 4.48]
    assert [d.w for d in network.build(wl).devices()] == [0.665, 1.345, 1.775, 3.135]


# INPUT ORDER


def test_order_both_ways():
    abc = Series((Leaf("A"), Leaf("B"), Leaf("C")))
    names = lambda n: [i.name for i in n.items]
    assert names(arrange(abc, ["B", "A"])) == ["B", "A", "C"]
    assert names(arrange(abc, ["A", "B"])) == ["A", "B", "C"]
    assert names(arrange(abc, ["C"])) == ["C", "A", "B"]
    assert names(arrange(abc, [])) == ["A", "B", "C"]


def test_order_a22oi():
    c = network.build(spec.load(ROOT / "cells" / "cem_a22oi_rd_1.toml"))
    near = {d.gate for d in c.devices() if d.drain == "Y" and d.kind == "nmos"}
    assert near == {"A1", "B1"}
    # PUN: the A1 group nearest Y, the B1 group at VDD
    p = {d.gate: (d.drain, d.source) for d in c.devices() if d.kind == "pmos"}
    assert p["A1"] == p["A2"] == ("Y", "Y_p0") and p["B1"] == p["B2"] == ("Y_p0", "VDD")


def test_order_late_b1_moves_pun_group():
    pdn = network.network(spec.load(ROOT / "cells" / "cem_a22oi_rd_1.toml").stages[0].pull_down)
    pun = arrange(dual(pdn), ["B1", "A1"])
    assert pun.items[0] == Parallel((Leaf("B1"), Leaf("B2")))
    pun = arrange(dual(pdn), ["A1", "B1"])
    assert pun.items[0] == Parallel((Leaf("A1"), Leaf("A2")))


def test_not_in_pull_down():
    # the reader refuses it now; the builder keeps its own guard for stages made in code
    with pytest.raises(spec.SpecError) as e:
        spec.load(case("bad_not_in_pull_down.toml"))
    assert e.value.key == "stage[0].pull_down" and "bad_not_in_pull_down.toml" in str(e.value)
    assert "'!'" in str(e.value)
    st = spec.StageSpec(0, "Y", model.COMPLEMENTARY, "lower", pull_down=parse("!A&B"))
    with pytest.raises(network.NetworkError) as e:
        network.pull_down(st, "x.toml")
    assert e.value.key == "stage[0].pull_down" and "'!'" in str(e.value)


# SPICE


def test_spice_a22oi():
    text = network.spice(network.build(spec.load(ROOT / "cells" / "cem_a22oi_rd_1.toml")))
    lines = text.splitlines()
    assert lines[0] == "* cem_a22oi_rd_1 generated by cemgen.network from cells/cem_a22oi_rd_1.toml"
    assert lines[1] == ".subckt cem_a22oi_rd_1 A1 A2 B1 B2 Y VDD VSS"
    assert lines[2] == "XMN0 Y A1 Y_n0 VSS sg13_lv_nmos w=0.59u l=0.13u"     # the area loop's Y.n
    assert "XMP0 Y A1 Y_p0 VDD sg13_lv_pmos w=1.12u l=0.13u" in lines
    assert lines[-1] == ".ends" and len(lines) == 11


@pytest.mark.parametrize("path", CELLS, ids=lambda p: p.stem)
def test_spice_port_order(path):
    s = spec.load(path)
    head = network.spice(network.build(s)).splitlines()[1].split()
    assert head == [".subckt", s.name, *s.inputs, *s.outputs, "VDD", "VSS"]


def test_um_format():
    assert [network.um(x) for x in (0.9, 1.24, 0.13, 2.0, 1.005)] == ["0.9u", "1.24u", "0.13u", "2u", "1.005u"]


@pytest.mark.parametrize("path", CELLS, ids=lambda p: p.stem)
def test_spice_byte_identical(path, tmp_path):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    cmd = [sys.executable, "-m", "cemgen.network", str(path), "-o"]
    subprocess.run(cmd + [str(a)], check=True, cwd=ROOT)
    assert network.main([str(path), "-o", str(b)]) == 0
    assert a.read_bytes() == b.read_bytes()
    assert a.read_text() == network.spice(network.build(spec.load(path)))


def test_cli_refuses_committed_folder(capsys):
    out = ROOT / "lef" / "x.spice"
    assert network.main([str(CELLS[0]), "-o", str(out)]) == 1
    assert not out.exists()
    assert "lef/" in capsys.readouterr().err


def test_cli_broken_spec(capsys):
    assert network.main([str(case("bad_nokit.toml"))]) == 1
    assert "bad_nokit.toml: kit:" in capsys.readouterr().err


def test_inner_net_name_taken():
    with pytest.raises(network.NetworkError) as e:
        network.build(spec.load(case("bad_inner_name.toml")))
    assert e.value.key == "stage[0].out" and "Y_n0 is taken" in str(e.value)


# LEAST WIDTH: 0.15 um, the models' wmin


@pytest.mark.parametrize("edits, key", [
    ({"wp_ref = 0.7": "wp_ref = 0.145"}, "sizing.wp_ref"),       # MP k = 1
    ({"wn_ref = 0.5": "wn_ref = 0.07"}, "sizing.wn_ref"),        # MN k = 2: 0.14
    ({"drive = 1": "drive = 0.2"}, "sizing.drive"),              # MP 0.14
    ({'half = "lower"': 'half = "lower"\ndrive = 0.2'}, "stage[0].drive"),
])
def test_width_under_least_refused(tmp_path, edits, key):
    p = variant(tmp_path, "nand2.toml", "t_nand2", edits)
    with pytest.raises(spec.SpecError) as e:
        network.build(spec.load(p))
    assert e.value.key == key and "0.15" in str(e.value) and str(p) in str(e.value)


@pytest.mark.parametrize("edits", [{"wp_ref = 0.7": "wp_ref = 0.15"}, {"wn_ref = 0.5": "wn_ref = 0.075"},
                                   {"drive = 1": "drive = 0.215"}])
def test_width_at_least_taken(tmp_path, edits):
    c = network.build(spec.load(variant(tmp_path, "nand2.toml", "t_nand2", edits)))
    assert min(d.w for d in c.devices()) == 0.15


# SEVERAL SPECS ON THE CLI


def test_cli_one_name_twice(tmp_path, capsys):
    (tmp_path / "b").mkdir()
    a = variant(tmp_path, "nand2.toml", "t_nand2", {})
    b = variant(tmp_path / "b", "nand2.toml", "t_nand2", {})
    assert network.main([str(a), str(b)]) == 1
    err = capsys.readouterr().err
    assert f"{b}: name:" in err and str(a) in err


def test_cli_name_is_stem(tmp_path, capsys):
    p = variant(tmp_path, "nand2.toml", "nand2", {})
    assert network.main([str(p)]) == 1
    assert f"{p}: name:" in capsys.readouterr().err


def test_cli_two_specs(tmp_path, capsys):
    a = variant(tmp_path, "nor2.toml", "t_nor2", {})
    b = variant(tmp_path, "nand2.toml", "t_nand2", {})
    assert network.main([str(a), str(b)]) == 0
    out = capsys.readouterr().out
    assert out == network.spice(network.build(spec.load(a))) + network.spice(network.build(spec.load(b)))


# TRI-STATE, PASS AND KEEPER STAGES
LAT2 = ROOT / "cells" / "cem_lat2_1.toml"


def rows(c, out):
    return [(d.name, d.drain, d.gate, d.source, d.w, d.role, d.keeper) for d in c.devices() if d.stage == out]


def test_lat2_bit0_devices():
    c = network.build(spec.load(LAT2))
    assert rows(c, "X0") == [
        # write: WE and WE_N nearest X0, k = 2; the area loop kept the nFETs (group X.n) at 0.44 um
        ("MN1", "X0", "WE", "X0_n0", 0.44, "pull_down", False), ("MN2", "X0_n0", "D0", "VSS", 0.44, "pull_down", False),
        ("MP1", "X0", "WE_N", "X0_p0", 0.55, "pull_up", False), ("MP2", "X0_p0", "D0", "VDD", 0.55, "pull_up", False),
        # keeper: least contacted width, nFET and pFET alike; its stack nets go on from the write stage's
        ("MN3", "X0", "WE_N", "X0_n1", 0.3, "pull_down", True), ("MN4", "X0_n1", "Q0", "VSS", 0.3, "pull_down", True),
        ("MP3", "X0", "WE", "X0_p1", 0.3, "pull_up", True), ("MP4", "X0_p1", "Q0", "VDD", 0.3, "pull_up", True)]
    assert [(s.kind, s.float_when, s.keeper) for s in c.stages_of("X0")] == [
        (model.TRISTATE, "!WE", False), (model.TRISTATE, "WE", True)]
    assert rows(c, "Q0") == [("MN5", "Q0", "X0", "VSS", 0.55, "pull_down", False),
                             ("MP5", "Q0", "X0", "VDD", 0.55, "pull_up", False)]
    assert c.latches == [model.Latch("Q0", "D0", "WE"), model.Latch("Q1", "D1", "WE")]
    assert c.function == {} and c.three_state == {}


def test_stack_nets_unique_in_either_order(tmp_path):
    # keeper first: it takes X0_n0, the write stage X0_n1
    text = LAT2.read_text()
    write = text[text.index("[[stage]]\nout = \"X0\"\npull_down = \"WE & D0\""):text.index("[[stage]]\nout = \"X0\"\npull_down = \"WE_N")]
    keeper = text[text.index("[[stage]]\nout = \"X0\"\npull_down = \"WE_N"):text.index("[[stage]]\nout = \"Q0\"")]
    p = variant(tmp_path, LAT2, "cem_lat2_1", {write + keeper: keeper + write})
    c = network.build(spec.load(p))
    got = {(d.gate, d.source) for d in c.devices() if d.drain == "X0" and d.kind == "nmos"}
    assert got == {("WE_N", "X0_n0"), ("WE", "X0_n1")}
    inner = [n for n in c.nets() if n.startswith("X0_")]
    assert sorted(inner) == ["X0_n0", "X0_n1", "X0_p0", "X0_p1"]


def test_tristate_pull_up_is_given_not_dual():
    c = built("tristate.toml")
    n = [d for d in c.devices() if d.stage == "Z" and d.kind == "nmos"]
    p = [d for d in c.devices() if d.stage == "Z" and d.kind == "pmos"]
    assert topology(n, "Z", model.VSS) == ("&", ("A", "RE"))
    # the dual of RE & A would be parallel; the given pull-up is in series
    assert topology(p, "Z", model.VDD) == ("&", ("A", "RE_N"))
    assert {d.gate: d.w for d in n} == {"RE": 1.0, "A": 1.0} and {d.gate: d.w for d in p} == {"RE_N": 1.4, "A": 1.4}


def test_tristate_k_is_stack_depth(tmp_path):
    p = variant(tmp_path, "tristate.toml", "t_tristate", {
        'pull_down = "RE & A"\npull_up = "!RE_N & !A"': 'pull_down = "RE & (A | B)"\npull_up = "!RE_N & !A & !B"',
        'inputs = ["A", "RE"]': 'inputs = ["A", "RE", "B"]', 'function.Z = "!A"': 'function.Z = "!(A | B)"'})
    c = network.build(spec.load(p))
    assert {d.gate: d.w for d in c.devices() if d.stage == "Z" and d.kind == "nmos"} == {"RE": 1.0, "A": 1.0, "B": 1.0}
    assert {d.gate: d.w for d in c.devices() if d.stage == "Z" and d.kind == "pmos"} == {"RE_N": 2.1, "A": 2.1, "B": 2.1}


def test_tristate_order_both_ways(tmp_path):
    for order, near_n, near_p in ((["RE", "RE_N"], "RE", "RE_N"), (["A"], "A", "A")):
        p = variant(tmp_path, "tristate.toml", "t_tristate", {'float_when = "!RE"': f'float_when = "!RE"\norder = {order}'.replace("'", '"')})
        c = network.build(spec.load(p))
        assert [d.gate for d in c.devices() if d.drain == "Z" and d.kind == "nmos"] == [near_n]
        assert [d.gate for d in c.devices() if d.drain == "Z" and d.kind == "pmos"] == [near_p]


def test_pass_devices():
    c = built("pass.toml")
    assert rows(c, "Y") == [("MN1", "Y", "S_N", "A", 0.5, "pass", False), ("MP1", "Y", "S", "A", 0.7, "pass", False),
                            ("MN2", "Y", "S", "B", 0.5, "pass", False), ("MP2", "Y", "S_N", "B", 0.7, "pass", False)]
    assert [s.kind for s in c.stages_of("Y")] == [model.PASS, model.PASS]


def test_pass_drive(tmp_path):
    p = variant(tmp_path, "pass.toml", "t_pass", {'on_n = "S" }\nhalf = "lower"': 'on_n = "S" }\nhalf = "lower"\ndrive = 2'})
    assert [d.w for d in network.build(spec.load(p)).devices() if d.stage == "Y"] == [1.0, 1.4, 0.5, 0.7]


def test_keeper_outside_sizing(tmp_path):
    # a keeper stays at 0.30 um whatever wn_ref, wp_ref and drive say, up or down
    for wn, wp, drive in (("2.0", "3.0", "4"), ("0.15", "0.15", "1")):
        p = variant(tmp_path, LAT2, "cem_lat2_1", {"wn_ref = 0.275": f"wn_ref = {wn}", "wp_ref = 0.275": f"wp_ref = {wp}",
                                                   "\ndrive = 1\n": f"\ndrive = {drive}\n"})
        p.write_text(re.sub(r"(?m)^shrink = \{.*\}$", "shrink = {}", p.read_text()))
        c = network.build(spec.load(p))
        assert {d.w for d in c.devices() if d.keeper} == {0.3}
        assert len([d for d in c.devices() if d.keeper]) == 8
        assert all(s.keeper == (s.out in ("X0", "X1") and s.inputs[0] == "WE_N") for s in c.stages)


def test_width_key_both_factors_small(tmp_path):
    # both under: the drive under 1 is named, in either stage order of the small devices
    p = variant(tmp_path, "nand2.toml", "t_nand2", {"wp_ref = 0.7": "wp_ref = 0.2", "drive = 1": "drive = 0.5"})
    with pytest.raises(spec.SpecError) as e:
        network.build(spec.load(p))
    assert e.value.key == "sizing.drive"
    p = variant(tmp_path, "tristate.toml", "t_tristate", {'half = "lower"\n\n[sizing]': 'half = "lower"\ndrive = 0.1\n\n[sizing]'})
    with pytest.raises(spec.SpecError) as e:
        network.build(spec.load(p))
    assert e.value.key == "stage[1].drive"


def test_inner_net_name_taken_in_other_case(tmp_path):
    p = variant(tmp_path, "bad_inner_name.toml", "t_bad", {"Y_n0": "y_N0"})
    with pytest.raises(network.NetworkError) as e:
        network.build(spec.load(p))
    assert e.value.key == "stage[0].out" and "Y_n0 is taken" in str(e.value)


@pytest.mark.parametrize("name", ["cem_lat2_1", "cem_lat2rd_1"])
def test_latch_cells_spice(name):
    text = network.spice(network.build(spec.load(ROOT / "cells" / f"{name}.toml")))
    lines = text.splitlines()
    assert all(ln.startswith("XM") for ln in lines[2:-1])
    # cem_lat2rd_1: two latches, two read drivers, the WE inverter and one RE inverter a half
    assert len(lines) == 3 + (22 if name == "cem_lat2_1" else 34)


def test_cli_output_takes_one_spec(tmp_path, capsys):
    a = variant(tmp_path, "nor2.toml", "t_nor2", {})
    b = variant(tmp_path, "nand2.toml", "t_nand2", {})
    out = tmp_path / "two.spice"
    assert network.main([str(a), str(b), "-o", str(out)]) == 1
    assert not out.exists() and "-o takes one spec, got 2" in capsys.readouterr().err


# DRIVES OF THEIR OWN: a stage's nFETs and pFETs, and the devices of one gate (a tapered stack)
RBL0 = 'drive = { n = 1.74, p = 2.04, RE = 1, RE_N0 = 1.5 }'


def test_drive_table_tapers_the_read_stack():
    s = spec.load(ROOT / "cells" / "cem_lat2rd_1.toml")
    c = network.build(replace(s, sizing=replace(s.sizing, shrink={})))      # first sizes
    got = {(d.kind, d.gate): d.w for d in c.devices() if d.stage == "RBL0"}
    assert got == {("nmos", "RE"): 0.55, ("nmos", "X0"): 0.955, ("pmos", "RE_N0"): 0.825, ("pmos", "X0"): 1.12}


@pytest.mark.parametrize("new, key", [
    ('drive = { n = 1.74, p = 2.04, RE = 1, WE = 1.5 }', "stage[6].drive.WE"),     # no gate of the stage
    ('drive = { n = 1.74, RE = 1 }', "stage[6].drive.p"),                        # n and p both needed
    ('drive = { n = 1.74, p = 2.04, RE = -1 }', "stage[6].drive.RE"),
])
def test_drive_table_refused(tmp_path, new, key):
    p = variant(tmp_path, "../../cells/cem_lat2rd_1.toml", "cem_lat2rd_1", {RBL0: new})
    with pytest.raises(spec.SpecError) as e:
        spec.load(p)
    assert e.value.key == key


def test_drive_table_reaches_a_pass_gate(tmp_path):
    # the stage of B: nFET gated by S, pFET by S_N; S's devices at drive 2, the pFET at p = 1
    old = 'pass = { from = "B", on = "S", on_n = "S_N" }'
    p = variant(tmp_path, "pass.toml", "t_pass", {old: old + '\ndrive = { n = 1, p = 1, S = 2 }'})
    c = network.build(spec.load(p))
    got = {(d.kind, d.gate): d.w for d in c.devices() if d.source == "B" or d.drain == "B"}
    base = network.build(spec.load(case("pass.toml")))
    was = {(d.kind, d.gate): d.w for d in base.devices() if d.source == "B" or d.drain == "B"}
    assert got == {("nmos", "S"): 2 * was[("nmos", "S")], ("pmos", "S_N"): was[("pmos", "S_N")]}
