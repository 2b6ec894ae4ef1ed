import pytest

from cemgen import channel
from cemgen.channel import BOTH, GFULL, NBOT, PTOP, Channel, Term, apply_landing, landing_x, route, seg_landing
from cemgen.layout import TRACKS
from cemgen.template import (GATE_L, M1_AREA, N_BOT, P_TOP, PAD_ACT, SITE_W, STRIP_HW, TRACK_HW, VIA,
                             VIA_END, col_x)

# nFET and pFET rows 0.56 um high over columns 0 to 8
ROWS = [(0, N_BOT, col_x(8), N_BOT + 560), (0, P_TOP - 560, col_x(8), P_TOP)]


def make(terms, tracks=TRACKS, activ=(), fixed=None, pins=(), cmax=16, **kw):
    return Channel("t", list(tracks), 0, cmax, list(terms), dict(fixed or {}), list(activ), [],
                   pins=set(pins), **kw)


def tracks_of(r, net):
    return sorted({t for n, _, _, t in r.segs if n == net})


def assert_apart(r):
    """Trunks of two nets on one track keep a free column between them."""
    for i, (n1, a1, b1, t1) in enumerate(r.segs):
        for n2, a2, b2, t2 in r.segs[i + 1:]:
            if n1 != n2 and t1 == t2:
                assert a2 - b1 >= 2 or a1 - b2 >= 2, (n1, a1, b1, n2, a2, b2, t1)


# TRACKS

def test_three_overlapping_nets_take_three_tracks():
    terms = [Term("A", 0, NBOT), Term("A", 8, PTOP), Term("B", 2, NBOT), Term("B", 10, PTOP),
             Term("C", 4, NBOT), Term("C", 12, PTOP)]
    r = route(make(terms))
    assert r is not None
    got = {n: tracks_of(r, n) for n in "ABC"}
    assert all(len(v) == 1 for v in got.values())
    assert len({v[0] for v in got.values()}) == 3
    # each strip rises or falls to its own net's trunk
    assert got["C"] < got["B"] < got["A"]
    assert_apart(r)


def test_nets_share_a_track_a_column_apart():
    terms = [Term("A", 0, NBOT), Term("A", 8, PTOP), Term("B", 2, NBOT), Term("B", 10, PTOP),
             Term("C", 4, NBOT), Term("C", 12, PTOP), Term("D", 14, NBOT), Term("D", 16, PTOP)]
    r = route(make(terms))
    assert r is not None
    assert len({t for *_, t in r.segs}) == 3
    assert_apart(r)


@pytest.mark.parametrize("first", ["P", "Q"])
def test_rising_strip_under_spanning_trunk(first):
    p = [Term("P", 0, NBOT), Term("P", 8, NBOT)]
    q = [Term("Q", 2, NBOT), Term("Q", 4, NBOT)]
    r = route(make(p + q if first == "P" else q + p))
    assert r is not None
    # Q's strips rise at columns 2 and 4, under P's trunk
    assert tracks_of(r, "Q")[0] < tracks_of(r, "P")[0]


@pytest.mark.parametrize("first", ["P", "R"])
def test_falling_strip_over_spanning_trunk(first):
    p = [Term("P", 0, NBOT), Term("P", 8, NBOT)]
    rr = [Term("R", 2, PTOP), Term("R", 4, PTOP)]
    r = route(make(p + rr if first == "P" else rr + p))
    assert r is not None
    assert tracks_of(r, "R")[0] > tracks_of(r, "P")[0]


def test_route_steps_at_limit(monkeypatch):
    terms = [Term("A", 0, NBOT), Term("A", 8, PTOP), Term("B", 2, NBOT), Term("B", 10, PTOP),
             Term("C", 4, NBOT), Term("C", 12, PTOP)]
    monkeypatch.setattr(channel, "ROUTE_STEPS", 3)       # one placement per segment
    assert route(make(terms)) is not None
    monkeypatch.setattr(channel, "ROUTE_STEPS", 2)
    assert route(make(terms)) is None


def test_no_tracks_no_route():
    assert route(make([Term("A", 0, NBOT), Term("A", 4, PTOP)], tracks=[])) is None


# GATE PADS

@pytest.mark.parametrize("side", ["above", "below"])
def test_pad_at_activ_limit(side):
    y = 1680
    act = (0, y + PAD_ACT, 3000, 3300) if side == "above" else (0, 480, 3000, y - PAD_ACT)
    r = route(make([Term("G", 3, GFULL)], tracks=[y], activ=[act]))
    assert r is not None and [(p.net, p.gate, p.track) for p in r.pads] == [("G", 3, 0)]


@pytest.mark.parametrize("side", ["above", "below"])
def test_pad_just_past_activ_limit(side):
    y = 1680
    act = (0, y + PAD_ACT - 5, 3000, 3300) if side == "above" else (0, 480, 3000, y - PAD_ACT + 5)
    assert route(make([Term("G", 3, GFULL)], tracks=[y], activ=[act])) is None


def test_lone_gate_contact_metal1_area():
    r = route(make([Term("G", 3, GFULL)], activ=ROWS))
    assert r is not None
    [(net, c1, c2, t)] = r.segs
    area = (col_x(c2) - col_x(c1) + 2 * STRIP_HW) * 2 * TRACK_HW
    assert area >= M1_AREA
    assert c1 <= 3 <= c2 and [p.track for p in r.pads] == [t]


def test_gate_segment_under_full_strip_is_poly_bar():
    fixed = {(3, t): "N" for t in range(len(TRACKS))}
    terms = [Term("G", 1, GFULL), Term("G", 5, GFULL), Term("N", 3, BOTH)]
    r = route(make(terms, activ=ROWS, fixed=fixed))
    assert r is not None
    assert [b[:3] for b in r.bars] == [("G", 1, 5)]
    assert not [s for s in r.segs if s[0] == "G"]
    y = TRACKS[r.bars[0][3]]
    assert ("G", col_x(1) - GATE_L // 2, y - GATE_L // 2, col_x(5) + GATE_L // 2, y + GATE_L // 2) in r.poly


def test_gate_segment_without_strip_stays_metal1():
    r = route(make([Term("G", 1, GFULL), Term("G", 5, GFULL)], activ=ROWS))
    assert r is not None and r.bars == []
    assert [s[:3] for s in r.segs] == [("G", 1, 5)]
    assert sorted(p.gate for p in r.pads) == [1, 5]


# LANDINGS

def test_landing_x_just_inside():
    h = VIA // 2 + VIA_END
    assert landing_x(SITE_W - h, SITE_W + h) == SITE_W


def test_landing_x_just_past():
    h = VIA // 2 + VIA_END
    assert landing_x(SITE_W - h, SITE_W + h - 5) is None
    assert landing_x(SITE_W - h + 5, SITE_W + h) is None


def test_seg_landing_on_metal2_track():
    assert seg_landing(3, 4) is None                 # x 0.935 to 1.45 um holds no track
    assert seg_landing(2, 4) == 2 * SITE_W
    assert seg_landing(3, 5) == 3 * SITE_W


def test_pin_trunk_grows_to_landing():
    terms = [Term("A", 3, GFULL), Term("A", 4, NBOT)]
    plain = route(make(terms))
    assert [s[:3] for s in plain.segs] == [("A", 3, 4)] and plain.landings == {}
    r = route(make(terms, pins={"A"}))
    assert [s[1:3] for s in r.segs] == [(3, 4)]          # grown only once a landing is chosen
    first = r.landing_options["A"][0]
    assert (first.c1, first.c2) in ((2, 4), (3, 5)) and first.growth == 1
    assert apply_landing(r, "A", first)
    [(net, c1, c2, t)] = r.segs
    assert (c1, c2) == (first.c1, first.c2)
    x, tl = r.landings["A"]
    assert x % SITE_W == 0 and tl == t
    h = VIA // 2 + VIA_END
    assert col_x(c1) - STRIP_HW <= x - h and x + h <= col_x(c2) + STRIP_HW


def test_pin_trunk_blocked_gets_no_landing():
    # another net's Metal1 on both sides leaves the trunk no room to grow
    terms = [Term("A", 3, GFULL), Term("A", 4, NBOT)]
    fixed = {(c, t): "N" for c in (1, 6) for t in range(len(TRACKS))}
    r = route(make(terms, fixed=fixed, pins={"A"}))
    assert r is not None
    assert [s[1:3] for s in r.segs] == [(3, 4)] and "A" not in r.landings
