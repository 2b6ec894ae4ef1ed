import contextlib
import io
import os
import re
import tomllib
from functools import cache
from pathlib import Path

import pytest

from cemgen import liberty, network, spec
from cemgen.char import bench, ngspice, program, run, second
from cemgen.char.ngspice import NgspiceError
from cemgen.char.second import SecondError
from helpers import ROOT, case

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell")
SETUP_LIB = case("second/lat2_setup_typ.lib")


def cell(name: str) -> program.Cell:
    return program.Cell(spec.load(ROOT / "cells" / f"{name}.toml"))


def schematic_text(name: str) -> str:
    return network.spice(network.build(spec.load(ROOT / "cells" / f"{name}.toml")))


def schematic(folder: Path, name: str) -> Path:
    """The cell's schematic netlist as folder/NAME.spice, where the commands look for the extracted one."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text(schematic_text(name))
    return path


# TOLERANCE ARITHMETIC
@pytest.mark.parametrize("first, ok", [(114.99, True), (115.01, False), (85.01, True), (84.99, False), (100, True)])
def test_within_both_bounds(first, ok):
    assert second.within(first, 100.0, 0.15) is ok


@pytest.mark.parametrize("ratio, misses", [(1.1499, []), (1.1501, ["rise", "fall"]), (0.8501, []),
                                           (0.8499, ["rise", "fall"])])
@pytest.mark.parametrize("kit", [{"rise": 164.7, "fall": 160.1}, {"rise": 160.1, "fall": 164.7}])
def test_twin_each_edge_bounds_both_orders(kit, ratio, misses):
    # both edges at one ratio, so the bias check stays out
    assert second.twin_misses({e: v * ratio for e, v in kit.items()}, kit) == misses


@pytest.mark.parametrize("gap, misses", [(0.0199, []), (0.0201, ["bias"]), (-0.0199, []), (-0.0201, ["bias"])])
@pytest.mark.parametrize("kit", [{"rise": 164.7, "fall": 160.1}, {"rise": 160.1, "fall": 164.7}])
def test_twin_bias_bounds_both_orders(kit, gap, misses):
    got = {"rise": kit["rise"] * 0.91, "fall": kit["fall"] * (0.91 + gap)}
    assert second.twin_misses(got, kit) == misses


@pytest.mark.parametrize("got, kit", [
    ({"rise": 150.32, "fall": 146.14}, {"rise": 164.723, "fall": 160.149}),      # typ, first run
    ({"rise": 215.338, "fall": 211.345}, {"rise": 238.016, "fall": 231.655}),    # slow, first run
    ({"rise": 146.14, "fall": 150.32}, {"rise": 160.149, "fall": 164.723})])     # the other order
def test_twin_sees_factor_two_and_exchanged_edges(got, kit):
    assert second.twin_misses(got, kit) == []
    assert second.twin_unseen(got, kit) == []
    assert second.twin_misses({"rise": got["fall"], "fall": got["rise"]}, kit) == ["bias"]


def test_twin_reports_what_it_cannot_see():
    # equal edges in the kit: an exchange changes nothing, and the check says so
    assert second.twin_unseen({"rise": 90.0, "fall": 95.0}, {"rise": 100.0, "fall": 100.0}) == []
    assert second.twin_unseen({"rise": 90.0, "fall": 90.0}, {"rise": 100.0, "fall": 100.0}) == ["exchanged edges"]


# estimates 166.2 ps (fall) and 112.0 ps (rise): 48% apart, so their 15% bands do not meet
HAND_EST = {"fall": 166.2, "rise": 112.0}


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("ratio, passes", [(1.1501, False), (1.1499, True), (0.8499, False), (0.8501, True)])
def test_hand_swapped_edge_bounds_both_orders(swap, ratio, passes):
    # each edge's figure at ratio of the other edge's estimate
    est = {"fall": HAND_EST["rise"], "rise": HAND_EST["fall"]} if swap else HAND_EST
    for e, x in (("fall", "rise"), ("rise", "fall")):
        got = {e: est[x] * ratio, x: est[x]}
        assert (f"{e} as {x}" in second.hand_unseen(got, est)) is passes, (e, got)


def test_hand_sees_factor_two_and_swapped_edges():
    assert second.hand_unseen({"fall": 181.5, "rise": 121.3}, HAND_EST) == []
    assert second.hand_unseen({"fall": 121.3, "rise": 181.5}, HAND_EST) == ["rise as fall", "fall as rise"]
    # a figure far from its estimate still tells twice and half from itself
    assert second.hand_unseen({"fall": 90.0, "rise": 121.3}, HAND_EST) == ["fall twice"]
    assert second.hand_unseen({"fall": 181.5, "rise": 210.0}, HAND_EST) == ["rise half"]


# the bands of 15% part where the larger estimate is 1.15 / 0.85 of the smaller, 35.3% over it
@pytest.mark.parametrize("ratio, apart", [(1.3530, True), (1.3528, False), (1.235, False), (1.0, False),
                                          (1.48, True)])
@pytest.mark.parametrize("smaller", ["fall", "rise"])
def test_hand_estimates_apart_both_orders(smaller, ratio, apart):
    est = {e: 120.0 if e == smaller else 120.0 * ratio for e in ("fall", "rise")}
    assert second.hand_apart(est) is apart


def test_hand_close_estimates_hide_a_swap():
    # 23.5% apart, as the extracted cell at typ: a swapped rise passes as a fall
    est = {"fall": 166.2, "rise": 134.5}
    assert not second.hand_apart(est)
    assert second.hand_unseen({"fall": 181.5, "rise": 152.9}, est) == ["rise as fall"]


@pytest.mark.parametrize("s, shift", [(0.0334, 0.01002), (0.0333, 0.010), (-0.0334, 0.01002), (-0.0333, 0.010),
                                      (0.1685, 0.05055), (0.0, 0.010)])
def test_setup_shift_either_side_of_ten_ps(s, shift):
    assert second.setup_shift(s) == pytest.approx(shift, abs=1e-12)


@pytest.mark.parametrize("level, bit", [(0.9001, 1), (1.2, 1), (0.2999, 0), (0.0, 0)])
def test_stored_levels(level, bit):
    assert second.stored(level, 1.2, "q0") == bit


@pytest.mark.parametrize("level", [0.8999, 0.3001, 0.6])
def test_stored_between_the_rails_fails(level):
    with pytest.raises(SecondError, match=r"q0: ends at .* V, between the rails"):
        second.stored(level, 1.2, "q0")


# HAND ESTIMATE ARITHMETIC
def test_step_delay_textbook_example():
    # "Chapter 5: Static CMOS Logic Gates", section 20, example 3: two series NMOS of 6 kohm each at 1 um
    # widened to 2 um give 6 kohm and 82.8 ps into 20 fF; left at 1 um, 12 kohm and 165.6 ps
    assert second.step_delay(2 * 6000 / 2.0, 20.0) == pytest.approx(82.8)
    assert second.step_delay(2 * 6000 / 1.0, 20.0) == pytest.approx(165.6)


@pytest.mark.parametrize("step, want", [(40.26, 40.26 + 40.25), (82.7, 82.7 + 40.25),
                                        (40.24, (161 * 40.24) ** 0.5), (10.0, (161 * 10.0) ** 0.5)])
def test_ramp_delay_both_sides_of_a_quarter_ramp(step, want):
    assert second.ramp_delay(step, 161.0) == pytest.approx(want)


def test_ramp_delay_meets_at_a_quarter_ramp():
    assert second.ramp_delay(161 / 4, 161.0) == pytest.approx(161 / 2)
    assert second.ramp_delay(161 / 4 - 1e-9, 161.0) == pytest.approx(161 / 2)


# EXTRACTED NETLIST
# the schematic stands in for the extracted netlist: same ports, devices and widths, but no capacitors
INV = (".subckt inv A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
       "X1 VSS A Y VSS sg13_lv_nmos w=0.24u\n+ l=0.13u\nC0 Y VSS 1.5f\nC1 Y A 2e-16\n.ends inv\n")


def test_netlist_stack_of_the_schematic(tmp_path):
    path = schematic(tmp_path, "cem_a22oi_rd_1")
    devices, caps = second.read_netlist(path, "cem_a22oi_rd_1")
    assert len(devices) == 8
    fall = [(("A1",), 0.59), (("A2",), 0.59)]
    assert second.stack(devices, path, "Y", ("A1", "A2"), second.NMOS, "VSS") == fall
    # nearest the output first, whatever the order asked
    assert second.stack(devices, path, "Y", ("A2", "A1"), second.NMOS, "VSS") == fall
    assert caps == [] and second.net_capacitance(caps, "Y") == 0.0


@pytest.mark.parametrize("stages", [("A1", ("B1", "B2")), (("B1", "B2"), "A1"), ("A1", ("B2", "B1"))])
def test_netlist_parallel_gates_add(tmp_path, stages):
    path = schematic(tmp_path, "cem_a22oi_rd_1")
    devices, _ = second.read_netlist(path, "cem_a22oi_rd_1")
    got = second.stack(devices, path, "Y", stages, second.PMOS, "VDD")
    assert [g[0] if len(g) == 1 else set(g) for g, _ in got] == ["A1", {"B1", "B2"}]
    assert [w for _, w in got] == [1.12, pytest.approx(2.24)]


@pytest.mark.parametrize("new, message", [
    ("", "no sg13_lv_pmos of B2 beside B1 on Y_p0"),
    # B2 from Y to VDD: A1's stage and B2's both start on Y
    ("XMP3 Y B2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n", "no single stage of A1 or B1 || B2 on Y")])
def test_netlist_parallel_gate_missing(tmp_path, new, message):
    path = tmp_path / "cem_a22oi_rd_1.spice"
    text = schematic_text("cem_a22oi_rd_1")
    old = "XMP3 Y_p0 B2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n"
    assert old in text
    path.write_text(text.replace(old, new))
    devices, _ = second.read_netlist(path, "cem_a22oi_rd_1")
    name = f"{path}: the sg13_lv_pmos path of A1, B1 || B2 from Y to VDD: "
    with pytest.raises(SecondError, match=re.escape(name + message)):
        second.stack(devices, path, "Y", ("A1", ("B1", "B2")), second.PMOS, "VDD")


def test_netlist_parallel_gates_part(tmp_path):
    # B2 beside B1 on Y_p0, but to VSS: the two do not meet again
    path = tmp_path / "cem_a22oi_rd_1.spice"
    path.write_text(schematic_text("cem_a22oi_rd_1").replace("XMP3 Y_p0 B2 VDD VDD", "XMP3 Y_p0 B2 VSS VDD"))
    devices, _ = second.read_netlist(path, "cem_a22oi_rd_1")
    with pytest.raises(SecondError, match=re.escape(": B1 || B2 on Y_p0 goes on to VDD and VSS, not to one node")):
        second.stack(devices, path, "Y", ("A1", ("B1", "B2")), second.PMOS, "VDD")


def test_netlist_inverter_of_the_latch(tmp_path):
    path = schematic(tmp_path, "cem_lat2_1")
    devices, _ = second.read_netlist(path, "cem_lat2_1")
    assert second.stack(devices, path, "Q0", ("X0",), second.NMOS, "VSS") == [(("X0",), 0.55)]
    assert second.stack(devices, path, "Q0", ("X0",), second.PMOS, "VDD") == [(("X0",), 0.55)]


def test_netlist_fingers_add(tmp_path):
    path = tmp_path / "inv.spice"
    path.write_text(INV)
    devices, caps = second.read_netlist(path, "inv")
    assert second.stack(devices, path, "Y", ("A",), second.NMOS, "VSS") == [(("A",), pytest.approx(0.74))]
    assert second.net_capacitance(caps, "Y") == pytest.approx(1.7)


def test_netlist_missing():
    path = case("second/no_such.spice")
    with pytest.raises(NgspiceError, match=re.escape(f"{path}: no such extracted netlist")):
        second.read_netlist(path, "cem_a22oi_rd_1")


@pytest.mark.parametrize("name, old, new, message", [
    ("cem_a22oi_rd_1", "XMN0 Y A1 Y_n0 VSS sg13_lv_nmos w=0.59u", "XMN0 Y A1 Y_n0 VSS sg13_lv_nmos w=0.59q",
     r": line 3: '0.59q' is not a number"),
    ("cem_a22oi_rd_1", "XMN2 Y B1 Y_n1 VSS sg13_lv_nmos", "XMN2 Y B1 Y_n1 sg13_lv_nmos",
     r": line 5: expected drain, gate, source, bulk"),
    ("cem_a22oi_rd_1", ".subckt cem_a22oi_rd_1", ".subckt cem_a22oi_rd_2", r": no \.subckt cem_a22oi_rd_1"),
    # line 5: the continuation line counts
    ("inv", "C0 Y VSS 1.5f", "C0 Y VSS", r": line 5: expected a capacitor's two nodes and value")])
def test_netlist_garbled(tmp_path, name, old, new, message):
    path = tmp_path / f"{name}.spice"
    text = INV if name == "inv" else schematic_text(name)
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SecondError, match=re.escape(str(path)) + message):
        second.read_netlist(path, name)


def test_netlist_stack_broken(tmp_path):
    path = tmp_path / "cem_a22oi_rd_1.spice"
    text = schematic_text("cem_a22oi_rd_1")
    assert "XMN1 Y_n0 A2 VSS VSS" in text
    path.write_text(text.replace("XMN1 Y_n0 A2 VSS VSS", "XMN1 Y_n0 A2 Y_n1 VSS"))
    devices, _ = second.read_netlist(path, "cem_a22oi_rd_1")
    with pytest.raises(SecondError, match=re.escape(f"{path}: the sg13_lv_nmos path of A1, A2 from Y to VSS ends "
                                                    f"on Y_n1")):
        second.stack(devices, path, "Y", ("A1", "A2"), second.NMOS, "VSS")
    with pytest.raises(SecondError, match=re.escape(f"{path}: the sg13_lv_nmos path of B2, A2 from Y to VSS: no "
                                                    f"single stage of B2 or A2 on Y")):
        second.stack(devices, path, "Y", ("B2", "A2"), second.NMOS, "VSS")
    # A1 and B1 are both on Y, so as two stages neither comes first
    with pytest.raises(SecondError, match=re.escape(": no single stage of A1 or B1 on Y")):
        second.stack(devices, path, "Y", ("A1", "B1"), second.NMOS, "VSS")


def test_op_log_current_the_wrong_way(tmp_path):
    log = tmp_path / "op.log"
    log.write_text("idsat_n = -4.01e-04\nidsat_p = 2.11e-04\n")
    with pytest.raises(SecondError, match=re.escape(f"{log}: idsat_n is -0.000401 A")):
        second.r_units(log, 1.2)
    log.write_text("idsat_n = 4.0e-04\nidsat_p = 2.0e-04\n")
    assert second.r_units(log, 1.2) == {second.NMOS: pytest.approx(2250), second.PMOS: pytest.approx(4500)}


# BENCH EVENTS AND LOGS
def twin_body() -> tuple[program.Cell, str]:
    c = cell("cem_wdrv_2")
    lines, _ = bench.body([c], {c.name: ["X", "A", "VDD", "VSS"]})
    return c, "\n".join(lines) + "\n"


def test_bench_edges_of_the_twin():
    c, text = twin_body()
    edges = second.bench_edges(c, text)
    assert [(e.name, e.event.edge, e.event.out_edge) for e in edges] == [("dwdrv_2_a_0", "rise", "rise"),
                                                                         ("dwdrv_2_a_1", "fall", "fall")]
    assert ".meas tran wdrv_2_load_ff param='46.8'" in text
    assert second.load_name(c) == "wdrv_2_load_ff"


def test_bench_edges_refuse_a_swapped_measure():
    c, text = twin_body()
    bad = text.replace("td=1.2n rise=1\n", "td=1.2n fall=1\n", 1)
    assert bad != text
    with pytest.raises(SecondError, match=r"times dwdrv_2_a_0 from wdrv_2_a_a rise to wdrv_2_a_x fall, but its "
                                          r"event is A rise to X rise"):
        second.bench_edges(c, bad)


def test_bench_edges_none(tmp_path):
    c, text = twin_body()
    with pytest.raises(SecondError, match=r"the bench deck times no event of cem_wdrv_2"):
        second.bench_edges(c, text.replace(".meas tran dwdrv", ".meas tran xwdrv"))


def test_twin_log_good():
    c, text = twin_body()
    got, load = second.read_twin(case("second/twin_good.out"), second.bench_edges(c, text), second.load_name(c))
    assert got == {"rise": pytest.approx(150.3203), "fall": pytest.approx(146.14)}
    assert load == 46.8


@pytest.mark.parametrize("log, message", [
    ("twin_failed.out", "the measure dwdrv_2_a_1 did not cross"),
    ("twin_garbled.out", "garbled ngspice log: no line 'dwdrv_2_a_1 = number'"),
    ("no_such.out", "no such ngspice log")])
def test_twin_log_fails(log, message):
    c, text = twin_body()
    path = case(f"second/{log}")
    with pytest.raises(NgspiceError, match=re.escape(f"{path}: {message}")):
        second.read_twin(path, second.bench_edges(c, text), second.load_name(c))


def test_hand_picks_a1_events_of_the_a1_program():
    c = cell("cem_a22oi_rd_1")
    lines, _ = bench.body([c], {c.name: ["A1", "A2", "B1", "B2", "Y", "VDD", "VSS"]})
    edges = second.bench_edges(c, "\n".join(lines) + "\n")
    state = {"A2": 1, "B1": 0, "B2": 0}
    assert second.pick(edges, "A1", "A1", "rise", "Y", state).name == "da22oi_rd_1_a1_0"
    assert second.pick(edges, "A1", "A1", "fall", "Y", state).name == "da22oi_rd_1_a1_1"
    # B1 and B2 either way: three events of A1 rise
    with pytest.raises(SecondError, match=re.escape("the bench has 3 events of A1 rise to Y with A2=1 in its A1 "
                                                    "program, expected one")):
        second.pick(edges, "A1", "A1", "rise", "Y", {"A2": 1})
    with pytest.raises(SecondError, match=re.escape("the bench has 0 events of A1 rise to Y with A2=1 B1=0 B2=0 in "
                                                    "its A2 program, expected one")):
        second.pick(edges, "A2", "A1", "rise", "Y", state)


# KIT LIBERTY
def test_interpolate():
    index, row = [0.001, 0.0234, 0.039], [10.0, 20.0, 40.0]
    assert second.interpolate(index, row, 0.0234, "t") == 20.0
    assert second.interpolate(index, row, 0.001, "t") == 10.0
    assert second.interpolate(index, row, 0.039, "t") == 40.0
    assert second.interpolate(index, row, (0.0234 + 0.039) / 2, "t") == pytest.approx(30.0)
    for x in (0.00099, 0.03901):
        with pytest.raises(SecondError, match=r"t: .* lies outside the index, 0.001 to 0.039"):
            second.interpolate(index, row, x, "t")


def arc(related: str, type_: str, rise: float, fall: float) -> liberty.Arc:
    t = {f"cell_{e}": liberty.Table([0.0186, 0.0966], [0.001, 0.0468], [[0, 0], [0, v]]) for e, v in
         (("rise", rise), ("fall", fall))}
    return liberty.Arc("Y", related, type_, "negative_unate", t)


@pytest.mark.parametrize("values", [(0.2, 0.3), (0.3, 0.2)])
def test_edges_at_greatest_arc_both_orders(values):
    a, b = values
    c = liberty.Cell("k", 1, 0, arcs=[arc("A", "combinational", a, 0.1), arc("A", "combinational", b, 0.1),
                                      arc("B", "combinational", 0.5, 0.5), arc("A", "rising_edge", 0.9, 0.9)])
    got = second.edges_at(c, "k.lib", 0.0966, 0.0468, related="A")
    assert got == {"rise": pytest.approx(300.0), "fall": pytest.approx(100.0)}


def test_edges_at_no_arc():
    c = liberty.Cell("k", 1, 0, arcs=[arc("A", "combinational", 0.2, 0.1)])
    with pytest.raises(SecondError, match=r"k.lib: k has no three_state_enable arc from A"):
        second.edges_at(c, "k.lib", 0.0966, 0.0468, types=("three_state_enable",), related="A")


@cache
def kit_cells(corner: str) -> dict[str, liberty.Cell]:
    return liberty.read(KIT / "lib" / f"sg13g2_stdcell_{corner}.lib")


def limits() -> dict[str, float]:
    top = tomllib.loads((ROOT / "signoff" / "cemgen.limits.toml").read_text())
    return {row["name"]: row["max"] for row in top["spec"]}


# the specification's delay rows and how each reads its kit twin at 96.6 ps
TWINS = {
    "wdrv_2": ("sg13g2_buf_2", 0.0468, ("combinational",), None),
    "wlbuf_4": ("sg13g2_buf_4", 0.0936, ("combinational",), None),
    "a22oi_rd_1": ("sg13g2_a22oi_1", 0.0234, ("combinational",), None),
    "lat2_1_d_q": ("sg13g2_dlhq_1", 0.0234, ("combinational",), "D"),
    "lat2_1_we_q": ("sg13g2_dlhq_1", 0.0234, ("rising_edge",), "GATE"),
    "lat2rd_1_re_rbl": ("sg13g2_ebufn_2", 0.0468, ("three_state_enable",), None),
}


@pytest.mark.parametrize("corner, suffix", [("typ_1p20V_25C", "typ"), ("slow_1p08V_125C", "slow")])
@pytest.mark.parametrize("row", list(TWINS))
def test_locked_limits_are_the_kit_figures(row, corner, suffix):
    name, load, types, related = TWINS[row]
    c = kit_cells(corner)[name]
    got = max(second.edges_at(c, corner, 0.0966, load, types, related).values())
    assert abs(got - limits()[f"{row}_{suffix}"]) <= 1.0, f"{row}_{suffix}: kit {got:.2f} ps"


def test_kit_tables_read_as_the_limits_need():
    a22 = kit_cells("typ_1p20V_25C")["sg13g2_a22oi_1"]
    # the when arcs are read: more combinational arcs than inputs
    assert len([a for a in a22.arcs if a.type == "combinational"]) > 4
    ebuf = [a for a in kit_cells("typ_1p20V_25C")["sg13g2_ebufn_2"].arcs if a.type == "three_state_enable"]
    # its load index starts at its own pin capacitance, so 0.0468 is interpolated, never a grid point
    assert all(0.0468 not in a.tables[t].index_2 and a.tables[t].index_2[0] > 0.001 for a in ebuf
               for t in ("cell_rise", "cell_fall"))
    buf = kit_cells("typ_1p20V_25C")["sg13g2_buf_2"].arcs[0].tables["cell_rise"]
    assert (buf.index_1[1], buf.index_2[1]) == (0.0966, 0.0468)


def test_kit_missing_liberty(tmp_path, capsys):
    assert second.main(["kit", "--kit-lib", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 1
    err = capsys.readouterr().err
    path = tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert err.startswith(f"cemgen.char.second kit: {path}: file: expected a readable Liberty file"), err


@pytest.mark.parametrize("text, message", [
    ("library (k) {\n  cell (sg13g2_buf_2) {\n    area : 9.07;\n", "line 2: unbalanced brace"),
    ("library (k) {\n  cell (sg13g2_buf_4) {\n  }\n}\n", "no cell sg13g2_buf_2")])
def test_kit_garbled_liberty(tmp_path, capsys, text, message):
    path = tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib"
    path.write_text(text)
    assert second.main(["kit", "--kit-lib", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 1
    err = capsys.readouterr().err
    assert err.startswith(f"cemgen.char.second kit: {path}: ") and message in err, err


def test_twin_ports(tmp_path):
    c = cell("cem_wdrv_2")
    path = tmp_path / "kit.spice"
    with pytest.raises(SecondError, match=re.escape(f"{path}: no such kit netlist")):
        second.twin_ports(path, "sg13g2_buf_2", c)
    path.write_text(".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    assert second.twin_ports(path, "sg13g2_buf_2", c) == ["X", "A", "VDD", "VSS"]
    path.write_text(".subckt sg13g2_buf_2 Z A VDD VSS\n.ends\n")
    with pytest.raises(SecondError, match=re.escape(f"{path}: .subckt sg13g2_buf_2 has ports Z A VDD VSS")):
        second.twin_ports(path, "sg13g2_buf_2", c)
    path.write_text(".subckt sg13g2_buf_4 X A VDD VSS\n.ends\n")
    with pytest.raises(run.CharError, match=re.escape(f"{path}: no .subckt sg13g2_buf_2")):
        second.twin_ports(path, "sg13g2_buf_2", c)


def test_twin_ports_of_the_kit():
    # the kit puts the output first
    assert second.twin_ports(KIT / "spice" / "sg13g2_stdcell.spice", "sg13g2_buf_2",
                             cell("cem_wdrv_2")) == ["X", "A", "VDD", "VSS"]


# SETUP ENTRY
def test_setup_entry_of_the_case():
    assert second.setup_entry(SETUP_LIB, "cem_lat2_1", "D0", "WE", (1, 0)) == (0.168499, 0.51636, 0.0186)
    assert second.setup_entry(SETUP_LIB, "cem_lat2_1", "D0", "WE", (0, 1)) == (0.178411, 0.0186, 0.51636)


def test_setup_entry_through_our_writer(tmp_path):
    out = tmp_path / "small.lib"
    assert liberty.main([str(case("char_small.json")), "-o", str(out)]) == 0
    assert second.setup_entry(out, "cem_lat2rd_1", "D0", "WE", (1, 0)) == (0.157428, 0.51636, 0.0186)
    with pytest.raises(SecondError, match=re.escape(f"{out}: no cell cem_lat2_1")):
        second.setup_entry(out, "cem_lat2_1", "D0", "WE", (1, 0))


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : setup_falling;", "timing_type : hold_falling;", "has 0 setup_falling entries of D0 against WE"),
    ("rise_constraint (CONSTRAINT_4x4)", "fall_constraint (CONSTRAINT_4x4)", "setup_falling has no rise_constraint"),
    ('"0.168499, 0.270832', '"0.168499, 0.27q', "line 21: expected a number"),
    ("    }\n    pin (WE)", "    pin (WE)", "unbalanced brace")])
def test_setup_garbled_liberty(tmp_path, capsys, old, new, message):
    path = tmp_path / "cemgen_typ_1p20V_25C.lib"
    text = SETUP_LIB.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert second.main(["setup", "--lib", str(path), "--runs", str(tmp_path / "runs")]) == 1
    err = capsys.readouterr().err
    assert err.startswith(f"cemgen.char.second setup: {path}: ") and message in err, err


def test_setup_missing_liberty(tmp_path, capsys):
    path = tmp_path / "cemgen_typ_1p20V_25C.lib"
    assert second.main(["setup", "--lib", str(path), "--runs", str(tmp_path / "runs")]) == 1
    err = capsys.readouterr().err
    assert err.startswith(f"cemgen.char.second setup: {path}: file: expected a readable Liberty file"), err


def test_setup_deck_places_the_edges_by_their_50_percent_points(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    ports = ["D0", "D1", "WE", "Q0", "Q1", "VDD", "VSS"]
    corner = ngspice.Corner("t", "mos_tt", 1.2, 25)
    text, start = second.setup_deck("cem_lat2_1", ports, Path("/x/cem_lat2_1.spice"), corner, "D0", "WE",
                                    ["Q0", "Q1"], 0.1685, 0.51636, 0.0186)
    we = re.search(r"(?m)^vwe we 0 pwl\(0 'vdd' (\S+)n 'vdd' (\S+)n 0\)$", text)
    d0 = re.search(r"(?m)^vd0 d0 0 pwl\(0 0 (\S+)n 0 (\S+)n 'vdd'\)$", text)
    we50 = (float(we.group(1)) + float(we.group(2))) / 2
    d050 = (float(d0.group(1)) + float(d0.group(2))) / 2
    assert we50 - d050 == pytest.approx(0.1685, abs=1e-6)
    assert float(d0.group(2)) - float(d0.group(1)) == pytest.approx(0.51636 / 0.6, abs=1e-6)
    assert float(we.group(2)) - float(we.group(1)) == pytest.approx(0.0186 / 0.6, abs=1e-6)
    assert start == pytest.approx(float(d0.group(1)))
    assert "vd1 d1 0 0" in text and "xdut d0 d1 we q0 q1 vdd 0 cem_lat2_1" in text


# LOAD ENTRIES
LOAD_LIB = case("second/load_typ.lib")
LAT2_SETUP_RISE = second.Entry("cem_lat2_1", "D0", "setup_falling", "rise", (0, 0))
LAT2RD_HOLD_FALL = second.Entry("cem_lat2rd_1", "D0", "hold_falling", "fall", (0, 3))
LAT2_PORTS = ["D0", "D1", "WE", "Q0", "Q1", "VDD", "VSS"]
LAT2RD_PORTS = ["D0", "D1", "WE", "RE", "RBL0", "RBL1", "VDD", "VSS"]


def load_lib(tmp_path, edits: dict[str, str] | None = None, name: str = "cemgen_typ_1p20V_25C.lib") -> Path:
    """The load case with each old text replaced once; every old text must occur."""
    text = LOAD_LIB.read_text()
    for old, new in (edits or {}).items():
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / name
    path.write_text(text)
    return path


def test_load_entries():
    assert second.LOAD_ENTRIES == (LAT2_SETUP_RISE, second.Entry("cem_lat2_1", "D0", "setup_falling", "fall", (0, 0)),
                                   LAT2RD_HOLD_FALL)
    assert second.LOAD_OTHERS == (0, 1, "rise", "fall")


@pytest.mark.parametrize("e, related, want", [
    (LAT2_SETUP_RISE, "WE", (0.0612, 0.0186, 0.0186)),
    (second.Entry("cem_lat2_1", "D0", "setup_falling", "fall", (0, 0)), "WE", (0.0521, 0.0186, 0.0186)),
    (second.Entry("cem_lat2_1", "D0", "hold_falling", "rise", (0, 0)), "WE", (0.0433, 0.0186, 0.0186)),
    # data slew from index_1, enable slew from index_2, in both orders
    (second.Entry("cem_lat2_1", "D0", "setup_falling", "rise", (2, 1)), "WE", (0.2723, 1.263, 0.51636)),
    (second.Entry("cem_lat2_1", "D0", "setup_falling", "rise", (1, 2)), "WE", (0.1834, 0.51636, 1.263)),
    (second.Entry("cem_lat2_1", "D1", "setup_falling", "rise", (0, 0)), "WE", (0.0955, 0.0186, 0.0186)),
    (LAT2RD_HOLD_FALL, "WE", (0.0799, 0.0186, 2.5074))])
def test_entry_value_of_the_case(e, related, want):
    assert second.entry_value(second.read_cell(LOAD_LIB, e.cell), LOAD_LIB, e, related) == pytest.approx(want)


@pytest.mark.parametrize("e, related, message", [
    (second.Entry("cem_lat2_1", "D2", "setup_falling", "rise", (0, 0)), "WE",
     "cem_lat2_1 has 0 setup_falling entries of D2 against WE, expected one"),
    (second.Entry("cem_lat2_1", "D0", "setup_falling", "rise", (0, 0)), "RE",
     "cem_lat2_1 has 0 setup_falling entries of D0 against RE, expected one"),
    (second.Entry("cem_lat2_1", "D0", "setup_rising", "rise", (0, 0)), "WE",
     "cem_lat2_1 has 0 setup_rising entries of D0 against WE, expected one"),
    (second.Entry("cem_lat2_1", "D0", "setup_falling", "rise", (4, 0)), "WE",
     "cem_lat2_1 D0 setup_falling rise_constraint has no point (4,0)"),
    (second.Entry("cem_lat2_1", "D0", "setup_falling", "rise", (0, 4)), "WE",
     "cem_lat2_1 D0 setup_falling rise_constraint has no point (0,4)")])
def test_entry_value_missing(e, related, message):
    with pytest.raises(SecondError, match=re.escape(f"{LOAD_LIB}: {message}")):
        second.entry_value(second.read_cell(LOAD_LIB, e.cell), LOAD_LIB, e, related)


HOLD0 = '        related_pin : "WE";\n        timing_type : hold_falling;\n        rise_constraint'
HOLD0_FALL = ('        fall_constraint (CONSTRAINT_4x4) {\n          index_1 ("0.0186, 0.51636, 1.263, 2.5074");\n'
              '          index_2 ("0.0186, 0.51636, 1.263, 2.5074");\n          values ( \\\n'
              '            "0.0344, 0.0455, 0.0566, 0.0677", \\\n            "0.1344, 0.1455, 0.1566, 0.1677", \\\n'
              '            "0.2344, 0.2455, 0.2566, 0.2677", \\\n            "0.3344, 0.3455, 0.3566, 0.3677" \\\n'
              '          );\n        }\n')


@pytest.mark.parametrize("edits, e, message", [
    # D0's hold entry taken for a second setup entry: no hold entry, two setup entries
    ({HOLD0: HOLD0.replace("hold_falling", "setup_falling")},
     second.Entry("cem_lat2_1", "D0", "hold_falling", "rise", (0, 0)), "has 0 hold_falling entries of D0"),
    ({HOLD0: HOLD0.replace("hold_falling", "setup_falling")}, LAT2_SETUP_RISE, "has 2 setup_falling entries of D0"),
    ({HOLD0_FALL: ""}, second.Entry("cem_lat2_1", "D0", "hold_falling", "fall", (0, 0)),
     "cem_lat2_1 D0 hold_falling has no fall_constraint")])
def test_entry_value_edited(tmp_path, edits, e, message):
    path = load_lib(tmp_path, edits)
    with pytest.raises(SecondError, match=re.escape(f"{path}: ") + ".*" + re.escape(message)):
        second.entry_value(second.read_cell(path, e.cell), path, e, "WE")


def test_entry_value_missing_cell():
    with pytest.raises(SecondError, match=re.escape(f"{LOAD_LIB}: no cell cem_lat2_9")):
        second.read_cell(LOAD_LIB, "cem_lat2_9")


def pin_cell(**attrs) -> liberty.Cell:
    return liberty.Cell("cem_lat2_1", 29.0, 0.0, pins={"Q0": liberty.Pin("Q0", "output", attrs)})


def test_max_load_of_the_case():
    assert second.max_load(second.read_cell(LOAD_LIB, "cem_lat2_1"), LOAD_LIB, "Q1") == 0.039
    assert second.max_load(second.read_cell(LOAD_LIB, "cem_lat2rd_1"), LOAD_LIB, "RBL1") == 0.0648
    assert second.max_load(pin_cell(max_capacitance="1e-06"), "x.lib", "Q0") == 1e-6


@pytest.mark.parametrize("c, pin, message", [
    (pin_cell(max_capacitance="0.0234"), "Q1", "cem_lat2_1 has no pin Q1"),
    (pin_cell(capacitance="0.002"), "Q0", "cem_lat2_1 pin Q0 has no max_capacitance"),
    (pin_cell(max_capacitance="0.02x"), "Q0", "cem_lat2_1 pin Q0 max_capacitance '0.02x' is not a number"),
    (pin_cell(max_capacitance=""), "Q0", "cem_lat2_1 pin Q0 max_capacitance '' is not a number"),
    (pin_cell(max_capacitance="0"), "Q0", "cem_lat2_1 pin Q0 max_capacitance 0 is not above 0"),
    (pin_cell(max_capacitance="-0.0234"), "Q0", "cem_lat2_1 pin Q0 max_capacitance -0.0234 is not above 0")])
def test_max_load_fails(c, pin, message):
    with pytest.raises(SecondError, match=re.escape(f"x.lib: {message}")):
        second.max_load(c, "x.lib", pin)


def load_cases_of(e: second.Entry):
    return second.load_cases(spec.load(ROOT / "cells" / f"{e.cell}.toml"), second.read_cell(LOAD_LIB, e.cell), LOAD_LIB)


def test_load_cases_of_the_case():
    assert load_cases_of(LAT2_SETUP_RISE) == [
        ("spec load", {"Q0": pytest.approx(0.0234), "Q1": pytest.approx(0.0234)}),
        ("max_capacitance", {"Q0": 0.0234, "Q1": 0.039})]
    assert load_cases_of(LAT2RD_HOLD_FALL) == [
        ("spec load", {"RBL0": pytest.approx(0.0234), "RBL1": pytest.approx(0.0234)}),
        ("max_capacitance", {"RBL0": 0.039, "RBL1": 0.0648})]


def lat2_deck(monkeypatch, x: float, old: int = 0, data_slew: float = 0.51636, en_slew: float = 0.0186,
              loads=None, fixed=None, ports=LAT2_PORTS, cell="cem_lat2_1"):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    loads = {"Q0": 0.0234, "Q1": 0.039} if loads is None else loads
    fixed = {"D1": 0} if fixed is None else fixed
    return second.entry_deck(cell, ports, Path(f"/x/{cell}.spice"), ngspice.TYP, "D0", "WE", old, x, data_slew,
                             en_slew, loads, fixed)


def pwl(text: str, pin: str) -> tuple[str, float, float, str]:
    """A ramp source: from level, start, end, to level."""
    m = re.search(rf"(?m)^v{pin} {pin} 0 pwl\(0 (\S+) (\S+)n (\S+) (\S+)n (\S+)\)$", text)
    assert m and m.group(1) == m.group(3), text
    return m.group(1), float(m.group(2)), float(m.group(4)), m.group(5)


@pytest.mark.parametrize("data_slew, en_slew", [(0.51636, 0.0186), (0.0186, 0.51636), (0.0186, 2.5074)])
@pytest.mark.parametrize("x", [0.1685, -0.1685, 0.0])
@pytest.mark.parametrize("old", [0, 1])
def test_entry_deck_places_the_edges_by_their_50_percent_points(monkeypatch, x, old, data_slew, en_slew):
    text, start, stop = lat2_deck(monkeypatch, x, old, data_slew, en_slew)
    a, d0, d1, b = pwl(text, "d0")
    assert (a, b) == (("0", "'vdd'") if old == 0 else ("'vdd'", "0"))
    assert pwl(text, "we")[::3] == ("'vdd'", "0")
    _, e0, e1, _ = pwl(text, "we")
    # x > 0: the data's 50% point before the enable's; x < 0: after it
    assert (e0 + e1) / 2 - (d0 + d1) / 2 == pytest.approx(x, abs=1e-6)
    assert d1 - d0 == pytest.approx(data_slew / 0.6, abs=1e-6) and e1 - e0 == pytest.approx(en_slew / 0.6, abs=1e-6)
    assert start == pytest.approx(d0) and min(d0, e0) >= 0.2 - 1e-9
    assert stop == pytest.approx(max(d1, e1) + second.SETTLE_NS + second.LOAD_SETTLE_NS_PER_PF * 0.039, abs=1e-5)
    assert re.search(rf"(?m)^\.tran 1p {stop:.6g}n 0 2p$", text)
    word = "before" if x >= 0 else "after"
    assert text.startswith(f"cem_lat2_1: D0 {'rises' if old == 0 else 'falls'} {abs(x) * 1e3:.1f} ps {word} WE falls")


@pytest.mark.parametrize("how, line", [(0, "vd1 d1 0 0"), (1, "vd1 d1 0 'vdd'")])
def test_entry_deck_still_pins(monkeypatch, how, line):
    text, _, _ = lat2_deck(monkeypatch, 0.1, fixed={"D1": how})
    assert re.search(rf"(?m)^{re.escape(line)}$", text), text
    assert "xdut d0 d1 we q0 q1 vdd 0 cem_lat2_1" in text


@pytest.mark.parametrize("old", [0, 1])
@pytest.mark.parametrize("how, levels", [("rise", ("0", "'vdd'")), ("fall", ("'vdd'", "0"))])
def test_entry_deck_moving_pin_ramps_with_the_data(monkeypatch, old, how, levels):
    text, _, _ = lat2_deck(monkeypatch, 0.1685, old, fixed={"D1": how})
    _, d0, d1, _ = pwl(text, "d0")
    a, t0, t1, b = pwl(text, "d1")
    assert (a, b) == levels and (t0, t1) == (d0, d1)


@pytest.mark.parametrize("loads", [{"Q0": 0.0234, "Q1": 0.039}, {"Q0": 0.039, "Q1": 0.0234}])
def test_entry_deck_loads_and_the_largest_settles(monkeypatch, loads):
    text, _, stop = lat2_deck(monkeypatch, 0.1, loads=loads)
    for o, c in loads.items():
        assert re.search(rf"(?m)^c{o.lower()} {o.lower()} 0 {c * 1e3:g}f$", text), text
    _, _, d1, _ = pwl(text, "d0")
    assert stop - max(d1, pwl(text, "we")[2]) == pytest.approx(second.SETTLE_NS + 46.0 * 0.039, abs=1e-5)
    assert "Q0 " + f"{loads['Q0'] * 1e3:g} fF, Q1 {loads['Q1'] * 1e3:g} fF, D1 at 0" in text.splitlines()[0]


def test_entry_deck_of_the_read_cell(monkeypatch):
    text, _, _ = lat2_deck(monkeypatch, -0.0799, old=1, loads={"RBL0": 0.039, "RBL1": 0.0648},
                           fixed={"D1": "rise", "RE": 1}, ports=LAT2RD_PORTS, cell="cem_lat2rd_1")
    assert "vre re 0 'vdd'" in text and "xdut d0 d1 we re rbl0 rbl1 vdd 0 cem_lat2rd_1" in text
    assert "crbl1 rbl1 0 64.8f" in text and "vq0" not in text


@pytest.mark.parametrize("fixed, ports, cell, missing", [
    ({}, LAT2_PORTS, "cem_lat2_1", "D1"),
    ({"D1": 0}, LAT2RD_PORTS, "cem_lat2rd_1", "RE"),
    ({"RE": 1}, LAT2RD_PORTS, "cem_lat2rd_1", "D1")])
def test_entry_deck_input_without_a_level(monkeypatch, fixed, ports, cell, missing):
    loads = {o: 0.0234 for o in ports if o.startswith(("Q", "RBL"))}
    with pytest.raises(SecondError, match=re.escape(f"{cell}: no level for {missing}")):
        lat2_deck(monkeypatch, 0.1, loads=loads, fixed=fixed, ports=ports, cell=cell)


@pytest.mark.parametrize("how", ["up", 2])
def test_entry_deck_garbled_condition(monkeypatch, how):
    with pytest.raises(SecondError, match=re.escape(f"cem_lat2_1: D1 must be 0, 1, rise or fall, got {how!r}")):
        lat2_deck(monkeypatch, 0.1, fixed={"D1": how})


def ideal_latch(monkeypatch) -> list[Path]:
    """ngspice stands aside: the latch takes the new value where the data's 50% point comes before the
    enable's, and keeps the old one otherwise (no setup and no hold)."""
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(ngspice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    decks = []

    def fake(deck_path, log, names):
        text = deck_path.read_text()
        pin, related = re.match(r"\w+: (\w+) (?:rises|falls) .* (\w+) falls \(50% to 50%\)", text).groups()
        vdd = float(re.search(r"(?m)^\.param vdd=(\S+)$", text).group(1))
        a, d0, d1, b = pwl(text, second.node(pin))
        _, e0, e1, _ = pwl(text, second.node(related))
        old, new = int(a != "0"), int(b != "0")
        end = new if (d0 + d1) / 2 < (e0 + e1) / 2 else old
        log.write_text(f"before = {old * vdd:g}\nafter = {end * vdd:g}\n")
        decks.append(deck_path)
        return ngspice.read_log(log, names)
    monkeypatch.setattr(ngspice, "run", fake)
    return decks


def load_command(tmp_path, libs=None, rows=()) -> int:
    """load on the case Liberty, edited per corner (a corner left out has no file), and the schematic
    netlists."""
    libs = {c.name: {} for c in ngspice.CORNERS} if libs is None else libs
    folder = tmp_path / "libs"
    folder.mkdir(exist_ok=True)
    for c, edits in libs.items():
        load_lib(folder, edits, f"cemgen_{c}.lib")
    net = tmp_path / "net"
    for name in ("cem_lat2_1", "cem_lat2rd_1"):
        schematic(net, name)
    return second.main(["load", "--lib-dir", str(folder), "--extracted", str(net), "--runs", str(tmp_path / "runs"),
                        "--pending", str(pending(tmp_path, *rows)), "-j", "2"])


@pytest.mark.parametrize("value, tol", [(0.039, 0.002), (0.041, 0.00205), (-0.041, 0.00205), (-0.039, 0.002),
                                        (0.0, 0.002), (0.4, 0.02)])
def test_entry_tolerance_five_percent_or_two_ps(value, tol):
    assert second.entry_tolerance(value) == pytest.approx(tol, abs=1e-12)


def test_load_command_without_ngspice(tmp_path, capsys, monkeypatch):
    decks = ideal_latch(monkeypatch)
    assert load_command(tmp_path) == 0
    out = capsys.readouterr().out
    lines = out.splitlines()
    # 3 entries, 2 corners, 2 loads, 4 conditions of the other bit
    assert len(decks) == len([x for x in lines if x.startswith("load ")]) == 48, out
    assert all(x.endswith(": pass") for x in lines[:-1]) and lines[-1] == "cemgen.char.second load: pass", out
    head = ("load slow_1p08V_125C cem_lat2_1 D0 setup_falling rise_constraint at (0, 0): table 61.2 ps "
            "(D0 18.6 ps, WE 18.6 ps), run at 64.3 ps; ")
    assert f"{head}max_capacitance, Q0 23.4 fF, Q1 39 fF, D1 falling with it: Q0 stores 1, must store 1, in " in out
    assert f"{head}spec load, Q0 23.4 fF, Q1 23.4 fF, D1 at 1: Q0 stores 1, must store 1, in " in out
    head = ("load typ_1p20V_25C cem_lat2rd_1 D0 hold_falling fall_constraint at (0, 3): table 79.9 ps "
            "(D0 18.6 ps, WE 2507.4 ps), run at 83.9 ps; ")
    assert (f"{head}max_capacitance, RBL0 39 fF, RBL1 64.8 fF, D1 rising with it, RE at 1: RBL0 stores 1, "
            f"must store 1") in out
    folder = (tmp_path / "runs" / "load" / "typ_1p20V_25C" /
              "cem_lat2rd_1_D0_hold_falling_fall_max_capacitance_others_rise")
    text = (folder / "entry.sp").read_text()
    assert "crbl1 rbl1 0 64.8f" in text and "vre re 0 'vdd'" in text
    assert re.search(r"(?m)^\.meas tran before find v\(rbl0\) at=\S+n$", text), text


@pytest.mark.parametrize("old, new, corner, entry", [
    ('"0.0612, ', '"-0.0612, ', "typ_1p20V_25C", "cem_lat2_1 D0 setup_falling rise_constraint at (0, 0)"),
    # minus 79.9 ps moves the data before the enable falls
    ('"0.0466, 0.0577, 0.0688, 0.0799"', '"0.0466, 0.0577, 0.0688, -0.0799"', "slow_1p08V_125C",
     "cem_lat2rd_1 D0 hold_falling fall_constraint at (0, 3)")])
def test_load_command_misses_an_entry(tmp_path, capsys, monkeypatch, old, new, corner, entry):
    ideal_latch(monkeypatch)
    libs = {c.name: {old: new} if c.name == corner else {} for c in ngspice.CORNERS}
    assert load_command(tmp_path, libs) == 1
    lines = capsys.readouterr().out.splitlines()
    missed = [x for x in lines[:-1] if x.endswith(": MISS")]
    assert len(missed) == 8 and all(x.startswith(f"load {corner} {entry}: ") for x in missed), lines
    assert lines[-1] == "cemgen.char.second load: MISS"


@pytest.mark.parametrize("present", [(), ("typ_1p20V_25C",)])
def test_load_missing_liberty(tmp_path, capsys, monkeypatch, present):
    ideal_latch(monkeypatch)
    assert load_command(tmp_path, {c: {} for c in present}, rows=[(second.LOAD_ROW, "listed")]) == 1
    got = capsys.readouterr()
    path = tmp_path / "libs" / ("cemgen_slow_1p08V_125C.lib" if present else "cemgen_typ_1p20V_25C.lib")
    assert got.out == "" and got.err.startswith(
        f"cemgen.char.second load: {path}: file: expected a readable Liberty file"), got


@pytest.mark.parametrize("old, new, message", [
    ("    }\n    pin (WE)", "    pin (WE)", "unbalanced brace"),
    ('"0.0612, 0.0723', '"0.0612, 0.07q', "expected a number"),
    ("  cell (cem_lat2rd_1) {", "  cell (cem_lat2rd_9) {", "no cell cem_lat2rd_1"),
    ("      max_capacitance : 0.039;\n    }\n    latch", "    }\n    latch",
     "cem_lat2_1 pin Q1 has no max_capacitance"),
    ("      max_capacitance : 0.039;\n    }\n    pin (RBL1)", "      max_capacitance : 0;\n    }\n    pin (RBL1)",
     "cem_lat2rd_1 pin RBL0 max_capacitance 0 is not above 0")])
def test_load_garbled_liberty(tmp_path, capsys, monkeypatch, old, new, message):
    # both corners garbled, the row listed: an error all the same
    ideal_latch(monkeypatch)
    assert load_command(tmp_path, {c.name: {old: new} for c in ngspice.CORNERS},
                        rows=[(second.LOAD_ROW, "listed")]) == 1
    got = capsys.readouterr()
    path = tmp_path / "libs" / "cemgen_typ_1p20V_25C.lib"
    assert got.out == "" and got.err.startswith(f"cemgen.char.second load: {path}: ") and message in got.err, got


# NGSPICE RUNS
def test_kit_command(tmp_path, capsys):
    assert second.main(["kit", "--runs", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        for what in ("load", "rise", "fall", "bias", "blind"):
            assert re.search(rf"(?m)^kit {corner} {what}: .*: pass$", out), out
        assert "set num_threads=1" in (tmp_path / "kit" / corner / ".spiceinit").read_text()
    assert out.splitlines()[-1] == "cemgen.char.second kit: pass"


HAND_ARCS = {"fall": "A1 rise to Y fall", "rise": "A1 fall to Y rise"}


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory) -> tuple[int, str]:
    """hand on the schematic netlist of cem_a22oi_rd_1, once for the tests that read it."""
    tmp = tmp_path_factory.mktemp("hand")
    net = schematic(tmp / "net", "cem_a22oi_rd_1").parent
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        rc = second.main(["hand", "--extracted", str(net), "--runs", str(tmp)])
    return rc, out.getvalue()


def test_hand_command_figures(hand_run):
    _, out = hand_run
    got = {}
    for e, arc in HAND_ARCS.items():
        line = re.search(rf"(?m)^hand {arc}, A2=1 B1=0 B2=0: bench (\S+) ps .* estimate (\S+) ps, .*: \w+$", out)
        assert line, out
        got[e] = (float(line.group(1)), float(line.group(2)))
    # schematic at typ, nFETs 0.59 um and pFETs 1.12 um, no capacitor in the netlist: Y fall 186.3 ps against
    # 163.0 ps (+14.3%), Y rise 156.8 ps against 132.2 ps (+18.6%); the estimates lie 23.4% apart
    assert got["fall"] == (pytest.approx(186.3, rel=0.05), pytest.approx(163.0, rel=0.05)), out
    assert got["rise"] == (pytest.approx(156.8, rel=0.05), pytest.approx(132.2, rel=0.05)), out
    assert re.search(r"(?m)^hand: Y fall through A1 0\.59 um and A2 0\.59 um in series, 7606 ohm; C_L 23\.4 fF "
                     r"load \+ 0\.00 fF on Y", out), out
    assert re.search(r"(?m)^hand: Y rise through A1 1\.12 um and B1 \|\| B2 2\.24 um in series, 5694 ohm;", out), out
    assert re.search(r"(?m)^hand apart: .* 23\.\d% apart; .*: MISS", out), out


def test_hand_command(hand_run):
    rc, out = hand_run
    for what in (*HAND_ARCS.values(), "apart", "blind"):
        assert re.search(rf"(?m)^hand {what}[:,] .*: pass$", out), out
    assert out.splitlines()[-1] == "cemgen.char.second hand: pass" and rc == 0, out


def without_a2_nfet(tmp_path) -> tuple[Path, Path]:
    net = tmp_path / "net"
    path = schematic(net, "cem_a22oi_rd_1")
    text = path.read_text()
    old = "XMN1 Y_n0 A2 VSS VSS sg13_lv_nmos w=0.59u l=0.13u\n"
    assert old in text
    path.write_text(text.replace(old, ""))
    return net, path


def test_hand_without_a_stack_device(tmp_path, capsys):
    # the A2 nFET gone: the fall path stops on Y_n0, and the command names it before any run
    net, path = without_a2_nfet(tmp_path)
    assert second.main(["hand", "--extracted", str(net), "--runs", str(tmp_path / "runs")]) == 1
    err = capsys.readouterr().err
    assert err == (f"cemgen.char.second hand: {path}: the sg13_lv_nmos path of A1, A2 from Y to VSS: no single stage "
                   f"of A2 on Y_n0\n"), err
    assert not (tmp_path / "runs" / "hand").exists()


# LISTED MISSES
def pending(tmp_path, *rows: tuple[str, str], extra: str = "") -> Path:
    """A pending file in the project's layout with these miss: rows under miss:*."""
    path = tmp_path / "pending"
    path.write_text("# cemgen: what is not met yet\n\ncemgen:spec:a22oi_rd_1_slow             334.5 ps against 334\n"
                    "miss:*                                  own test cases that fail\n"
                    + "".join(f"{k:<40}{why}\n" for k, why in rows) + extra)
    return path


KINDS = ("kit", "hand", "setup", "step")


def stub(monkeypatch, what: str, result) -> list:
    """The kind's check stands aside: it returns result, or raises it."""
    calls = []

    def check(a):
        calls.append(a.what)
        if isinstance(result, Exception):
            raise result
        return result
    monkeypatch.setattr(second, what, check)
    return calls


def test_pending_read_as_conftest_reads_it():
    import conftest
    assert second.pending_misses(second.PENDING) == conftest.misses()
    assert second.shown(second.PENDING) == "signoff/pending"


@pytest.mark.parametrize("what", KINDS)
def test_listed_miss_exits_0(tmp_path, capsys, monkeypatch, what):
    calls = stub(monkeypatch, what, False)
    path = pending(tmp_path, ("miss:char:other", "x"), (f"miss:char:second_{what}", "estimates 23.5% apart"))
    assert second.main([what, "--pending", str(path), "--runs", str(tmp_path)]) == 0
    assert capsys.readouterr().out == f"cemgen.char.second {what}: listed miss ({path}: estimates 23.5% apart)\n"
    assert calls == [what]


@pytest.mark.parametrize("key", ["miss:char:second_setup", "miss:char:second_hand_a22oi", "miss:char:second_han",
                                 "miss:second:second_hand", "miss:char:test_hand_command", "miss:char:second_*"])
def test_not_listed_miss_exits_1(tmp_path, capsys, monkeypatch, key):
    # only the exact key lists a kind
    stub(monkeypatch, "hand", False)
    path = pending(tmp_path, (key, "another row"))
    assert second.main(["hand", "--pending", str(path), "--runs", str(tmp_path)]) == 1
    assert capsys.readouterr().out == "cemgen.char.second hand: MISS\n"


@pytest.mark.parametrize("what", KINDS)
def test_listed_but_passing_exits_1(tmp_path, capsys, monkeypatch, what):
    stub(monkeypatch, what, True)
    path = pending(tmp_path, (f"miss:char:second_{what}", "estimates 23.5% apart"))
    assert second.main([what, "--pending", str(path), "--runs", str(tmp_path)]) == 1
    assert capsys.readouterr().out == (f"cemgen.char.second {what}: pass, but {path} lists miss:char:second_{what}: "
                                       f"the row must go\n")


def test_passing_not_listed_exits_0(tmp_path, capsys, monkeypatch):
    stub(monkeypatch, "setup", True)
    path = pending(tmp_path, ("miss:char:second_hand", "estimates 23.5% apart"))
    assert second.main(["setup", "--pending", str(path), "--runs", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "cemgen.char.second setup: pass\n"


def test_load_miss_key():
    assert second.miss_key("load") == second.LOAD_ROW == "miss:char:constraints_at_output_load"
    assert second.miss_key("setup") == "miss:char:second_setup"


def test_load_listed_miss_exits_0(tmp_path, capsys, monkeypatch):
    calls = stub(monkeypatch, "load", False)
    path = pending(tmp_path, ("miss:char:second_load", "another row"), (second.LOAD_ROW, "Q0 at 23.4 fF"))
    assert second.main(["load", "--pending", str(path), "--runs", str(tmp_path)]) == 0
    assert capsys.readouterr().out == f"cemgen.char.second load: listed miss ({path}: Q0 at 23.4 fF)\n"
    assert calls == ["load"]


def test_load_listed_but_passing_exits_1(tmp_path, capsys, monkeypatch):
    stub(monkeypatch, "load", True)
    path = pending(tmp_path, (second.LOAD_ROW, "Q0 at 23.4 fF"))
    assert second.main(["load", "--pending", str(path), "--runs", str(tmp_path)]) == 1
    assert capsys.readouterr().out == (f"cemgen.char.second load: pass, but {path} lists "
                                       f"miss:char:constraints_at_output_load: the row must go\n")


@pytest.mark.parametrize("key", ["miss:char:second_load", "miss:char:constraints_at_output",
                                 "miss:char:constraints_at_output_load_typ", "miss:second:constraints_at_output_load"])
def test_load_not_listed_exits_1(tmp_path, capsys, monkeypatch, key):
    # only the exact row lists load; the kinds' miss:char:second_KIND does not
    stub(monkeypatch, "load", False)
    path = pending(tmp_path, (key, "another row"))
    assert second.main(["load", "--pending", str(path), "--runs", str(tmp_path)]) == 1
    assert capsys.readouterr().out == "cemgen.char.second load: MISS\n"


def test_load_passing_not_listed_exits_0(tmp_path, capsys, monkeypatch):
    stub(monkeypatch, "load", True)
    path = pending(tmp_path, ("miss:char:second_load", "another row"))
    assert second.main(["load", "--pending", str(path), "--runs", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "cemgen.char.second load: pass\n"


@pytest.mark.parametrize("error", [NgspiceError("entry.log: ngspice: Error: timestep too small"),
                                   SecondError("entry.log: Q0 is not 0 before D0 moves, so the run tells nothing"),
                                   liberty.LibertyError("x.lib", "line 3", "expected a number"),
                                   run.CharError("cem_lat2_1.spice: no .subckt cem_lat2_1"),
                                   spec.SpecError("cells/cem_lat2_1.toml", "liberty.max_capacitance",
                                                  "expected a positive number")])
def test_load_error_while_listed_exits_1(tmp_path, capsys, monkeypatch, error):
    stub(monkeypatch, "load", error)
    path = pending(tmp_path, (second.LOAD_ROW, "Q0 at 23.4 fF"))
    assert second.main(["load", "--pending", str(path), "--runs", str(tmp_path)]) == 1
    got = capsys.readouterr()
    assert got.out == "" and got.err == f"cemgen.char.second load: {error}\n", got


@pytest.mark.parametrize("error", [NgspiceError("delay.log: ngspice: Error: timestep too small"),
                                   SecondError("cem_a22oi_rd_1.spice: no such extracted netlist")])
def test_error_while_listed_exits_1(tmp_path, capsys, monkeypatch, error):
    stub(monkeypatch, "hand", error)
    path = pending(tmp_path, ("miss:char:second_hand", "estimates 23.5% apart"))
    assert second.main(["hand", "--pending", str(path), "--runs", str(tmp_path)]) == 1
    got = capsys.readouterr()
    assert got.out == "" and got.err == f"cemgen.char.second hand: {error}\n", got


def test_broken_netlist_while_listed_exits_1(tmp_path, capsys):
    net, path = without_a2_nfet(tmp_path)
    rows = pending(tmp_path, ("miss:char:second_hand", "estimates 23.5% apart"))
    assert second.main(["hand", "--extracted", str(net), "--runs", str(tmp_path / "runs"), "--pending", str(rows)]) == 1
    got = capsys.readouterr()
    assert got.out == "" and got.err.startswith(f"cemgen.char.second hand: {path}: the sg13_lv_nmos path"), got


@pytest.mark.parametrize("extra, message", [
    ("miss:char:second_hand\n", "line 6: miss:char:second_hand has no reason"),
    ("miss:char:second_hand    \n", "line 6: miss:char:second_hand has no reason"),
    ("miss:char:second_hand                   again\n", "line 6: miss:char:second_hand is listed twice"),
    ("  miss:char:second_hand                 indented\n", "line 6: an indented miss: row"),
    # another kind's row garbles the file as well
    ("miss:char:second_kit\n", "line 6: miss:char:second_kit has no reason")])
def test_garbled_pending_fails(tmp_path, capsys, monkeypatch, extra, message):
    calls = stub(monkeypatch, "hand", False)
    path = pending(tmp_path, ("miss:char:second_hand", "estimates 23.5% apart"), extra=extra)
    assert second.main(["hand", "--pending", str(path), "--runs", str(tmp_path)]) == 1
    got = capsys.readouterr()
    assert got.out == "" and got.err == f"cemgen.char.second hand: {path}: {message}\n", got
    assert calls == []


def test_unreadable_pending_fails(tmp_path, capsys, monkeypatch):
    calls = stub(monkeypatch, "hand", False)
    path = tmp_path / "pending"
    assert second.main(["hand", "--pending", str(path), "--runs", str(tmp_path)]) == 1
    assert capsys.readouterr().err == f"cemgen.char.second hand: {path}: no such pending file\n"
    path.write_bytes(b"miss:char:second_hand  estimates \xff apart\n")
    assert second.main(["hand", "--pending", str(path), "--runs", str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith(f"cemgen.char.second hand: {path}: expected a readable pending file")
    assert calls == []


def setup_case(tmp_path, s: str) -> Path:
    path = tmp_path / "cemgen_typ_1p20V_25C.lib"
    path.write_text(SETUP_LIB.read_text().replace('"0.168499,', f'"{s},'))
    return path


# the schematic stores D0 from s = 198.5 ps: a bisection of this deck at typ on the schematic (a scratch run of
# 2026-12-21, not kept) stored 0 at 198.1 ps and 1 at 198.5 ps; s passes from there to 283.6 ps, where s less
# 30% reaches it
@pytest.mark.parametrize("s, rc, misses", [
    ("0.2015", 0, []),                  # 3 ps past the boundary
    ("0.1955", 1, ["at_s"]),            # 3 ps short of it
    ("0.10075", 1, ["at_s"]),           # half
    ("0.403", 1, ["past_s"]),           # twice: 282.1 ps still stores
    ("0.4", 1, ["past_s"])])            # far too loose: 280 ps still stores
def test_setup_command(tmp_path, capsys, s, rc, misses):
    lib = setup_case(tmp_path, s)
    net = schematic(tmp_path / "net", "cem_lat2_1").parent
    assert second.main(["setup", "--lib", str(lib), "--extracted", str(net), "--runs", str(tmp_path)]) == rc
    out = capsys.readouterr().out
    got = [tag for tag in ("at_s", "past_s") if re.search(rf"(?m)^setup .* in {tmp_path}/setup/{tag}: MISS$", out)]
    assert got == misses, out


def test_load_check_on_the_schematic(tmp_path, monkeypatch):
    # 6 transients at typ: 400 ps of setup stores at both loads with D1 at 0 and falling; 300 ps after the
    # enable does not
    net = schematic(tmp_path / "net", "cem_lat2_1").parent
    monkeypatch.setattr(second, "LOAD_OTHERS", (0, "fall"))
    got = second.load_check(LAT2_SETUP_RISE, ngspice.TYP, load_lib(tmp_path, {'"0.0612, ': '"0.4, '}), net,
                            tmp_path / "runs")
    assert [ok for _, ok in got] == [True] * 4, got
    assert all(": Q0 stores 1, must store 1, in " in line for line, _ in got), got
    folder = (tmp_path / "runs" / "load" / "typ_1p20V_25C" /
              "cem_lat2_1_D0_setup_falling_rise_max_capacitance_others_fall")
    assert "cq1 q1 0 39f" in (folder / "entry.sp").read_text()
    monkeypatch.setattr(second, "LOAD_OTHERS", ("rise",))
    got = second.load_check(LAT2_SETUP_RISE, ngspice.TYP, load_lib(tmp_path, {'"0.0612, ': '"-0.3, '}), net,
                            tmp_path / "runs")
    assert [ok for _, ok in got] == [False] * 2, got
    assert all(": Q0 stores 0, must store 1, in " in line and line.endswith(": MISS") for line, _ in got), got


# STEP RULE
@pytest.mark.parametrize("got, ok", [(20.999, True), (21.001, False), (19.001, True), (18.999, False),
                                     (204.99, True), (205.01, False), (195.01, True), (194.99, False)])
def test_step_share_either_side_of_half(got, ok):
    # 20 ps is under the 2 ps floor (5% is 1 ps); 200 ps is over it (5% is 10 ps)
    ref = 20.0 if got < 100 else 200.0
    assert (second.share(got, ref) <= second.STEP_LIMIT) is ok
    assert second.share(got, ref) == pytest.approx(abs(got - ref) / max(0.05 * ref, 2.0))


def test_step_share_floor_meets_five_percent_at_40_ps():
    assert second.share(41.0, 40.0) == pytest.approx(0.5)
    assert second.share(-41.0, -40.0) == pytest.approx(0.5)
    assert second.share(1.0, 0.0) == pytest.approx(0.5)


@pytest.mark.parametrize("items", [[(0.31, "a"), (0.12, "b")], [(0.12, "b"), (0.31, "a")]])
def test_step_largest_both_orders(items):
    assert second.largest(items) == (0.31, "a")


def test_step_largest_of_nothing():
    with pytest.raises(SecondError, match="no entry to compare"):
        second.largest([])


def a22oi_a1() -> tuple[program.Program, list]:
    c = cell("cem_a22oi_rd_1")
    prog = next(x for x in program.programs(c) if x.name == "A1")
    _, ms = second.deck.session(prog, ["A1", "A2", "B1", "B2", "Y", "VDD", "VSS"], "x.spice", ngspice.TYP, "* kit",
                                c.drive, 2, second.step_points(c))
    return prog, ms


def step_log(ms, scale: float = 1.0) -> str:
    """A session log with every measure: delays and slews from the event and the point."""
    return "".join(f"{m.name} = {(40 + 9 * m.event + 3 * m.point.i + 2 * m.point.j) * scale * 1e-12:.6e}\n"
                   for m in ms)


def test_step_values_of_a_log(tmp_path):
    prog, ms = a22oi_a1()
    log = tmp_path / "session.log"
    log.write_text(step_log(ms))
    got = second.step_values(log, ms)
    timed = [m for m in ms if m.what in ("delay", "slew")]
    assert len(got) == len(timed) == 2 * 8 * len(prog.events)
    assert got[timed[0].name] == pytest.approx(40.0)


@pytest.mark.parametrize("edit, message", [
    (lambda t: None, "no such ngspice log"),
    (lambda t: t.replace("de1_00 = ", "de1_00 : "), "garbled ngspice log: no line 'de1_00 = number'"),
    (lambda t: t.replace("se1_00 = ", "se1_00 = 4.1e-1x"), "the measure se1_00 reads"),
    (lambda t: t + "meas tran de3_66 trig v(a1) failed!\n", "the measure de3_66 did not cross"),
    (lambda t: t + "Error: timestep too small\n", "ngspice: Error: timestep too small")])
def test_step_log_fails(tmp_path, edit, message):
    _, ms = a22oi_a1()
    log = tmp_path / "session.log"
    text = edit(step_log(ms))
    if text is not None:
        log.write_text(text)
    with pytest.raises(NgspiceError, match=re.escape(f"{log}: {message}")):
        second.step_values(log, ms)


def test_step_sees_factor_two_and_exchanged_edges():
    prog, ms = a22oi_a1()
    ref = {m.name: 40 + 9 * m.event + 3 * m.point.i for m in ms if m.what in ("delay", "slew")}
    got = {n: v * 1.01 for n, v in ref.items()}
    assert second.largest(second.shares(ref, got, ms, prog.events))[0] < 0.5
    seen = second.step_unseen(ref, got, ms, prog.events)
    assert set(seen) == {"twice", "half", "exchanged edges"} and all(v > 1 for v in seen.values()), seen
    # equal rise and fall: an exchange changes nothing, and the check says so
    flat = {m.name: 100.0 for m in ms if m.what in ("delay", "slew")}
    assert second.step_unseen(flat, flat, ms, prog.events)["exchanged edges"] == 0.0


def fake_runs(monkeypatch, scale: dict[str, float]):
    """ngspice stands aside: each session's log comes from step_log, scaled by its rule."""
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    monkeypatch.setattr(ngspice, "prepare", lambda folder: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(run, "calibrate", lambda *args: 8.0)
    ms_of = {}

    def session(*args, **kw):
        text, ms = real(*args, **kw)
        ms_of[text] = ms
        return text, ms
    real = second.deck.session
    monkeypatch.setattr(second.deck, "session", session)

    def fake(deck_path, log, names):
        ms = ms_of[deck_path.read_text()]
        log.write_text(step_log(ms, scale[deck_path.parent.name]))
        return ngspice.read_log(log, names)
    monkeypatch.setattr(ngspice, "run", fake)


def step_command(tmp_path):
    net = tmp_path / "net"
    for name in ("cem_a22oi_rd_1", "cem_lat2_1"):
        schematic(net, name)
    return second.main(["step", "-j", "2", "--extracted", str(net), "--runs", str(tmp_path / "runs")])


def test_step_command_without_ngspice(tmp_path, capsys, monkeypatch):
    # 40 ps and up: 1.02 is 0.4 of the tolerance, 1.03 is 0.6
    fake_runs(monkeypatch, {"reference": 1.0, "old": 1.03, "new": 1.02})
    assert step_command(tmp_path) == 0
    out = capsys.readouterr().out
    for head in ("cem_a22oi_rd_1 A1", "cem_lat2_1 WE"):
        for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
            assert re.search(rf"(?m)^step {head} {corner} reference: trap, largest step 0.9731 ps, 8 points", out), out
            assert re.search(rf"(?m)^step {head} {corner} old: gear, .*; largest share 0.6.. .*; not held$", out), out
            assert re.search(rf"(?m)^step {head} {corner} new: trap, .*; largest share 0.4.. .*: pass$", out), out
            assert re.search(rf"(?m)^step {head} {corner} blind: .*: pass$", out), out
    assert out.splitlines()[-1] == "cemgen.char.second step: pass"


def test_step_command_fails_past_half(tmp_path, capsys, monkeypatch):
    fake_runs(monkeypatch, {"reference": 1.0, "old": 1.0, "new": 1.03})
    assert step_command(tmp_path) == 1
    out = capsys.readouterr().out
    assert re.search(r"(?m)^step cem_lat2_1 WE slow_1p08V_125C new: .*; largest share 0.6.. .*: MISS$", out), out
    assert out.splitlines()[-1] == "cemgen.char.second step: MISS"


def test_step_command_garbled_log(tmp_path, capsys, monkeypatch):
    fake_runs(monkeypatch, {"reference": 1.0, "old": 1.0, "new": 1.0})
    real = ngspice.run

    def garbled(deck_path, log, names):
        if deck_path.parent.name != "new":
            return real(deck_path, log, names)
        log.write_text("de0_00 = 4.0e-11\n")
        return ngspice.read_log(log, names)
    monkeypatch.setattr(ngspice, "run", garbled)
    assert step_command(tmp_path) == 1
    err = capsys.readouterr().err
    assert err.startswith("cemgen.char.second step: ") and "/new/session.log: garbled ngspice log" in err, err
