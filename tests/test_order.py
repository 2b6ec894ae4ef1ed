import pytest

from cemgen import layout, network, order, spec
from cemgen.order import (ORDER_STEPS, Finger, Slot, breaks, columns_of, finger_widths, joins, least_breaks,
                          order_columns, parse_entry)
from cemgen.template import W_MIN, LayoutError
from helpers import ROOT, case, chain

# Steps that order_columns takes on the seven-inverter chain below, found by lowering `steps`
# until it raised; a change of the search shows here first.
CHAIN7_STEPS = 101


def half_columns(circuit, half, nmax=None, pmax=None):
    """Columns of one half at the given finger limits, or at the first limits that plan_cell tries."""
    devs = layout._stage_devices(circuit, half)
    if nmax is None:
        nmax, pmax = layout._limits(devs)[0]
    return columns_of(devs, nmax, pmax)


def chain7():
    return half_columns(chain(7), "lower", 960, 1120)


def run_pairs(seq):
    """Neighbouring non-empty columns of one order."""
    return [(a, b) for a, b in zip(seq, seq[1:]) if not a.empty and not b.empty]


# FINGERS

def test_finger_at_row_maximum_is_one():
    assert finger_widths(960, 960) == [960]


def test_finger_just_past_row_maximum_is_two():
    assert finger_widths(965, 960) == [485, 480]


def test_fingers_at_least_width():
    assert finger_widths(W_MIN, 960) == [W_MIN]
    assert finger_widths(300, 150) == [150, 150]


def test_finger_under_least_width_raises():
    with pytest.raises(LayoutError, match="under 150 nm"):
        finger_widths(W_MIN - 5, 960)
    with pytest.raises(LayoutError, match="finger under 150 nm"):
        finger_widths(305, 150)            # three fingers of about 0.10 um


def test_finger_width_off_grid_raises():
    # a width off the 5 nm grid is a garbled input
    with pytest.raises(LayoutError):
        finger_widths(997, 960)


def test_fingers_stay_within_off_grid_maximum():
    # plan_cell's finger limits are a width divided by 2, 3 or 4, so they may fall off the grid
    for w, wmax in ((555, 278), (1110, 278)):
        assert max(finger_widths(w, wmax)) <= wmax, (w, wmax)


def test_fingers_of_snaps_device_width():
    d = network.build(spec.load(case("nand2.toml"))).devices()[0]
    assert all(f.w % 5 == 0 for f in order.fingers_of(d, 960))


def test_columns_pair_same_gate():
    cols = chain7()
    assert len(cols) == 7
    assert all(s.n.gate == s.p.gate for s in cols)


# JOINS AND BREAKS

def nf(dev, gate, a, b, w=500):
    return Finger(dev, "nmos", gate, a, b, w)


def pf(dev, gate, a, b, w=700):
    return Finger(dev, "pmos", gate, a, b, w)


def test_joins_needs_equal_facing_nets():
    left = Slot(nf("M1", "A", "VSS", "X"), pf("M2", "A", "VDD", "X"))
    right = Slot(nf("M3", "B", "X", "Y"), pf("M4", "B", "X", "Y"))
    assert joins(left, right)
    assert not joins(right, left)
    assert not joins(left, Slot(nf("M3", "B", "X", "Y"), pf("M4", "B", "Y", "X")))


def test_joins_across_missing_row():
    left = Slot(nf("M1", "A", "VSS", "X"), None)
    right = Slot(None, pf("M4", "B", "Y", "VDD"))
    assert joins(left, right) and joins(right, left)


def test_breaks_count_empty_slots():
    s = Slot(nf("M1", "A", "VSS", "X"), None)
    assert breaks([s, Slot(), s, Slot(), Slot()]) == 3
    assert breaks([]) == 0


# ORDER SEARCH

def test_order_steps_at_limit():
    assert order_columns(chain7(), "chain7", steps=CHAIN7_STEPS)


def test_order_steps_just_past_limit():
    with pytest.raises(LayoutError, match=f"chain7: the column order of 7 columns took more than "
                                          f"{CHAIN7_STEPS - 1} search steps"):
        order_columns(chain7(), "chain7", steps=CHAIN7_STEPS - 1)


def test_seven_inverters_three_breaks():
    cols = chain7()
    best = order_columns(cols, "chain7")
    assert breaks(best[0]) == 3
    assert least_breaks(cols, None) == 3
    for seq in best:
        assert breaks(seq) == 3
        assert len([s for s in seq if not s.empty]) == 7
        pairs = run_pairs(seq)
        assert len(pairs) == 3 and all(joins(a, b) for a, b in pairs)
        # pairs share their rail node
        assert all(a.n.b == "VSS" and a.p.b == "VDD" for a, b in pairs)


def test_twelve_columns_within_default_steps():
    c = network.build(spec.load(case("ly_twelve.toml")))
    cols = half_columns(c, "lower")
    assert len(cols) == 12
    best = order_columns(cols, "ly_twelve lower")
    assert breaks(best[0]) == 2
    assert all(joins(a, b) for a, b in run_pairs(best[0]))


def test_lat2rd_lower_half_within_default_steps():
    c = network.build(spec.load(ROOT / "cells" / "cem_lat2rd_1.toml"))
    cols = half_columns(c, "lower")
    best = order_columns(cols, "cem_lat2rd_1 lower", steps=ORDER_STEPS)
    assert len([s for s in best[0] if not s.empty]) == len(cols)


def test_order_keeps_each_column_once():
    c = network.build(spec.load(case("ly_keeper.toml")))
    cols = half_columns(c, "lower")
    for seq in order_columns(cols, "ly_keeper lower"):
        used = sorted((s.n and (s.n.dev, s.n.w), s.p and (s.p.dev, s.p.w)) for s in seq if not s.empty)
        assert used == sorted((s.n and (s.n.dev, s.n.w), s.p and (s.p.dev, s.p.w)) for s in cols)


def test_keeper_shares_diffusion_with_wider_finger():
    # the 0.30 um keeper and a 0.55 um finger sit side by side in one row of a run
    c = network.build(spec.load(case("ly_keeper.toml")))
    cols = half_columns(c, "lower")
    assert {s.n.w for s in cols if s.n} == {300, 550}
    best = order_columns(cols, "ly_keeper lower")[0]
    mixed = [(a, b) for a, b in run_pairs(best)
             if any(x and y and {x.w, y.w} == {300, 550} for x, y in ((a.n, b.n), (a.p, b.p)))]
    assert mixed and all(joins(a, b) for a, b in mixed)


def test_empty_half_orders():
    assert order_columns([], "none") == [[]]


# GIVEN ORDER ENTRIES

@pytest.mark.parametrize("text, want", [
    ("G", ("G", "G")), (" G ", ("G", "G")), ("G/H", ("G", "H")), ("G/", ("G", None)),
    ("/H", (None, "H")), ("", (None, None)), ("/", (None, None)),
])
def test_parse_entry(text, want):
    assert parse_entry(text) == want
