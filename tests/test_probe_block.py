"""Probes of the register-file code: the array, pin access, the LEF obstructions, the minimum area
patches and the write-path bench. Unit level only: no ngspice, no OpenROAD, no kit files."""
from pathlib import Path
from types import SimpleNamespace

import pya
import pytest

from cemgen import array, geometry, lef
from cemgen.channel import Landing, Route, apply_landing
from cemgen.layout import choose_landings
from cemgen.template import SITE_W, Rect
from cemgen.writepath import Net, WritePathError, read_netlist, read_spef, store_lines, trace, widest
from cemgen.array import Instance
from helpers import def2gds as load_def2gds, fake_plan, gds, lnd, merged

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "probe_block"

def2gds = load_def2gds()


# ARRAY
@pytest.mark.parametrize("words, bits", [(4, 2), (16, 6)])
def test_array_every_net_has_one_driver(words, bits):
    # outputs of the cells: X of the buffers and drivers, Q of bank S, Y of the a22oi
    a = array.build(words, bits)
    drivers = [n for i in a.instances for p, n in i.pins.items() if p in ("X", "Q0", "Q1", "Y")]
    assert len(drivers) == len(set(drivers))
    names = [i.name for i in a.instances]
    assert len(names) == len(set(names))


def test_array_bank_s_word_reads_through_its_own_select():
    # word half + j of bank S: its q net meets rl[j] on one a22oi, nothing else
    a = array.build(8, 4)
    for j in range(a.half):
        for b in range(a.bits):
            [aoi] = [i for i in a.instances if i.cell == array.READ_S and f"q{j}[{b}]" in i.pins.values()]
            side = "A" if aoi.pins["A1"] == f"q{j}[{b}]" else "B"
            assert aoi.pins[f"{side}2"] == f"rl[{j}]"
        [lat] = [i for i in a.instances if i.pins.get("Q0") == f"q{j}[0]"]
        assert lat.name == f"lat_w{a.half + j}_b0"


def test_array_rejects_a_float_word_count(tmp_path):
    p = tmp_path / "rf.toml"
    p.write_text("[array]\nwords = 4.0\nbits = 4\n")
    with pytest.raises(array.ArrayError, match="words must be an integer"):
        array.load(p)


# PIN ACCESS


def test_pin_with_metal2_falls_back_to_a_grown_landing(monkeypatch):
    # A has Metal2 of its own in the lower half and one Via1 landing, on a grown trunk:
    # the Metal2 pick needs a landing without growth for its label, and no such one exists
    far = Rect("metal2", 8 * SITE_W, 1000, 8 * SITE_W + 200, 2500, "A")
    monkeypatch.setattr(geometry, "half_rects", lambda plan, name: [far] if name == "lower" else [])
    grown = Landing(3 * SITE_W, 1, ("A", 4, 6, 1), 2, 6)
    plan = fake_plan({"lower": {"A": [grown]}}, "A")
    got = choose_landings(plan)
    assert got is not None, "a choice works (the grown landing) but none is returned"
    assert got.routes["lower"].landings["A"] == (3 * SITE_W, 1)


def test_landing_search_cap_keeps_the_least_growth(monkeypatch):
    # A (upper) lands without growth only on its last option; six lower pins over nine tracks
    # make the search pass LANDING_TRIES inside A's first option
    monkeypatch.setattr(geometry, "half_rects", lambda plan, name: [])
    xs = [k * SITE_W for k in range(1, 10)]
    a_opts = [Landing(x, 1, ("A", 4, 6, 1), 3, 6) for x in xs[:-1]] + [lnd("A", xs[-1], 1, 4, 6)]
    lower = {p: [lnd(p, x, 2) for x in xs] for p in "BCDEFG"}
    plan = fake_plan({"upper": {"A": a_opts}, "lower": lower}, "ABCDEFG")
    got = choose_landings(plan)
    assert got is not None
    assert got.routes["upper"].landings["A"] == (xs[-1], 1)


@pytest.mark.parametrize("b_c1, clash", [(7, True), (8, False)])
def test_grown_trunks_keep_one_column_apart(monkeypatch, b_c1, clash):
    # A grows right to column 6; B grows left to b_c1 on the same track
    monkeypatch.setattr(geometry, "half_rects", lambda plan, name: [])
    a = Landing(2 * SITE_W, 1, ("A", 2, 4, 1), 2, 6)
    b = Landing(7 * SITE_W, 1, ("B", 9, 12, 1), b_c1, 12)
    got = choose_landings(fake_plan({"lower": {"A": [a], "B": [b]}}, "AB"))
    assert (got is None) is clash


def test_apply_landing_refuses_growth_into_another_net():
    r = Route(tracks=[840, 1260])
    r.segs = [("A", 2, 4, 0)]
    r.cells = {(c, 0): "A" for c in range(2, 5)} | {(7, 0): "B"}
    assert not apply_landing(r, "A", Landing(2 * SITE_W, 0, ("A", 2, 4, 0), 2, 6))
    assert r.segs == [("A", 2, 4, 0)]
    assert apply_landing(r, "A", Landing(2 * SITE_W, 0, ("A", 2, 4, 0), 2, 5))


# LEF
def test_lef_lists_every_via1_as_an_obstruction():
    circuit = SimpleNamespace(name="cut", inputs=["A"], outputs=["Y"])
    rects = [Rect("via1", 200, 655, 400, 855, "A"), Rect("via1", 1000, 1160, 1200, 1360, "n1"),
             Rect("via1", 1400, 0, 1600, 200, "VSS"), Rect("metal2", 200, 600, 400, 2000, "A"),
             Rect("metal2", 1000, 1000, 1200, 2000, "n1")]
    text = lef.cell(circuit, SimpleNamespace(width=1920, rects=rects), "probe")
    obs = text.split("  OBS\n", 1)[1].split("  END\n", 1)[0]
    via = obs.split("LAYER Via1 ;", 1)[1]
    for r in rects:
        if r.layer == "via1":
            assert f"RECT {lef.um(r.x1)} {lef.um(r.y1)} {lef.um(r.x2)} {lef.um(r.y2)} ;" in via
    assert "RECT 0.2 0.6 0.4 2 ;" not in obs.split("LAYER Via1 ;")[0]      # pin Metal2 stays a port
    assert "RECT 1 1 1.2 2 ;" in obs


# MINIMUM AREA
def test_patch_keeps_space_to_a_neighbour_209_nm_away():
    # the centred patch of ISLAND spans -205 .. 495; neighbours 209 nm past each end: no room
    island = (0, 0, 210, 290)
    ly, top = gds(((10, 0), island), ((10, 0), (0, 495 + 209, 210, 2000)), ((10, 0), (0, -2000, 210, -205 - 209)))
    try:
        def2gds.patch_min_area(ly, top)
    except def2gds.NoRoom:
        return
    assert merged(ly, top, 10).space_check(def2gds.SPACE).is_empty()


@pytest.mark.parametrize("layer, horizontal", [(50, False), (67, True)])
def test_metal4_and_metal5_grow_along_their_direction(layer, horizontal):
    ly, top = gds(((layer, 0), (0, 0, 210, 290)))
    assert def2gds.patch_min_area(ly, top) == 1
    [poly] = list(merged(ly, top, layer).each())
    assert poly.area() >= def2gds.AREA_MIN
    assert (poly.bbox().height() == 290) if horizontal else (poly.bbox().width() == 210)


def test_second_island_keeps_space_from_the_first_patch():
    ly, top = gds(((10, 0), (0, 0, 210, 290)), ((10, 0), (0, 800, 210, 1090)))
    assert def2gds.patch_min_area(ly, top) == 2
    r = merged(ly, top, 10)
    assert all(p.area() >= def2gds.AREA_MIN for p in r.each())
    assert r.space_check(def2gds.SPACE).is_empty()


def test_island_inside_a_cell_instance_is_patched():
    ly = pya.Layout()
    ly.dbu = 0.001
    top, sub = ly.create_cell("top"), ly.create_cell("sub")
    sub.shapes(ly.layer(10, 0)).insert(pya.Box(0, 0, 210, 290))
    top.insert(pya.CellInstArray(sub.cell_index(), pya.Trans(pya.Point(5000, 5000))))
    assert def2gds.patch_min_area(ly, top) == 1
    assert all(p.area() >= def2gds.AREA_MIN for p in merged(ly, top, 10).each())


# WRITE PATH: SPEF AND NETLIST NAMES
def test_spef_escaped_names_match_the_netlist():
    nets = read_spef(CASES / "escaped_spef.txt")
    insts = read_netlist(CASES / "escaped_netlist.txt")
    [lat] = [i for i in insts if i.cell == "cem_lat2_1"]
    assert lat.name == "array.lat_w2_b0"
    assert lat.pins["WE"] == "array_wl[2]" and lat.pins["D0"] == "array/bl[0]"
    assert {"array_wl[2]", "array/bl[0]"} <= set(nets)


def test_spef_net_given_twice_fails():
    # wl\[0\] and wl[0] are one net once escapes are dropped; the second silently replaced the first
    with pytest.raises(WritePathError, match="wl\\[0\\]"):
        read_spef(CASES / "twice_spef.txt")


# WRITE PATH: TRACE
def block(extra=()):
    """One word line and two bitlines: the smallest netlist that trace accepts."""
    return [
        Instance("sg13g2_lgcp_1", "cg0", {"CLK": "CLK", "GATE": "en0", "GCLK": "we0"}),
        Instance("cem_wlbuf_4", "wlbuf0", {"A": "we0", "X": "wl0"}),
        Instance("sg13g2_dfrbpq_1", "ff0", {"CLK": "CLK", "D": "WD0", "RESET_B": "rb", "Q": "wd0"}),
        Instance("sg13g2_dfrbpq_1", "ff1", {"CLK": "CLK", "D": "WD1", "RESET_B": "rb", "Q": "wd1"}),
        Instance("cem_wdrv_2", "wdrv0", {"A": "wd0", "X": "bl0"}),
        Instance("cem_wdrv_2", "wdrv1", {"A": "wd1", "X": "bl1"}),
        Instance("cem_lat2_1", "lat0", {"D0": "bl0", "D1": "bl1", "WE": "wl0", "Q0": "q0", "Q1": "q1"}),
        *extra]


NETS = {"CLK": Net("CLK", 8e-15, 100), "wl0": Net("wl0", 4e-15, 50), "bl0": Net("bl0", 4.4e-15, 60),
        "bl1": Net("bl1", 3.1e-15, 40), "we0": Net("we0", 0.6e-15, 10), "wd0": Net("wd0", 0.9e-15, 10),
        "wd1": Net("wd1", 0.9e-15, 10), "clkb": Net("clkb", 1e-15, 10)}


def test_trace_same_path_in_any_instance_order():
    a, b = trace(block(), NETS), trace(block()[::-1], NETS)
    assert (a.wl, a.bl, a.cell.name, a.dpin) == (b.wl, b.bl, b.cell.name, b.dpin)
    assert (a.wl, a.cell.name) == ("wl0", "lat0")


def test_trace_clock_into_a_buffer_fails():
    # CLK also reaches a kit buffer's A: a load that the bench does not model, yet only CLK pins are looked at
    buf = Instance("sg13g2_buf_1", "clkbuf", {"A": "CLK", "X": "clkb"})
    with pytest.raises(WritePathError, match="clkbuf"):
        trace(block([buf]), NETS)


def test_trace_hold_bit_is_the_least_bitline():
    # D moves later on a wider bitline, so the least hold margin is on the bitline of least C
    assert trace(block(), NETS).bl == "bl1"


@pytest.mark.parametrize("order", [["b", "a", "c"], ["c", "b", "a"], ["a", "c", "b"]])
def test_widest_tie_takes_the_first_name(order):
    nets = {n: Net(n, 2e-15, None) for n in "abc"}
    assert widest(nets, order) == "a"


def test_store_lines_drive_rbl_from_the_word_read():
    # bank T word 0 on the word line: its own read select is on, word 1's off
    insts = [Instance("cem_lat2rd_1", f"lat_w{w}", {"D0": "bl0", "D1": "bl1", "WE": f"wl{w}", "RE": f"rl{w}",
                                                  "RBL0": "rbl[0]", "RBL1": "rbl[1]"}) for w in (0, 1)]
    path = SimpleNamespace(word_cells=[insts[0]], bit_cells=insts, wl="wl0", bl="bl0", dpin="D0", cell=insts[0])
    ports = {"cem_lat2rd_1": "D0 D1 WE RE RBL0 RBL1 VDD VSS".split()}
    lines, q = store_lines(path, ports)
    assert lines == ["xlat_w0 d dcopy we vdd n_rbl_0_ n_rbl_1_ vdd 0 cem_lat2rd_1",
                     "xlat_w1 d dcopy 0 0 n_rbl_0_ n_rbl_1_ vdd 0 cem_lat2rd_1"]
    assert q == "xlat_w0.q0"
