"""Pin access: every pin of a cell gets a place that a router can reach beside the others."""
from pathlib import Path

import pytest

from cemgen import geometry, layout
from cemgen.channel import Landing
from cemgen.layout import VIA_N, VIA_P, _pad_clear, choose_landings
from cemgen.template import M2_SP, M2_W, SITE_W, VIA, VIA_END, Rect
from helpers import ACCESS_W as W, fake_plan, lnd

ROOT = Path(__file__).resolve().parent.parent
Y = 1680


def m2_right_of(x, gap, net="B"):
    """Other Metal2, gap nm right of a Via1 pad's edge at x."""
    edge = x + M2_W // 2 + gap
    return Rect("metal2", edge, Y - 1000, edge + 200, Y + 1000, net)


def cut_above(x, gap, net="B"):
    y1 = Y + VIA // 2 + gap
    return Rect("via1", x - 100, y1, x + 100, y1 + 200, net)


# PAD CLEARANCE
def test_metal2_at_spacing_passes_and_just_under_fails():
    x = 3 * SITE_W
    assert _pad_clear(x, Y, "A", [m2_right_of(x, M2_SP)], [], W)
    assert not _pad_clear(x, Y, "A", [m2_right_of(x, M2_SP - 1)], [], W)


def test_own_metal2_is_no_obstacle_but_own_via1_is():
    x = 3 * SITE_W
    assert _pad_clear(x, Y, "A", [m2_right_of(x, 0, "A")], [], W)
    assert not _pad_clear(x, Y, "A", [], [cut_above(x, 0, "A")], W)


def test_via1_at_spacing_passes_and_just_under_fails():
    x = 3 * SITE_W
    assert _pad_clear(x, Y, "A", [], [cut_above(x, layout.V1_SP)], W)
    assert not _pad_clear(x, Y, "A", [], [cut_above(x, layout.V1_SP - 1)], W)


@pytest.mark.parametrize("x, y, ok", [
    (0, Y, False), (SITE_W, Y, True), (W - SITE_W, Y, True), (W, Y, False),
    (SITE_W, VIA_N, True), (SITE_W, VIA_N - 5, False), (SITE_W, VIA_P, True), (SITE_W, VIA_P + 5, False),
])
def test_side_tracks_and_rail_keep_out(x, y, ok):
    assert _pad_clear(x, y, "A", [], [], W) is ok


def test_pad_reaches_past_the_via_along_metal2():
    # a pad is VIA + 2 VIA_END tall: Metal2 above the via closer than that plus M2.b blocks it
    x = 3 * SITE_W
    above = Rect("metal2", x - 100, Y + VIA // 2 + VIA_END + M2_SP, x + 100, Y + 2000, "B")
    assert _pad_clear(x, Y, "A", [above], [], W)
    above.y1 -= 1
    assert not _pad_clear(x, Y, "A", [above], [], W)


# CHOICE
@pytest.fixture
def no_metal2(monkeypatch):
    monkeypatch.setattr(geometry, "half_rects", lambda plan, name: [])


def test_two_pins_of_a_half_take_two_tracks(no_metal2):
    # A can land only at 2 sites; B at 2 or 4 sites: B must take 4, in either order of options
    for b_opts in ([lnd("B", 2 * SITE_W, 1), lnd("B", 4 * SITE_W, 1)],
                   [lnd("B", 4 * SITE_W, 1), lnd("B", 2 * SITE_W, 1)]):
        plan = fake_plan({"lower": {"A": [lnd("A", 2 * SITE_W, 2)], "B": b_opts}}, "AB")
        got = choose_landings(plan)
        assert got.routes["lower"].landings == {"A": (2 * SITE_W, 2), "B": (4 * SITE_W, 1)}


def test_two_pins_with_one_track_between_them_fail(no_metal2):
    plan = fake_plan({"lower": {"A": [lnd("A", 2 * SITE_W, 2)], "B": [lnd("B", 2 * SITE_W, 1)]}}, "AB")
    assert choose_landings(plan) is None


def test_halves_share_a_track_only_when_nothing_else_fits(no_metal2):
    lower = {"A": [lnd("A", 2 * SITE_W, 2)]}
    both = fake_plan({"lower": lower, "upper": {"B": [lnd("B", 2 * SITE_W, 2)]}}, "AB")
    assert choose_landings(both).routes["upper"].landings == {"B": (2 * SITE_W, 2)}
    spare = fake_plan({"lower": lower, "upper": {"B": [lnd("B", 2 * SITE_W, 2), lnd("B", 3 * SITE_W, 2)]}}, "AB")
    assert choose_landings(spare).routes["upper"].landings == {"B": (3 * SITE_W, 2)}


def test_least_growth_wins(no_metal2):
    grown = Landing(5 * SITE_W, 1, ("A", 2, 6, 1), 2, 9)
    for opts in ([grown, lnd("A", 3 * SITE_W, 1)], [lnd("A", 3 * SITE_W, 1), grown]):
        got = choose_landings(fake_plan({"lower": {"A": opts}}, "A"))
        assert got.routes["lower"].landings == {"A": (3 * SITE_W, 1)}


def test_a_pin_with_no_place_fails(no_metal2):
    assert choose_landings(fake_plan({"lower": {"A": [lnd("A", 0, 1)]}}, "A")) is None
    assert choose_landings(fake_plan({}, "A")) is None


# THE DRAWN CELLS
@pytest.mark.parametrize("cell", ["cem_lat2_1", "cem_a22oi_rd_1", "cem_wdrv_2", "cem_wlbuf_4"])
def test_cells_pins_have_distinct_tracks_in_each_half(cell):
    from cemgen import network, spec as specmod
    sp = specmod.load(ROOT / "cells" / f"{cell}.toml")
    plan = layout.plan_cell(network.build(sp), sp.layout, sp.source)
    for name in layout.HALVES:
        xs = [x for x, _ in plan.routes[name].landings.values()]
        assert len(xs) == len(set(xs))
        assert all(SITE_W <= x <= plan.width - SITE_W for x in xs)


# THE TEMPLATE'S METAL2 PIN RULE
def lef_pin_metal2(path):
    """(pin, x1, x2) of each Metal2 RECT inside a PIN of a LEF file, in nm."""
    out, pin, layer = [], None, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:1] == ["END"] and len(words) > 1 and words[1] == pin:
            pin = None
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and pin and layer == "Metal2":
            out.append((pin, round(float(words[1]) * 1000), round(float(words[3]) * 1000)))
    return out


@pytest.mark.parametrize("cell", ["cem_lat2_1", "cem_lat2rd_1", "cem_a22oi_rd_1", "cem_wdrv_2", "cem_wlbuf_4"])
def test_metal2_pins_centred_on_tracks(cell):
    # the template: Metal2 pins centred on x = 0.48 k
    off = [(pin, x1, x2) for pin, x1, x2 in lef_pin_metal2(ROOT / "lef" / f"{cell}.lef") if (x1 + x2) // 2 % SITE_W]
    assert not off, f"{cell}: Metal2 pin shapes off the 0.48 um tracks: {off}"
