import pytest

from cemgen import geometry, layout, network, spec
from cemgen.channel import GFULL, Term, pad_poly
from cemgen.geometry import notch_fill
from cemgen.layout import Half, node_activ, pside_rects
from cemgen.order import Finger, Slot, joins
from cemgen.template import (GATE_L, N_BOT, NODE_HW, P_TOP, PITCH, POLY_SP, PSIDE, PTAB, STEP_PAST, Drawn,
                             LayoutError, Rect, col_x)
from helpers import case


@pytest.fixture(scope="module")
def keeper():
    sp = spec.load(case("ly_keeper.toml"))
    c = network.build(sp)
    plan = layout.plan_cell(c, sp.layout, sp.source)
    return plan, geometry.draw(plan)


# NODE ACTIV

def test_step_past_meets_act_c():
    # Activ of the wider finger past its own gate: 255 - 65 + 40 = 230 (Act.c)
    assert PITCH - GATE_L // 2 + STEP_PAST == 230


@pytest.mark.parametrize("row", ["n", "p"])
def test_node_activ_wider_on_left(row):
    xc = col_x(6)
    [(x1, y1, x2, y2)] = node_activ(row, 6, (550, 300))
    assert (x1, x2) == (xc, xc + STEP_PAST) and y2 - y1 == 550
    assert (y1 == N_BOT) if row == "n" else (y2 == P_TOP)


@pytest.mark.parametrize("row", ["n", "p"])
def test_node_activ_wider_on_right(row):
    xc = col_x(6)
    [(x1, y1, x2, y2)] = node_activ(row, 6, (300, 550))
    assert (x1, x2) == (xc - STEP_PAST, xc) and y2 - y1 == 550
    assert (y1 == N_BOT) if row == "n" else (y2 == P_TOP)


def test_node_activ_equal_widths_adds_nothing():
    assert node_activ("n", 6, (550, 550)) == []


def test_node_activ_run_ends():
    xc = col_x(4)
    assert node_activ("n", 4, (0, 300)) == [(xc - NODE_HW, N_BOT, xc, N_BOT + 300)]
    assert node_activ("p", 4, (300, 0)) == [(xc, P_TOP - 300, xc + NODE_HW, P_TOP)]


# MIXED FINGER WIDTHS

def test_keeper_beside_wider_fingers_in_one_row(keeper):
    plan, _ = keeper
    slots = plan.halves["lower"].slots
    assert not any(s.empty for s in slots)
    pairs = [(a, b) for a, b in zip(slots, slots[1:]) if a.n and b.n and {a.n.w, b.n.w} == {300, 550}]
    # both orders: the keeper right of the write stack and left of the output inverter
    assert sorted((a.n.w, b.n.w) for a, b in pairs) == [(300, 550), (550, 300)]
    assert all(joins(a, b) for a, b in pairs)
    assert all(a.n.dev != b.n.dev for a, b in pairs)


def test_wider_activ_runs_past_shared_node(keeper):
    plan, d = keeper
    half = plan.halves["lower"]
    seen = set()
    for nd in half.nodes():
        for row, hs in (("n", nd.n_h), ("p", nd.p_h)):
            if not all(hs) or hs[0] == hs[1]:
                continue
            xc = col_x(nd.col)
            wide = max(hs)
            layer = "ndiff" if row == "n" else "pdiff"
            tall = [r for r in d.rects if r.layer == layer and r.y2 - r.y1 == wide and r.y1 < 3780
                    and r.x1 <= xc + STEP_PAST and r.x2 >= xc - STEP_PAST]
            if hs[0] > hs[1]:
                assert max(r.x2 for r in tall) == xc + STEP_PAST
                gate_edge = col_x(nd.col - 1) + GATE_L // 2
                assert xc + STEP_PAST - gate_edge == 230
            else:
                assert min(r.x1 for r in tall) == xc - STEP_PAST
                gate_edge = col_x(nd.col + 1) - GATE_L // 2
                assert gate_edge - (xc - STEP_PAST) == 230
            seen.add(hs[0] > hs[1])
    assert seen == {True, False}


# POLY NOTCHES

def test_pads_one_track_apart_bridged():
    t = Term("G", 3, GFULL)
    polys = [("G", *pad_poly(t, 3, 840)[0]), ("G", *pad_poly(t, 3, 1260)[0])]
    x = col_x(3)
    assert notch_fill(polys) == [("G", x - 150, 990, x + 150, 1110)]


def test_pads_of_two_nets_not_bridged():
    polys = [("G", *pad_poly(Term("G", 3, GFULL), 3, 840)[0]),
             ("H", *pad_poly(Term("H", 3, GFULL), 3, 1260)[0])]
    assert notch_fill(polys) == []


def test_notch_just_under_gat_b_filled():
    for gap in (POLY_SP - 5, 5):
        polys = [("G", 0, 0, 300, 300), ("G", 0, 300 + gap, 300, 600)]
        assert notch_fill(polys) == [("G", 0, 300, 300, 300 + gap)]
        polys = [("G", 0, 0, 300, 300), ("G", 300 + gap, 100, 600, 400)]
        assert notch_fill(polys) == [("G", 300, 100, 300 + gap, 300)]


def test_gap_at_gat_b_not_filled():
    assert notch_fill([("G", 0, 0, 300, 300), ("G", 0, 300 + POLY_SP, 300, 600)]) == []
    assert notch_fill([("G", 0, 0, 300, 300), ("G", 300 + POLY_SP, 0, 600, 300)]) == []
    assert notch_fill([("G", 0, 0, 300, 300), ("G", 0, 300, 300, 600)]) == []      # touching


# PFET AT A SIDE

def one_column():
    return Half("lower", [Slot(Finger("MN0", "nmos", "A", "VSS", "Y", 400),
                               Finger("MP0", "pmos", "A", "VDD", "Y", 600))], 0)


def right_of(rects, width):
    return [r for r in rects if r[3] > width - 500]


def test_pside_left_tab():
    xc = col_x(0)
    inner = xc + PITCH - GATE_L // 2 - 70
    assert ("VDD", xc - NODE_HW, P_TOP - 600 - PTAB, inner, P_TOP + PTAB) in pside_rects(one_column(), 1520)


def test_pside_right_near_limit():
    # Activ ends at 0.96 um: 0.18 um from the side gets a tab only
    edge = col_x(2) + NODE_HW
    got = right_of(pside_rects(one_column(), edge + 180), edge + 180)
    assert [r[1:] for r in got] == [(col_x(2) - PITCH + GATE_L // 2 + 70, P_TOP - 600 - PTAB, edge, P_TOP + PTAB)]


def test_pside_right_just_past_near_limit():
    edge = col_x(2) + NODE_HW
    w = edge + 185
    got = right_of(pside_rects(one_column(), w), w)
    assert ("Y", col_x(2), P_TOP - 600, w - PSIDE, P_TOP) in got
    assert max(r[3] for r in got) == w - PSIDE


def test_pside_right_far_limit():
    edge = col_x(2) + NODE_HW
    assert right_of(pside_rects(one_column(), edge + 560), edge + 560) == []


def test_pside_right_just_under_far_limit():
    edge = col_x(2) + NODE_HW
    w = edge + 555
    assert max(r[3] for r in right_of(pside_rects(one_column(), w), w)) == w - PSIDE


def test_pside_no_pfet():
    h = Half("lower", [Slot(Finger("MN0", "nmos", "A", "VSS", "Y", 400), None)], 0)
    assert pside_rects(h, 960) == []


# SIDES

def test_signal_metal_at_side_limit():
    geometry._check_sides(Drawn("t", 960, [Rect("metal1", 90, 0, 300, 100, "A"),
                                           Rect("metal2", 600, 0, 870, 100, "A"),
                                           Rect("metal1", 0, -220, 960, 220, "VSS")]))


@pytest.mark.parametrize("rect", [Rect("metal1", 85, 0, 300, 100, "A"), Rect("metal2", 600, 0, 875, 100, "A")])
def test_signal_metal_just_past_side_limit(rect):
    with pytest.raises(LayoutError, match="within 90 nm of a side"):
        geometry._check_sides(Drawn("t", 960, [rect]))
