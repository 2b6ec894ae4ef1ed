"""Channel routing of one half: left-edge track assignment with doglegs.

The channel lies between the nFET row and the pFET row. Trunks run in Metal1 on the tech
LEF's tracks (y = 0.42 k); columns are the grid of gates and diffusion nodes (0.255 um).
Metal1 of two nets may not hold neighbouring columns of one track.

Vertical connections are
- strips: Metal1 over a diffusion contact, rising from the nFET row or falling from the
  pFET row to the trunks of its net;
- straps: Metal2 joining a net's nFET and pFET contacts in one column, with a Via1 to each
  trunk, so that Metal1 of other nets may pass that column;
- gate poly: a gate contact (pad) on a track that the poly reaches, in the gate's column or
  hung on the node column beside it; poly passes under Metal1.

Each net is cut at its terminal columns into segments (doglegs, after Deutsch), and a
vertical constraint graph orders them: a segment that spans a column where another net's
strip rises must lie above that net's segments there, and below where one falls; in a split
column the nFET part's pad lies under the pFET part's. Tracks are then filled from the
bottom (or the top), each with the leftmost segments that fit (left-edge). Pads, the poly
that reaches them and bridges to hung pads are checked as rectangles against Activ (Gat.d,
Cnt.e) and other nets' poly (Gat.b) as they are placed.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .template import (CUT, GATE_L, HALF_H, PAD_HW, POLY_ACT, POLY_SP, SITE_W, STRIP_HW, VIA, VIA_END,
                       col_x)

CUT_ACT = 140            # Cnt.e: a gate contact to Activ
STRETCH = 4              # columns a pin's trunk may grow to reach a Metal2 track
TOPOLOGY_TRIES = 8       # star topologies tried for nets that do not fit as chains
ROUTE_STEPS = 600        # placements tried in one routing pass before it gives up
OPTIONS_PER_SEG = 6      # placements of one segment tried before going back

# TERMINAL KINDS
NBOT = "nbot"            # nFET contact, strip rises
PTOP = "ptop"            # pFET contact, strip falls
BOTH = "both"            # nFET and pFET contact of one net in one column, joined by a strip
STRAP = "strap"          # the same, joined by a Metal2 strap
GFULL = "gfull"          # gate poly across the channel
GBOT = "gbot"            # nFET gate poly, from below
GTOP = "gtop"            # pFET gate poly, from above
ARRIVE = "arrive"        # poly from the other half, from above
GATES = (GFULL, GBOT, GTOP, ARRIVE)
STRIPS = (NBOT, PTOP, BOTH)


@dataclass(frozen=True)
class Term:
    net: str
    col: int
    kind: str
    base: int = 0        # gate parts: where the part's own poly ends toward the channel


@dataclass
class Channel:
    """What one half must connect, and what its devices leave room for."""
    name: str
    tracks: list[int]                       # y of each track
    cmin: int
    cmax: int
    terms: list[Term]
    fixed: dict[tuple[int, int], str]       # Metal1 cells held by contacts' own strips
    activ: list[tuple[int, int, int, int]]  # Activ of both rows
    poly: list[tuple[str, int, int, int, int]]   # gate poly before any contact
    pins: set[str] = field(default_factory=set)
    tracks_given: dict[str, int] = field(default_factory=dict)   # net -> track, from the spec
    m2_rows: set[str] = field(default_factory=set)              # nets joined by Metal2 over their row
    pin_pads: set[str] = field(default_factory=set)             # pins joined by poly alone that need Metal1
    activ_ok: dict = field(default_factory=dict, repr=False)    # pads clear of Activ, by term, column and y


@dataclass
class Seg:
    net: str
    c1: int
    c2: int
    ends: tuple[Term, ...]                  # terminals at c1 and c2
    lone: bool = False                      # one terminal column: extent chosen with the track
    mode: str = "m1"                        # "m1", "poly" (a GatPoly bar), or "any" of the two


@dataclass
class Pad:
    net: str
    gate: int            # gate column
    col: int             # pad column: the gate's, or a node column beside it
    track: int


@dataclass
class Route:
    tracks: list[int]
    segs: list[tuple[str, int, int, int]] = field(default_factory=list)    # net, c1, c2, track
    pads: list[Pad] = field(default_factory=list)
    stubs: list[tuple[str, int, int, int]] = field(default_factory=list)   # net, column, track, track
    reach: dict[tuple[str, int], tuple[str, int]] = field(default_factory=dict)  # (row, col) -> net, track
    straps: list[tuple[str, int, list[int]]] = field(default_factory=list)  # net, column, tracks
    landings: dict[str, tuple[int, int]] = field(default_factory=dict)     # pin -> x, track
    poly: list[tuple[str, int, int, int, int]] = field(default_factory=list)   # pads, bridges, bars, reaches
    bars: list[tuple[str, int, int, int]] = field(default_factory=list)    # net, c1, c2, track
    m2_rows: list[tuple[str, str, list[int]]] = field(default_factory=list)  # net, row, columns
    landing_options: dict[str, list[Landing]] = field(default_factory=dict)  # pin -> where a Via1 may go
    cells: dict = field(default_factory=dict, repr=False)                    # Metal1 held, (column, track) -> net


@dataclass(frozen=True)
class Landing:
    """A Via1 under a Metal2 track on a pin's trunk, grown to c1..c2 if it must be."""
    x: int
    track: int
    seg: tuple[str, int, int, int]       # the trunk as routed
    c1: int
    c2: int

    @property
    def growth(self) -> int:
        return (self.seg[1] - self.c1) + (self.c2 - self.seg[2])


# LANDINGS

def landing_xs(x1: int, x2: int) -> list[int]:
    """Metal2 tracks (x = 0.48 k) where a Via1 fits in Metal1 from x1 to x2, left to right."""
    lo, hi = x1 + VIA // 2 + VIA_END, x2 - VIA // 2 - VIA_END
    return list(range(-(-lo // SITE_W) * SITE_W, hi + 1, SITE_W))


def landing_x(x1: int, x2: int) -> int | None:
    """The leftmost of landing_xs, if any."""
    xs = landing_xs(x1, x2)
    return xs[0] if xs else None


def seg_landing(c1: int, c2: int) -> int | None:
    return landing_x(col_x(c1) - STRIP_HW, col_x(c2) + STRIP_HW)


# POLY OF A GATE CONTACT

def reach_poly(term: Term, lo_y: int, hi_y: int) -> list[tuple[int, int, int, int]]:
    """Poly from a gate part to a shape spanning lo_y..hi_y on its column."""
    xg = col_x(term.col)
    lo, hi = xg - GATE_L // 2, xg + GATE_L // 2
    if term.kind == GBOT and hi_y > term.base:
        return [(lo, term.base, hi, hi_y)]
    if term.kind == GTOP and lo_y < term.base:
        return [(lo, lo_y, hi, term.base)]
    if term.kind == ARRIVE:
        return [(lo, lo_y, hi, HALF_H)]
    return []


def pad_poly(term: Term, col: int, y: int) -> list[tuple[int, int, int, int]]:
    """Pad, bridge to a hung pad, and the poly from the gate part to the pad."""
    xg, xp = col_x(term.col), col_x(col)
    out = [(xp - PAD_HW, y - PAD_HW, xp + PAD_HW, y + PAD_HW)]
    if col != term.col:
        out.append((min(xg - GATE_L // 2, xp), y - PAD_HW, max(xg + GATE_L // 2, xp), y + PAD_HW))
    return out + reach_poly(term, y - PAD_HW, y + PAD_HW)


def bar_poly(a: Term, b: Term, y: int) -> list[tuple[int, int, int, int]]:
    """A GatPoly bar on a track joining two gate parts of one net."""
    h = GATE_L // 2
    out = [(col_x(a.col) - h, y - h, col_x(b.col) + h, y + h)]
    return out + reach_poly(a, y - h, y + h) + reach_poly(b, y - h, y + h)


def _bar_fits(ch: Channel, placed, net: str, a: Term, b: Term, y: int) -> bool:
    rects = bar_poly(a, b, y)
    clear = [rects[0]] + [r for t, r in zip((a, b), rects[1:]) if t.kind == ARRIVE]
    for act in ch.activ:
        for r in clear:
            if not apart(r, act, POLY_ACT):
                return False
    for other, *o in ch.poly + placed:
        if other == net:
            continue
        for r in rects:
            if not apart(r, o, POLY_SP):
                return False
    return True


def apart(a, b, d: int) -> bool:
    """Rectangles at least d apart along x or along y."""
    return a[2] + d <= b[0] or b[2] + d <= a[0] or a[3] + d <= b[1] or b[3] + d <= a[1]


def _pad_fits(ch: Channel, placed, term: Term, col: int, y: int) -> bool:
    rects = pad_poly(term, col, y)
    key = (term, col, y)
    if key not in ch.activ_ok:
        xp = col_x(col)
        cut = (xp - CUT // 2, y - CUT // 2, xp + CUT // 2, y + CUT // 2)
        # the poly from a gate part to its pad runs over its own column, clear of other Activ
        clear = rects if term.kind == ARRIVE else rects[:1 + (col != term.col)]
        ch.activ_ok[key] = all(apart(cut, a, CUT_ACT) and all(apart(r, a, POLY_ACT) for r in clear)
                               for a in ch.activ)
    if not ch.activ_ok[key]:
        return False
    lo = min(r[0] for r in rects) - POLY_SP
    hi = max(r[2] for r in rects) + POLY_SP
    for net, *o in ch.poly + placed:
        if net == term.net or o[2] <= lo or o[0] >= hi:
            continue
        for r in rects:
            if not apart(r, o, POLY_SP):
                return False
    return True


# ROUTER

def terms_by_net(ch: Channel) -> dict[str, dict[int, list[Term]]]:
    out: dict[str, dict[int, list[Term]]] = {}
    for t in ch.terms:
        out.setdefault(t.net, {}).setdefault(t.col, []).append(t)
    return out


def _kinds(terms: list[Term]) -> set[str]:
    return {t.kind for t in terms}


def row_only(cols: dict[int, list[Term]]) -> str | None:
    """The row of a net met only by contacts of one row in two columns or more."""
    kinds = {t.kind for ts in cols.values() for t in ts}
    if len(cols) >= 2 and kinds in ({NBOT}, {PTOP}):
        return "n" if kinds == {NBOT} else "p"
    return None


def _segments(ch: Channel, by_net, topo: dict[str, int]) -> list[Seg]:
    """Segments between terminal columns: a chain from left to right, or a star from topo[net]."""
    segs = []
    for net, cols in by_net.items():
        if net in ch.m2_rows:
            continue
        cs = sorted(cols)
        if len(cs) == 1:
            kinds = _kinds(cols[cs[0]])
            if kinds <= {NBOT, PTOP, BOTH, STRAP} and net not in ch.pins:
                continue                    # a strip or strap alone
            segs.append(Seg(net, cs[0], cs[0], tuple(cols[cs[0]]), lone=True))
            continue
        centre = topo.get(net)
        if centre in cols:
            # a star: one segment to each other terminal, so that a split node's nFET and
            # pFET strips reach the net apart
            pairs = [(centre, c, (t,)) for c in cs if c != centre for t in cols[c]]
        else:
            pairs = [(a, b, tuple(cols[b])) for a, b in zip(cs, cs[1:])]
        for a, b, far in pairs:
            ends = tuple(cols[a]) + far if a < b else far + tuple(cols[a])
            lo, hi = min(a, b), max(a, b)
            gates = all(e.kind in GATES for e in ends) and len(ends) == 2
            segs.append(Seg(net, lo, hi, ends, mode="any" if gates else "m1"))
    return segs


def _ends_at(segs: list[Seg]) -> dict[tuple[str, int, str], list[int]]:
    """Segments by the net, column and kind of a terminal at one of their ends."""
    out: dict[tuple[str, int, str], list[int]] = {}
    for i, s in enumerate(segs):
        for e in s.ends:
            lst = out.setdefault((e.net, e.col, e.kind), [])
            if i not in lst:
                lst.append(i)
    return out


def _pad_cols(e: Term) -> list[int]:
    return [e.col] if e.kind == ARRIVE else [e.col, e.col - 1, e.col + 1]


def _placements(s: Seg, ch: Channel, ts: int) -> list[tuple[int, int, tuple, tuple]]:
    """Spans, pads (term, column, track) and Metal1 stubs (column, track, track) to try on track ts.

    A pad sits on the trunk's track in the gate's column first; then hung on a node column
    beside it; then on another track, joined to the trunk by a Metal1 stub in its column.
    """
    gate = [e for e in s.ends if e.kind in GATES]
    T = len(ch.tracks)
    out = []
    if s.lone:
        c = s.c1
        spans = [(c - 1, c + 1), (c, c + 2), (c - 2, c), (c - 1, c + 2), (c - 2, c + 1), (c, c + 3),
                 (c - 3, c), (c, c + 1), (c - 1, c), (c + 1, c + 3), (c - 3, c - 1)]
        for a, b in spans:
            if ch.cmin <= a and b <= ch.cmax:
                for q in (_pad_cols(gate[0]) if gate else [None]):
                    if q is None or a <= q <= b:
                        out.append((a, b, ((gate[0], q, ts),) if gate else (), ()))
        if s.net in ch.pins:
            out.sort(key=lambda o: (seg_landing(o[0], o[1]) is None, o[1] - o[0]))
        return out
    ends = [[e for e in gate if e.col == c] for c in (s.c1, s.c2)]
    tracks = sorted(range(T), key=lambda t: (abs(t - ts), t))

    def choices(end):
        if not end:
            return [None]
        return [(end[0], q, tp) for tp in tracks for q in _pad_cols(end[0])]

    for pl in choices(ends[0]):
        for ph in choices(ends[1]):
            a = s.c1 if pl is None else min(s.c1, pl[1])
            b = s.c2 if ph is None else max(s.c2, ph[1])
            if a < ch.cmin or b > ch.cmax or (pl and ph and pl[1] >= ph[1]):
                continue
            pads = tuple(p for p in (pl, ph) if p)
            if any(tp != ts and q != e.col for e, q, tp in pads):
                continue                    # a stub rises or falls in the gate's own column
            stubs = tuple((q, min(tp, ts), max(tp, ts)) for _, q, tp in pads if tp != ts)
            out.append((a, b, pads, stubs))
    out.sort(key=lambda o: (sum(t2 - t1 for _, t1, t2 in o[3]), o[1] - o[0]))
    return out


def _vcg(segs: list[Seg], by_net) -> tuple[dict[int, list[tuple[int, int]]], bool]:
    """Edges lower -> (upper, least track gap); False where a full strip blocks a segment.

    A segment that may run in poly and spans a full strip is made a poly bar here.
    """
    at = _ends_at(segs)
    edges: dict[int, list[tuple[int, int]]] = {i: [] for i in range(len(segs))}
    for i, s in enumerate(segs):
        if s.mode == "poly":
            continue
        for net, cols in by_net.items():
            if net == s.net:
                continue
            for c, terms in cols.items():
                if not s.c1 - 1 <= c <= s.c2 + 1:
                    continue
                kinds = _kinds(terms)
                if BOTH in kinds and not s.lone:
                    if s.mode == "any":
                        s.mode = "poly"
                        return _vcg(segs, by_net)
                    return edges, False
                for j in at.get((net, c, NBOT), []):
                    if segs[j].mode != "poly":
                        edges[j].append((i, 1))
                for j in at.get((net, c, PTOP), []):
                    if segs[j].mode != "poly":
                        edges[i].append((j, 1))
    # split columns: the nFET part's pad under the pFET part's
    for i, s in enumerate(segs):
        if s.mode == "poly":
            continue
        for e in s.ends:
            if e.kind != GBOT:
                continue
            for net, cols in by_net.items():
                if net != s.net:
                    for kind in (GTOP, ARRIVE):
                        for j in at.get((net, e.col, kind), []):
                            if segs[j].mode != "poly":
                                edges[i].append((j, 2))
    return edges, True


def _cycle(edges, n: int) -> list[int]:
    """The nodes of one cycle of the graph, or [] where it has none."""
    state = [0] * n
    stack: list[int] = []

    def visit(i):
        state[i] = 1
        stack.append(i)
        for j, _ in edges[i]:
            if state[j] == 1:
                return stack[stack.index(j):]
            if state[j] == 0:
                found = visit(j)
                if found:
                    return found
        state[i] = 2
        stack.pop()
        return []

    for i in range(n):
        if state[i] == 0:
            found = visit(i)
            if found:
                return list(found)
    return []


def _held(cells: dict, net: str, col: int, t: int) -> bool:
    """Metal1 at (col, t) would touch another net's Metal1 on that track (cells hold the
    contacts' own strips too)."""
    for c in (col - 1, col, col + 1):
        held = cells.get((c, t))
        if held is not None and held != net:
            return True
    return False


def _free(cells: dict, net: str, c1: int, c2: int, t: int) -> bool:
    for c in range(c1 - 1, c2 + 2):
        held = cells.get((c, t))
        if held is not None and held != net:
            return False
    return True


def route(ch: Channel, top_down: bool = False) -> Route | None:
    """Route the channel, trying star topologies for nets that do not fit as chains."""
    by_net = terms_by_net(ch)
    topo: dict[str, int] = {}
    for net, cols in by_net.items():
        split = [c for c, ts in cols.items() if {NBOT, PTOP} <= _kinds(ts)]
        others = [c for c in cols if c not in split]
        if split and others:
            topo[net] = min(others, key=lambda c: (abs(c - split[0]), c))
    tried: set[tuple[str, int]] = set(topo.items())
    for _ in range(TOPOLOGY_TRIES):
        r, stuck = _route_once(ch, top_down, topo, by_net)
        if r is not None:
            return r
        nxt = [(net, c) for net in stuck for c in sorted(by_net.get(net, {}))
               if len(by_net[net]) >= 3 and (net, c) not in tried]
        if not nxt:
            return None
        net, c = nxt[0]
        tried.add((net, c))
        topo[net] = c
    return None


def _route_once(ch: Channel, top_down: bool, topo, by_net) -> tuple[Route | None, list[str]]:
    """Left-edge assignment with backtracking; on failure, the nets of the segment that stuck.

    Segments are taken in left-edge order, each once the constraint graph's segments on its
    near side are placed, and tried on each track from the near side (the bottom, or the top):
    first in Metal1 (pads on the track, then hung pads, then pads on stubs), then as a poly bar.
    Where a segment fits nowhere the search goes back one step; it gives up after
    ROUTE_STEPS placements.
    """
    T = len(ch.tracks)
    if T == 0:
        return None, []
    segs = _segments(ch, by_net, topo)
    edges, ok = _vcg(segs, by_net)
    cyc = _cycle(edges, len(segs)) if ok else []
    while ok and cyc and any(segs[i].mode == "any" for i in cyc):
        segs[next(i for i in cyc if segs[i].mode == "any")].mode = "poly"
        edges, ok = _vcg(segs, by_net)
        cyc = _cycle(edges, len(segs)) if ok else []
    if not ok or cyc:
        return None, sorted({segs[i].net for i in cyc})
    preds: dict[int, list[int]] = {i: [] for i in range(len(segs))}
    for i, outs in edges.items():
        for j, _ in outs:
            if top_down:
                preds[i].append(j)
            else:
                preds[j].append(i)
    at = _ends_at(segs)
    up = -1 if top_down else 1
    order = sorted(range(len(segs)), key=lambda i: (segs[i].c1, segs[i].c2, segs[i].net))
    levels = list(range(T - 1, -1, -1) if top_down else range(T))
    first = PTOP if top_down else NBOT          # strips that must already lie on the near side
    later = NBOT if top_down else PTOP          # strips that must come to lie on the far side

    def beyond(t, limit):                       # t lies short of limit, seen from where tracks start
        return t * up < limit * up

    def strips_ok(st, i, rects):
        """Metal1 over columns c1..c2 and tracks t1..t2 stays clear of other nets' strips."""
        new_bounds = {}
        for c1, c2, t1, t2 in rects:
            near_t, far_t = (t2, t1) if top_down else (t1, t2)
            for net, cols in by_net.items():
                if net == segs[i].net:
                    continue
                for c, terms in cols.items():
                    if not c1 - 1 <= c <= c2 + 1:
                        continue
                    kinds = _kinds(terms)
                    if BOTH in kinds:
                        return None
                    for j in at.get((net, c, first), []):
                        if st["chosen"].get(j, 0) is None:
                            continue            # a poly bar has no strip
                        if j not in st["track"] or not beyond(st["track"][j], near_t):
                            return None
                    for j in at.get((net, c, later), []):
                        if st["chosen"].get(j, 0) is None:
                            continue
                        if j in st["track"]:
                            if beyond(st["track"][j], far_t + up):
                                return None
                        else:
                            lim = far_t + up
                            old = new_bounds.get(j, st["bound"].get(j))
                            new_bounds[j] = lim if old is None else (max(old, lim) if up > 0 else min(old, lim))
        return new_bounds

    placements: dict[tuple[int, int], list] = {}

    def options(st, i):
        s = segs[i]
        given = ch.tracks_given.get(s.net)
        for t in levels:
            if given is not None and given != t:
                continue
            if i in st["bound"] and beyond(t, st["bound"][i]):
                continue
            y = ch.tracks[t]
            if s.mode != "poly":
                if (i, t) not in placements:
                    placements[(i, t)] = _placements(s, ch, t)
                for c1, c2, pads, stubs in placements[(i, t)]:
                    if not _free(st["cells"], s.net, c1, c2, t):
                        continue
                    if any(_held(st["cells"], s.net, q, tt) for q, t1, t2 in stubs
                           for tt in range(t1, t2 + 1)):
                        continue
                    rects = [(c1, c2, t, t)] + [(q, q, t1, t2) for q, t1, t2 in stubs]
                    nb = strips_ok(st, i, rects)
                    if nb is None:
                        continue
                    if not all(_pad_fits(ch, st["poly"], e, q, ch.tracks[tp]) for e, q, tp in pads):
                        continue
                    yield t, (c1, c2, pads, stubs), nb
            if s.mode != "m1" and _bar_fits(ch, st["poly"], s.net, s.ends[0], s.ends[1], y):
                yield t, None, {}

    def apply(st, i, t, pl, nb):
        s = segs[i]
        new = {"track": {**st["track"], i: t}, "chosen": {**st["chosen"], i: pl},
               "bound": {**st["bound"], **nb}, "cells": dict(st["cells"]), "poly": list(st["poly"])}
        if pl is None:
            new["poly"] += [(s.net, *r) for r in bar_poly(s.ends[0], s.ends[1], ch.tracks[t])]
            return new
        c1, c2, pads, stubs = pl
        for c in range(c1, c2 + 1):
            new["cells"][(c, t)] = s.net
        for q, t1, t2 in stubs:
            for tt in range(t1, t2 + 1):
                new["cells"][(q, tt)] = s.net
        for e, q, tp in pads:
            new["poly"] += [(s.net, *r) for r in pad_poly(e, q, ch.tracks[tp])]
        return new

    steps = [0]
    stuck: list[int] = []

    def rec(st):
        left = [i for i in order if i not in st["track"]]
        if not left:
            return st
        ready = [i for i in left if all(j in st["track"] for j in preds[i])]
        i = ready[0] if ready else left[0]
        tried = 0
        for t, pl, nb in options(st, i):
            steps[0] += 1
            if steps[0] > ROUTE_STEPS:
                return None
            tried += 1
            if tried > OPTIONS_PER_SEG:
                break
            done = rec(apply(st, i, t, pl, nb))
            if done is not None:
                return done
        if not stuck:
            stuck.append(i)
        return None

    st = rec({"track": {}, "chosen": {}, "bound": {}, "cells": dict(ch.fixed), "poly": []})
    if st is None:
        return None, [segs[i].net for i in stuck]
    track, chosen, cells = st["track"], st["chosen"], st["cells"]
    r = Route(list(ch.tracks), poly=st["poly"])
    for net in sorted(ch.m2_rows):
        r.m2_rows.append((net, row_only(by_net[net]), sorted(by_net[net])))
    for i, s in enumerate(segs):
        if chosen[i] is None:
            r.bars.append((s.net, s.c1, s.c2, track[i]))
            continue
        c1, c2, pads, stubs = chosen[i]
        r.segs.append((s.net, c1, c2, track[i]))
        for e, q, tp in pads:
            p = Pad(s.net, e.col, q, tp)
            if p not in r.pads:
                r.pads.append(p)
        for q, t1, t2 in stubs:
            r.stubs.append((s.net, q, t1, t2))
    if not _strips(ch, r, segs, track, chosen, by_net, cells):
        return None, []
    if not _pin_pads(ch, r, by_net, cells):
        return None, []
    _land_pins(ch, r, cells)
    r.segs.sort(key=lambda x: (x[3], x[1], x[0]))
    r.pads.sort(key=lambda p: (p.track, p.col, p.net))
    return r, []


def _strips(ch: Channel, r: Route, segs, track, chosen, by_net, cells) -> bool:
    """How far each strip reaches, and the straps' tracks; the strips' cells join the map."""
    at = _ends_at(segs)
    for net, cols in by_net.items():
        for c, terms in cols.items():
            kinds = _kinds(terms)

            def tracks_of(kind):
                return sorted({track[i] for i in at.get((net, c, kind), []) if chosen[i] is not None})

            rngs = []
            if STRAP in kinds:
                r.straps.append((net, c, tracks_of(STRAP)))
            if BOTH in kinds:
                r.reach[("n", c)] = (net, len(ch.tracks) - 1)
                r.reach[("p", c)] = (net, 0)
                rngs.append(range(len(ch.tracks)))
            if NBOT in kinds and tracks_of(NBOT):
                r.reach[("n", c)] = (net, max(tracks_of(NBOT)))
                rngs.append(range(0, max(tracks_of(NBOT)) + 1))
            if PTOP in kinds and tracks_of(PTOP):
                r.reach[("p", c)] = (net, min(tracks_of(PTOP)))
                rngs.append(range(min(tracks_of(PTOP)), len(ch.tracks)))
            for rng in rngs:
                for t in rng:
                    if any(cells.get((c + dc, t)) not in (None, net) for dc in (-1, 0, 1)):
                        return False
                    cells[(c, t)] = net
    return True


def _pin_pads(ch: Channel, r: Route, by_net, cells) -> bool:
    """A pin whose gates are joined by poly alone gets a contact and Metal1 of its own."""
    for pin in sorted(ch.pin_pads):
        cols = by_net.get(pin, {})
        if not cols or any(s[0] == pin for s in r.segs):
            continue
        terms = [t for ts in cols.values() for t in ts]
        if any(t.kind not in GATES for t in terms):
            continue
        done = False
        for t in range(len(ch.tracks)):
            y = ch.tracks[t]
            for term in terms:
                for c1, c2, pads, _ in _placements(Seg(pin, term.col, term.col, (term,), lone=True), ch, t):
                    if seg_landing(c1, c2) is None or not _free(cells, pin, c1, c2, t):
                        continue
                    if not all(_pad_fits(ch, r.poly, e, q, y) for e, q, _ in pads):
                        continue
                    r.segs.append((pin, c1, c2, t))
                    for c in range(c1, c2 + 1):
                        cells[(c, t)] = pin
                    for e, q, _ in pads:
                        r.pads.append(Pad(pin, e.col, q, t))
                        r.poly += [(pin, *rr) for rr in pad_poly(e, q, y)]
                    done = True
                    break
                if done:
                    break
            if done:
                break
        if not done:
            return False
    return True


def _land_pins(ch: Channel, r: Route, cells):
    """Each pin of this half may hold a Via1 under a Metal2 track; a trunk may grow to reach one.
    Every such place is kept, so that the cell can give its pins places that the router can
    reach together (layout.choose_landings); the first stands until then."""
    r.cells = cells
    for pin in sorted(ch.pins):
        opts = landing_options(ch, r, pin)
        r.landing_options[pin] = opts
        if opts:
            r.landings[pin] = (opts[0].x, opts[0].track)


def landing_options(ch: Channel, r: Route, pin: str) -> list[Landing]:
    """Landings on the pin's trunks as routed, then on trunks grown by 1 .. STRETCH columns."""
    mine = [s for s in r.segs if s[0] == pin]
    others = {k: v for k, v in r.cells.items() if v != pin}
    out: list[Landing] = []
    seen: set[tuple[int, int]] = set()

    def add(s, a, b):
        for x in landing_xs(col_x(a) - STRIP_HW, col_x(b) + STRIP_HW):
            if (x, s[3]) not in seen:
                seen.add((x, s[3]))
                out.append(Landing(x, s[3], s, a, b))

    for s in mine:
        add(s, s[1], s[2])
    for grow in range(1, STRETCH + 1):
        for s in mine:
            _, c1, c2, t = s
            for a, b in ((c1 - grow, c2), (c1, c2 + grow)):
                if a >= ch.cmin and b <= ch.cmax and _free(others, pin, a, b, t):
                    add(s, a, b)
    return out


def apply_landing(r: Route, pin: str, lnd: Landing) -> bool:
    """Grow the trunk that a landing needs and hold its Metal1; False if another net holds it."""
    net, c1, c2, t = lnd.seg
    if lnd.growth:
        if lnd.seg not in r.segs or not _free(r.cells, pin, lnd.c1, lnd.c2, t):
            return False
        r.segs[r.segs.index(lnd.seg)] = (net, lnd.c1, lnd.c2, t)
        for c in range(lnd.c1, lnd.c2 + 1):
            r.cells[(c, t)] = pin
    r.landings[pin] = (lnd.x, t)
    return True
