import hashlib
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import pytest

from cemgen import geometry, layout, lef, magic, network, spec, views
from cemgen.layout import HALVES, TRACKS, Plan
from cemgen.model import Circuit
from cemgen.order import parse_entry
from cemgen.spec import SpecError
from cemgen.template import (CELL_H, HALF_H, M1_AREA, N_BOT, NTAP_GAP_HW, P_TOP, PDIFF_GAP_HW, PSIDE_NEAR, PTAB,
                             SITE_W, TRACK_HW, TRACK_PITCH, Drawn, LayoutError, Rect, col_x)
from helpers import CELLS, ROOT, case, variant

NAMES = [p.stem for p in CELLS]
OLD_WIDTHS = {"cem_a22oi_rd_1": 2880, "cem_wdrv_2": 2400, "cem_wlbuf_4": 2880}
GIVEN = ["cem_lat2_1", "cem_lat2rd_1"]

# Tcl and LEF digests of every cell, built again in another Python with another hash seed
REBUILD = """
import hashlib, sys
from cemgen import geometry, layout, lef, magic, network, spec
for path in sys.argv[1:]:
    sp = spec.load(path)
    c = network.build(sp)
    d = geometry.draw(layout.plan_cell(c, sp.layout, sp.source))
    for text in (magic.tcl(d, c.ports), lef.cell(c, d, sp.source)):
        print(sp.name, hashlib.sha256(text.encode()).hexdigest())
"""


@dataclass
class Built:
    sp: spec.Spec
    circuit: Circuit
    plan: Plan
    drawn: Drawn


def build(path) -> Built:
    sp = spec.load(path)
    c = network.build(sp)
    plan = layout.plan_cell(c, sp.layout, sp.source)
    return Built(sp, c, plan, geometry.draw(plan))


def digests(b: Built) -> list[str]:
    texts = (magic.tcl(b.drawn, b.circuit.ports), lef.cell(b.circuit, b.drawn, b.sp.source))
    return [f"{b.sp.name} {hashlib.sha256(t.encode()).hexdigest()}" for t in texts]


@pytest.fixture(scope="module")
def rebuilt():
    # started before the cells fixture, so that both builds of cem_lat2rd_1 (30 s each) run at once
    env = {**os.environ, "PYTHONHASHSEED": "7", "PYTHONPATH": str(ROOT)}
    proc = subprocess.Popen([sys.executable, "-c", REBUILD, *map(str, CELLS)], cwd=ROOT, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    yield proc
    if proc.poll() is None:
        proc.kill()
        proc.wait()


@pytest.fixture(scope="module")
def cells(rebuilt) -> dict[str, Built]:
    return {p.stem: build(p) for p in CELLS}


@pytest.fixture(scope="module")
def mux() -> Built:
    return build(case("ly_mux_cross.toml"))


@pytest.fixture(scope="module")
def given() -> spec.Spec:
    return spec.load(case("ly_given.toml"))


def half_of(r: Rect) -> str:
    return "lower" if r.y2 <= HALF_H else "upper"


# WIDTHS

@pytest.mark.parametrize("name", sorted(OLD_WIDTHS))
def test_old_cells_no_wider(cells, name):
    assert cells[name].drawn.width <= OLD_WIDTHS[name]


@pytest.mark.parametrize("name", NAMES)
def test_width_on_site_grid(cells, name):
    b = cells[name]
    assert b.drawn.width % SITE_W == 0 and b.drawn.width == b.plan.width


def test_width_of_rounds_to_site():
    assert layout.width_of(24) == 6720          # Activ plus 0.15 um ends on a site
    assert layout.width_of(25) == 7200


def test_tracks_on_metal1_grid():
    assert TRACKS == [840, 1260, 1680, 2100, 2520, 2940]


# TEMPLATE

@pytest.mark.parametrize("name", NAMES)
def test_rails_nwell_grid(cells, name):
    d = cells[name].drawn
    for r in d.rects:
        assert all(v % 5 == 0 for v in (r.x1, r.y1, r.x2, r.y2)), r
    rails = [(r.y1, r.y2, r.net) for r in d.rects if r.layer == "metal1" and r.x1 == 0 and r.x2 == d.width]
    assert {(-220, 220, "VSS"), (3560, 4000, "VDD"), (7340, 7780, "VSS")} <= set(rails)
    nw = [r for r in d.rects if r.layer == "nwell"]
    assert [(r.x1, r.y1, r.x2, r.y2) for r in nw] == [(-240, 1750, d.width + 240, 5810)]


@pytest.mark.parametrize("name", NAMES)
def test_metal2_rail_keepout(cells, name):
    for r in cells[name].drawn.rects:
        if r.layer == "metal2":
            for yc in (0, HALF_H, CELL_H):
                assert r.y2 <= yc - 500 or r.y1 >= yc + 500, r


@pytest.mark.parametrize("name", NAMES)
def test_signal_metal_off_sides(cells, name):
    d = cells[name].drawn
    for r in d.rects:
        if r.layer in ("metal1", "metal2") and r.net not in ("VDD", "VSS"):
            assert 90 <= r.x1 and r.x2 <= d.width - 90, r


@pytest.mark.parametrize("name", NAMES)
def test_pfet_side_rule(cells, name):
    d = cells[name].drawn
    for half in HALVES:
        pd = [r for r in d.rects if r.layer == "pdiff" and half_of(r) == half]
        if not pd:
            continue
        for gap in (min(r.x1 for r in pd), d.width - max(r.x2 for r in pd)):
            assert 105 <= gap <= 180 or gap >= 560, (half, gap)


@pytest.mark.parametrize("name", NAMES)
def test_devices_clear_of_taps(cells, name):
    # nFETs from 0.33 um past the ptap Activ, pFETs to 0.33 um short of the ntap Activ
    d = cells[name].drawn
    strips = [pdiff_strip(x) for x in cells[name].plan.links.crossings if x.kind == "pdiff"]
    for r in d.rects:
        if r in strips:
            continue
        lo, hi = (r.y1, r.y2) if half_of(r) == "lower" else (CELL_H - r.y2, CELL_H - r.y1)
        if r.layer == "ndiff":
            assert lo >= N_BOT, r
        if r.layer == "pdiff":
            side = r.x1 <= PSIDE_NEAR[1] or r.x2 >= d.width - PSIDE_NEAR[1]
            assert hi <= P_TOP or (side and hi == P_TOP + PTAB), r


@pytest.mark.parametrize("name", NAMES)
def test_trunks_on_tracks(cells, name):
    b = cells[name]
    for half in HALVES:
        r = b.plan.routes[half]
        for net, c1, c2, t in r.segs:
            y = r.tracks[t]
            assert y % TRACK_PITCH == 0
            if half == "upper":
                y = CELL_H - y
            assert any(m.layer == "metal1" and m.net == net and (m.y1, m.y2) == (y - TRACK_HW, y + TRACK_HW)
                       and m.x1 <= col_x(c1) and m.x2 >= col_x(c2) for m in b.drawn.rects), (half, net, c1, c2)


def gap(a: Rect, b: Rect) -> int:
    return max(b.x1 - a.x2, a.x1 - b.x2, b.y1 - a.y2, a.y1 - b.y2)


@pytest.mark.parametrize("name", NAMES)
def test_nets_apart(cells, name):
    # Gat.b, M1.b and M2.b between shapes of two nets
    rects = cells[name].drawn.rects
    for layer, space in (("poly", 180), ("metal1", 180), ("metal2", 210)):
        rs = [r for r in rects if r.layer == layer]
        for i, a in enumerate(rs):
            for b in rs[i + 1:]:
                if a.net != b.net:
                    assert gap(a, b) >= space, (a, b)


@pytest.mark.parametrize("name", NAMES)
def test_gate_contact_metal1_area(cells, name):
    rects = cells[name].drawn.rects
    for pc in [r for r in rects if r.layer == "pc"]:
        over = [(m.x2 - m.x1) * (m.y2 - m.y1) for m in rects if m.layer == "metal1" and m.net == pc.net
                and m.x1 <= pc.x1 and pc.x2 <= m.x2 and m.y1 <= pc.y1 and pc.y2 <= m.y2]
        assert over and max(over) >= M1_AREA, pc


@pytest.mark.parametrize("name", NAMES)
def test_crossings_through_ntap_gaps(cells, name):
    b = cells[name]
    for x in b.plan.links.crossings:
        xc = col_x(x.col)
        hw = PDIFF_GAP_HW if x.kind == "pdiff" else NTAP_GAP_HW
        for r in b.drawn.rects:
            if r.layer in ("nsd", "nsc"):
                assert r.x2 <= xc - hw or r.x1 >= xc + hw, (x, r)
        if x.kind == "pdiff":
            assert pdiff_strip(x) in b.drawn.rects, x
        else:
            assert poly_through_rail(b.drawn, x.net, xc), x


def pdiff_strip(x: layout.Crossing) -> Rect:
    """pFET Activ 0.15 um wide from one half's pFET row to the other's."""
    xc = col_x(x.col)
    return Rect("pdiff", xc - 75, P_TOP, xc + 75, CELL_H - P_TOP, x.net)


def poly_through_rail(d: Drawn, net: str, xc: int) -> bool:
    """GatPoly of net at x = xc reaches the VDD rail's centre from both halves."""
    ps = [r for r in d.rects if r.layer == "poly" and r.net == net and r.x1 <= xc <= r.x2]
    return any(r.y1 < HALF_H <= r.y2 for r in ps) and any(r.y1 <= HALF_H < r.y2 for r in ps)


# PINS

def landings(d: Drawn, net: str) -> list[tuple[int, int]]:
    """Track crossings (x = 0.48 k, y = 0.42 j) where a Via1 lands on one Metal1 rectangle of net."""
    out = []
    for r in d.rects:
        if r.layer != "metal1" or r.net != net:
            continue
        for x in range(0, d.width + 1, SITE_W):
            for y in range(0, CELL_H + 1, TRACK_PITCH):
                for hx, hy in ((145, 105), (105, 145)):   # Via1 190 with 10 and 50 enclosure
                    if r.x1 <= x - hx and x + hx <= r.x2 and r.y1 <= y - hy and y + hy <= r.y2:
                        out.append((x, y))
    return out


@pytest.mark.parametrize("name", NAMES)
def test_pins_on_tracks(cells, name):
    b = cells[name]
    for pin in [*b.circuit.inputs, *b.circuit.outputs]:
        assert landings(b.drawn, pin), f"{name} {pin}: no Via1 landing on a Metal1/Metal2 track crossing"
        [(x, y)] = [(x, y) for net, layer, x, y in b.drawn.labels if net == pin]
        assert (x, y) in landings(b.drawn, pin)


def test_landing_just_inside_and_past():
    d = Drawn("t", 960, [Rect("metal1", 480 - 145, 840 - 105, 480 + 145, 840 + 105, "A")])
    assert landings(d, "A") == [(480, 840)]
    d.rects[0].x2 -= 5
    assert landings(d, "A") == []


@pytest.mark.parametrize("name", NAMES)
def test_lef_pins(cells, name):
    b = cells[name]
    text = lef.cell(b.circuit, b.drawn, b.sp.source)
    assert text.startswith("# generated by cemgen.lef")
    for pin in b.circuit.ports:
        assert f"  PIN {pin}\n" in text
    assert "SITE cemgen_dh ;" in text and f"SIZE {b.drawn.width / 1000:g} BY 7.56 ;" in text


def test_deterministic(cells, rebuilt):
    out, err = rebuilt.communicate(timeout=300)
    assert rebuilt.returncode == 0, err
    assert out.split("\n")[:-1] == [line for p in CELLS for line in digests(cells[p.stem])]


# WRITERS

def digest(folder):
    h = hashlib.sha256()
    for p in sorted(folder.rglob("*")):
        if p.is_file():
            h.update(str(p.relative_to(folder)).encode() + p.read_bytes())
    return h.hexdigest()


@pytest.mark.parametrize("name", NAMES)
def test_writers_leave_committed_views(cells, name, tmp_path, monkeypatch):
    # the plan comes from the cells fixture: cem_lat2rd_1 takes 30 s to plan
    monkeypatch.setattr(layout, "plan_cell", lambda c, g, s: cells[name].plan)
    before = {d: digest(ROOT / d) for d in ("lef", "verilog")}
    out = views.build_cell(ROOT / "cells" / f"{name}.toml", tmp_path / "build")
    assert out.endswith("Magic DRC count 0")
    assert all(p.exists() for p in views.outputs(tmp_path / "build", name))
    assert {d: digest(ROOT / d) for d in ("lef", "verilog")} == before


def test_writers_refuse_committed_folder():
    before = digest(ROOT / "lef")
    with pytest.raises(ValueError, match="do not write into lef/"):
        views.build_cell(ROOT / "cells" / "cem_wdrv_2.toml", ROOT / "lef" / "build")
    assert digest(ROOT / "lef") == before
    assert not (ROOT / "lef" / "build").exists()


# GIVEN LAYOUT

def report_columns(text: str) -> dict[str, list[list[tuple[str, str]]]]:
    """Per half, the (gate, MN or MP) pairs of each column line of a report."""
    out: dict[str, list] = {}
    half = None
    for line in text.splitlines():
        head = line.split(":")[0]
        if head in HALVES:
            half = head
            out[half] = []
        elif line.startswith("  col ") and half:
            out[half].append(re.findall(r"(\S+)\s+(M[NP])\d+ ", line))
    return out


def wanted(entries: list[str]) -> list[list[tuple[str, str]]]:
    out = []
    for e in entries:
        n, p = parse_entry(e)
        out.append([(g, kind) for g, kind in ((n, "MN"), (p, "MP")) if g])
    return out


@pytest.mark.parametrize("name", GIVEN)
def test_given_order_used_as_given(cells, name):
    b = cells[name]
    cols = report_columns(layout.report(b.plan))
    for half in HALVES:
        entries = b.sp.layout.get(half, [])
        slots = b.plan.halves[half].slots
        assert [(s.ngate, s.pgate) for s in slots] == [parse_entry(e) for e in entries]
        assert cols[half] == wanted(entries)


def test_given_order_small_cell(given):
    c = network.build(given)
    plan = layout.plan_cell(c, given.layout, given.source)
    cols = report_columns(layout.report(plan))
    assert cols == {"lower": wanted(["A", "B", "", "Y"]), "upper": []}


def plan_given(sp: spec.Spec, **changes):
    return layout.plan_cell(network.build(sp), {**sp.layout, **changes}, sp.source)


def test_layout_unknown_key(given):
    with pytest.raises(SpecError) as e:
        plan_given(given, foo=1)
    assert e.value.key == "layout.foo" and "ly_given.toml" in str(e.value)


@pytest.mark.parametrize("half", HALVES)
def test_layout_gate_without_finger(given, half):
    with pytest.raises(SpecError, match="asks for an nFET gated by C") as e:
        plan_given(given, **{half: ["A", "B", "", "C"] if half == "lower" else ["C"]})
    assert e.value.key == f"layout.{half}"


@pytest.mark.parametrize("entries", [["A", "B", "", "Y", "Y"], ["A", "B", ""]])
def test_layout_finger_counts_differ(given, entries):
    with pytest.raises(SpecError, match="finger counts differ for n:Y, p:Y") as e:
        plan_given(given, lower=entries)
    assert e.value.key == "layout.lower"


def test_layout_entries_not_strings(given):
    with pytest.raises(SpecError) as e:
        plan_given(given, lower="A B")
    assert e.value.key == "layout.lower"


@pytest.mark.parametrize("y", [1.0, 2.105, 2.095, "2.10", True, -0.84])
def test_layout_bad_track(given, y):
    with pytest.raises(SpecError, match="expected the y of a channel track") as e:
        plan_given(given, tracks={"lower": {"Y": y}})
    assert e.value.key == "layout.tracks.lower.Y"


@pytest.mark.parametrize("tracks, key", [({"middle": {"Y": 2.1}}, "layout.tracks.middle"),
                                         ({"lower": 2.1}, "layout.tracks.lower"),
                                         (2.1, "layout.tracks")])
def test_layout_garbled_tracks(given, tracks, key):
    with pytest.raises(SpecError) as e:
        plan_given(given, tracks=tracks)
    assert e.value.key == key


def test_layout_track_for_unknown_net(given):
    # a track for a net that the half does not route is a typing slip, not a wish to honour
    with pytest.raises(SpecError) as e:
        plan_given(given, tracks={"lower": {"NOPE": 2.1}})
    assert e.value.key == "layout.tracks.lower.NOPE"


@pytest.mark.parametrize("y", [1.68, 2.1])
def test_given_track_honoured(given, y):
    plan = plan_given(given, tracks={"lower": {"Y": y}})
    r = plan.routes["lower"]
    assert {r.tracks[t] for net, *_, t in r.segs if net == "Y"} == {round(y * 1000)}


def test_given_track_that_cannot_route(given):
    # at 1.26 um the VSS contact strips of the 0.80 um nFETs hold column 4
    with pytest.raises(LayoutError, match="ly_given: the given \\[layout\\] does not route"):
        plan_given(given, tracks={"lower": {"Y": 1.26}})


def test_engine_order_given_back_routes(mux):
    # the columns of ly_mux_cross's own automatic plan (21 s to find), given back as a [layout] table
    cols = {"lower": ["S", "A", "/S_N", "S/"], "upper": ["", "", "", "", "", "S_N/", "/S", "B"]}
    plan = plan_given(mux.sp, **cols)
    assert plan.width == 4800


# CONTACTS

def test_inner_node_not_contacted(cells):
    plan = cells["cem_a22oi_rd_1"].plan
    got = plan.contacted["lower"]
    for nd in plan.halves["lower"].nodes():
        if nd.n is not None:
            assert (("n", nd.col) in got) == (not nd.n.startswith("Y_n")), nd
        if nd.p is not None:
            assert ("p", nd.col) in got, nd


# DRAIN NET ACROSS THE VDD RAIL

def test_mux_output_has_diffusion_only(mux):
    devs = mux.circuit.devices()
    assert not [d for d in devs if d.gate == "Y"]
    assert {d.stage for d in devs if "Y" in (d.drain, d.source)} == {"Y"}
    assert {s.half for s in mux.circuit.stages if s.out == "Y"} == {"lower", "upper"}


def test_drain_net_crosses_in_free_column(mux):
    free = [x for x in mux.plan.links.crossings if x.net == "Y"]
    assert [x.kind for x in free] == ["free"]
    col = free[0].col
    for half in HALVES:
        assert [p.col for p in mux.plan.routes[half].pads if p.net == "Y"], half
        assert all(p.col == col == p.gate for p in mux.plan.routes[half].pads if p.net == "Y"), half


def test_ntap_gap_around_drain_crossing(mux):
    [x] = [x for x in mux.plan.links.crossings if x.net == "Y"]
    xc = col_x(x.col)
    nsd = sorted((r.x1, r.x2) for r in mux.drawn.rects if r.layer == "nsd")
    left = [x2 for x1, x2 in nsd if x2 <= xc]
    right = [x1 for x1, x2 in nsd if x1 >= xc]
    assert max(left) == xc - NTAP_GAP_HW and min(right) == xc + NTAP_GAP_HW
    assert min(right) - max(left) == 2 * NTAP_GAP_HW
    assert poly_through_rail(mux.drawn, "Y", xc)


def test_uncontactable_node_error_names_cell(tmp_path):
    # without drive = 2 the S inverter is 0.275 um wide, under the 0.30 um that holds a contact
    p = variant(tmp_path, "ly_mux_cross.toml", "ly_mux_cross", {"drive = 2 ": "# drive = 2 "})
    sp = spec.load(p)
    with pytest.raises(LayoutError, match="ly_mux_cross"):
        layout.plan_cell(network.build(sp), sp.layout, sp.source)


# VIEWS

def good_and_bad(tmp_path):
    bad = case("ly_missing_gate.toml")
    good = variant(tmp_path, bad, "ly_missing_gate", {'"C"]': '"Y"]'})
    build = tmp_path / "build"
    assert views.build_cell(good, build).startswith("ly_missing_gate:")
    assert all(p.exists() for p in views.outputs(build, "ly_missing_gate"))
    with pytest.raises(SpecError) as e:
        views.build_cell(bad, build)
    assert e.value.key == "layout.lower"
    return build


def test_failed_layout_removes_outputs(tmp_path):
    build = good_and_bad(tmp_path)
    assert [p for p in views.outputs(build, "ly_missing_gate") if p.exists()] == []


def test_failed_layout_leaves_no_file_of_cell(tmp_path):
    build = good_and_bad(tmp_path)
    assert sorted(str(p.relative_to(build)) for p in build.rglob("ly_missing_gate.*")) == []


# METAL2 OVER A ROW: the folded cem_a22oi_rd_1 of wp_ref 0.6 (2026-12-21) drew Y_n0 over columns 2 to 26
# and Y_n1 over 10 to 18 on one Metal2 line of the nFET row, which signoff's lvs found as one net
def _row_net(kind, cols):
    from cemgen.channel import Term
    return {c: [Term(net="x", col=c, kind=kind)] for c in cols}


@pytest.mark.parametrize("a, b, apart", [
    ([2, 6, 22, 26], [10, 14, 18], False),     # the a22oi case, both orders below
    ([2, 6], [8, 10], True),                   # two columns apart: 0.22 um of Metal2 space
    ([2, 6], [7, 10], False),                  # one column apart: the lines meet
])
def test_m2_rows_apart(a, b, apart):
    from cemgen.channel import NBOT, PTOP
    assert layout.m2_rows_apart({"P": _row_net(NBOT, a), "Q": _row_net(NBOT, b)}) is apart
    assert layout.m2_rows_apart({"P": _row_net(NBOT, b), "Q": _row_net(NBOT, a)}) is apart
    # over the other row they never meet
    assert layout.m2_rows_apart({"P": _row_net(NBOT, a), "Q": _row_net(PTOP, b)}) is True
