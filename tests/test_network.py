import inspect
import subprocess
import sys

import pytest

from cemgen import model, network, spec
from cemgen.network import Leaf, Parallel, Series, arrange, depth, dual, stacks, width
from helpers import CELLS, ROOT, built, case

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
    wd = network.build(spec.load(ROOT / "cells" / "cem_wdrv_2.toml"))
    assert [(d.name, d.stage, d.w) for d in wd.devices()] == [
        ("MN0", "A_N", 0.63), ("MP0", "A_N", 0.95), ("MN1", "X", 1.48), ("MP1", "X", 2.24)]
    wl = network.build(spec.load(ROOT / "cells" / "cem_wlbuf_4.toml"))
    assert [d.w for d in wl.devices()] == [1.11, 1.68, 2.96, 4.48]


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
    with pytest.raises(network.NetworkError) as e:
        network.build(spec.load(case("bad_not_in_pull_down.toml")))
    assert e.value.key == "stage[0].pull_down" and "bad_not_in_pull_down.toml" in str(e.value)
    assert "'!'" in str(e.value)


# SPICE


def test_spice_a22oi():
    text = network.spice(network.build(spec.load(ROOT / "cells" / "cem_a22oi_rd_1.toml")))
    lines = text.splitlines()
    assert lines[0] == "* cem_a22oi_rd_1 generated by cemgen.network from cells/cem_a22oi_rd_1.toml"
    assert lines[1] == ".subckt cem_a22oi_rd_1 A1 A2 B1 B2 Y VDD VSS"
    assert lines[2] == "XMN0 Y A1 Y_n0 VSS sg13_lv_nmos w=0.9u l=0.13u"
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
