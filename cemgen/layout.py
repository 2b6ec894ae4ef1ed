"""Cell plan: the columns of both halves, the nets that cross the VDD rail, and the channel
routes; the search over orders, alignments, crossings and straps.

cemgen.order orders the columns of a half, cemgen.channel routes a half's channel, and
cemgen.geometry draws a plan. This module joins them: it finds which gate poly runs through
the VDD rail, builds each half's channel problem, and keeps the narrowest plan that routes.
"""
from __future__ import annotations

import copy
import itertools
from dataclasses import dataclass, field

from . import channel
from .channel import ARRIVE, BOTH, GBOT, GFULL, GTOP, NBOT, PTOP, STRAP, Channel, Route, Term
from .model import RAILS, VDD, VSS, Circuit, Device
from .order import Slot, breaks, column_key, columns_of, fingers_of, given_orders, order_columns
from .template import (CUT, ENDCAP, GATE_L, HALF_H, M1_SP, M2_RAIL_KEEP, N_BOT, N_MAX_TOP, NODE_HW,
                       NTAP_PIECE, PDIFF_GAP_HW,
                       P_MIN_BOT, P_TOP, PITCH, POLY_ACT, PSIDE, PSIDE_FAR, PSIDE_NEAR, PTAB, SITE_W,
                       STEP_PAST, TRACK_HW, TRACK_PITCH, VIA, VIA_END, W_CONTACTED, LayoutError, col_x,
                       cuts, snap, M2_SP, M2_W)

TRACKS = list(range(2 * TRACK_PITCH, HALF_H - TRACK_PITCH, TRACK_PITCH))   # 0.84 to 2.94 um
HALVES = ("lower", "upper")
OTHER = {"lower": "upper", "upper": "lower"}
STRAP_NODES = 6          # full-strip nodes of one half whose strap subsets are all tried; more are refused
LANDING_TRIES = 20_000   # landing search steps for one plan; past it the best choice found so far stands
STRIP_MIN = 350          # Metal1 strip length that meets M1.d at 0.26 um wide
VIA_N = M2_RAIL_KEEP + VIA // 2 + VIA_END       # lowest Via1 centre in a half
VIA_P = HALF_H - VIA_N                           # highest
CROSS_RUN_MAX = 5000     # GatPoly of a drain net's crossing, contact to contact; see drain_runs


# HALF

@dataclass
class Node:
    col: int
    n: str | None
    p: str | None
    n_h: tuple[int, int] = (0, 0)     # finger heights left and right
    p_h: tuple[int, int] = (0, 0)


@dataclass
class Half:
    name: str
    slots: list[Slot]
    shift: int = 0                    # grid columns, even

    def gate_col(self, k: int) -> int:
        return self.shift + 2 * k + 1

    def slot_at(self, c: int) -> Slot | None:
        k, r = divmod(c - self.shift - 1, 2)
        if r or not 0 <= k < len(self.slots):
            return None
        return self.slots[k]

    def last_col(self) -> int:
        return self.shift + 2 * len(self.slots)

    def nodes(self) -> list[Node]:
        out = []
        for k in range(len(self.slots) + 1):
            left = self.slots[k - 1] if k > 0 else None
            right = self.slots[k] if k < len(self.slots) else None
            nd = Node(self.shift + 2 * k, None, None)
            ln, rn = left and left.n, right and right.n
            lp, rp = left and left.p, right and right.p
            if ln or rn:
                nd.n = ln.b if ln else rn.a
                nd.n_h = (ln.w if ln else 0, rn.w if rn else 0)
            if lp or rp:
                nd.p = lp.b if lp else rp.a
                nd.p_h = (lp.w if lp else 0, rp.w if rp else 0)
            out.append(nd)
        return out

    def activ(self) -> tuple[list[tuple[int, int, int]], list[tuple[int, int, int]]]:
        """nFET Activ as (x1, x2, top) and pFET Activ as (x1, x2, bottom), before side tabs."""
        nr, pr = [], []
        for k, s in enumerate(self.slots):
            xg = col_x(self.gate_col(k))
            if s.n:
                nr.append((xg - PITCH, xg + PITCH, N_BOT + s.n.w))
            if s.p:
                pr.append((xg - PITCH, xg + PITCH, P_TOP - s.p.w))
        for nd in self.nodes():
            for row, net, hs in (("n", nd.n, nd.n_h), ("p", nd.p, nd.p_h)):
                if net is not None:
                    out = nr if row == "n" else pr
                    out += [(x1, x2, y2 if row == "n" else y1) for x1, y1, x2, y2 in node_activ(row, nd.col, hs)]
        return nr, pr

    def p_activ_cols(self) -> set[int]:
        cols = {nd.col for nd in self.nodes() if nd.p is not None}
        cols |= {self.gate_col(k) for k, s in enumerate(self.slots) if s.p is not None}
        return cols


def node_activ(row: str, col: int, hs: tuple[int, int]) -> list[tuple[int, int, int, int]]:
    """Activ of a node beyond its fingers' own: the outer half at a run's end, and the wider
    finger's height carried past the centre where the two fingers differ (Act.c)."""
    xc = col_x(col)
    h = max(hs)
    out = []
    if hs[0] == 0:
        out.append((xc - NODE_HW, xc, h))
    elif hs[1] == 0:
        out.append((xc, xc + NODE_HW, h))
    elif hs[0] > hs[1]:
        out.append((xc, xc + STEP_PAST, h))
    elif hs[1] > hs[0]:
        out.append((xc - STEP_PAST, xc, h))
    return [(x1, N_BOT, x2, N_BOT + hh) if row == "n" else (x1, P_TOP - hh, x2, P_TOP) for x1, x2, hh in out]


# CONTACTS

def pdiff_nets(circuit: Circuit, halves: dict[str, Half]) -> dict[str, int]:
    """Nets that pFET Activ alone joins across the VDD rail, by column: no port and no gate, with
    one node in each half, both on the pFET row and in one column."""
    gates = {d.gate for d in circuit.devices()}
    where: dict[str, list[tuple[str, str, int]]] = {}
    for name, h in halves.items():
        for nd in h.nodes():
            for row, net in (("n", nd.n), ("p", nd.p)):
                if net is not None:
                    where.setdefault(net, []).append((name, row, nd.col))
    out = {}
    for net, locs in where.items():
        if net in circuit.ports or net in gates:
            continue
        if len(locs) == 2 and {h for h, _, _ in locs} == set(HALVES) and all(r == "p" for _, r, _ in locs) \
                and locs[0][2] == locs[1][2]:
            out[net] = locs[0][2]
    return out


def pdiff_clear(col: int, width: int) -> bool:
    """A pFET Activ crossing leaves a whole ntap piece at each side of the cell, so that its pSD
    keeps off a neighbour's ntap (pSD.d1, pSD.e, pSD.l beside kit cells)."""
    x = col_x(col)
    return x - PDIFF_GAP_HW >= NTAP_PIECE and width - (x + PDIFF_GAP_HW) >= NTAP_PIECE


def contacted(circuit: Circuit, halves: dict[str, Half]) -> dict[str, set[tuple[str, int]]]:
    """A node is contacted unless it is an inner net met only by its two fingers, or a net that
    pFET Activ alone joins across the VDD rail."""
    gates = {d.gate for d in circuit.devices()}
    bare = pdiff_nets(circuit, halves)
    term: dict[str, int] = {}
    for h in halves.values():
        for s in h.slots:
            for f in (s.n, s.p):
                if f:
                    term[f.a] = term.get(f.a, 0) + 1
                    term[f.b] = term.get(f.b, 0) + 1
    ports = set(circuit.ports)
    out: dict[str, set[tuple[str, int]]] = {}
    for name, h in halves.items():
        got = set()
        for nd in h.nodes():
            for row, net, hs in (("n", nd.n, nd.n_h), ("p", nd.p, nd.p_h)):
                if net is None:
                    continue
                inner = net not in ports and net not in gates and all(hs) and term.get(net, 0) == 2
                if not inner and net not in bare:
                    got.add((row, nd.col))
        out[name] = got
    return out


def strip_span(row: str, hs: tuple[int, int]) -> tuple[int, int]:
    """Metal1 over a node's contact cuts, which sit in the shorter of its two fingers."""
    h = min(x for x in hs if x)
    lo, hi = (N_BOT, N_BOT + h) if row == "n" else (P_TOP - h, P_TOP)
    cs = cuts(lo, hi)
    if not cs:
        raise LayoutError(f"a {row}FET node {h} nm high holds no contact")
    return cs[0], cs[-1] + CUT


def contact_strip(row: str, hs: tuple[int, int], net: str, strapped: bool) -> tuple[int, int, int | None]:
    """A contact strip before the channel: to its rail, around a strap's Via1, at least M1.d long.

    Returns the strip's bottom and top and the strap's Via1 centre, if any.
    """
    lo, hi = strip_span(row, hs)
    if net == (VSS if row == "n" else VDD):
        return (0, hi, None) if row == "n" else (lo, HALF_H, None)
    via = None
    if strapped:
        via = max(VIA_N, (lo + hi) // 2) if row == "n" else min(VIA_P, (lo + hi) // 2)
        via -= via % 5
        lo, hi = min(lo, via - VIA // 2 - VIA_END), max(hi, via + VIA // 2 + VIA_END)
    if hi - lo < STRIP_MIN:
        lo, hi = (lo, lo + STRIP_MIN) if row == "n" else (hi - STRIP_MIN, hi)
    return lo, hi, via


# CROSSINGS

@dataclass(frozen=True)
class Crossing:
    net: str
    col: int
    kind: str            # "through": pFET gates of the net in both halves; "lower", "upper": the
                         # pFET gate of that half runs on into the other; "free": poly alone;
                         # "pdiff": pFET nodes of the net in one column of both halves, joined by Activ


@dataclass
class Links:
    """How the nets meet across the VDD rail, and which gate parts each half contacts."""
    crossings: list[Crossing]
    contact: dict[str, set[tuple[str, int]]]      # half -> {(net, gate column)} contacted there
    arrivals: dict[str, list[tuple[str, int]]]    # half -> poly arriving from the other half


def _gate_parts(h: Half) -> dict[str, list[tuple[str, int]]]:
    out: dict[str, list[tuple[str, int]]] = {}
    for k, s in enumerate(h.slots):
        c = h.gate_col(k)
        if s.n:
            out.setdefault(s.n.gate, []).append(("n", c))
        if s.p:
            out.setdefault(s.p.gate, []).append(("p", c))
    return out


def _node_nets(h: Half, cont: set[tuple[str, int]]) -> set[str]:
    out = set()
    for nd in h.nodes():
        for row, net in (("n", nd.n), ("p", nd.p)):
            if net is not None and net not in RAILS and (row, nd.col) in cont:
                out.add(net)
    return out


def _free_cols(halves: dict[str, Half], lo: int, hi: int) -> list[int]:
    """Gate columns where poly can run through both pFET rows: no pFET Activ beside it."""
    pa = {n: h.p_activ_cols() for n, h in halves.items()}
    out = []
    for c in range(lo | 1, hi + 1, 2):
        if all(not ({c - 1, c, c + 1} & pa[n]) for n in halves):
            if all(halves[n].slot_at(c) is None or halves[n].slot_at(c).p is None for n in halves):
                out.append(c)
    return out


def link_options(circuit: Circuit, halves: dict[str, Half], cont, cmax: int, limit: int = 64,
                 blocked: dict[str, set[str]] | None = None) -> list[Links]:
    """Ways to join each net's two halves, fewest crossings of their own first.

    pFET gates of one net in one column of both halves are one poly line through the VDD rail.
    A net in both halves with no such line needs a crossing: pFET Activ on from its pFET nodes
    in one column of both halves, its pFET gate running on into the other half, or poly alone
    in a column where neither half has pFET Activ. A gate net of one half, met only by one gate
    column, may also take its contact into the other half.
    """
    parts = {n: _gate_parts(h) for n, h in halves.items()}
    nodes = {n: _node_nets(halves[n], cont[n]) for n in halves}
    pa = {n: h.p_activ_cols() for n, h in halves.items()}
    free = _free_cols(halves, 1, cmax)
    pnodes: dict[str, dict[str, set[int]]] = {}
    for n, h in halves.items():
        for nd in h.nodes():
            if nd.p is not None and nd.p not in RAILS:
                pnodes.setdefault(n, {}).setdefault(nd.p, set()).add(nd.col)
        pnodes.setdefault(n, {})
    bare = pdiff_nets(circuit, halves)
    near = sorted(net for net, c in bare.items() if not pdiff_clear(c, width_of(cmax)))
    if near:
        if blocked is not None:
            blocked.setdefault("side", set()).update(near)
        return []
    crossings: list[Crossing] = [Crossing(net, c, "pdiff") for net, c in sorted(bare.items())]
    contact = {n: set() for n in halves}
    choices: list[list[tuple[list[Crossing], set, dict[str, list]]]] = []
    nets = list(dict.fromkeys([*circuit.inputs, *circuit.outputs, *(d.gate for d in circuit.devices()),
                               *nodes["lower"], *nodes["upper"]]))

    def runs_on(n, c):                 # a pFET gate of half n at column c may run into the other half
        o = OTHER[n]
        return not ({c - 1, c, c + 1} & pa[o]) and (halves[o].slot_at(c) is None or halves[o].slot_at(c).p is None)

    for net in nets:
        if net in RAILS:
            continue
        gl, gu = parts["lower"].get(net, []), parts["upper"].get(net, [])
        g = {"lower": gl, "upper": gu}
        in_h = {n: bool(g[n]) or net in nodes[n] for n in halves}
        thru = sorted({c for r, c in gl if r == "p"} & {c for r, c in gu if r == "p"})
        for c in thru:
            crossings.append(Crossing(net, c, "through"))
        piece = {n: {(r, c) for r, c in g[n] if c in thru} for n in halves}
        real = {n: net in nodes[n] or any(p not in piece[n] for p in g[n]) for n in halves}
        for n in halves:
            for r, c in g[n]:
                if (r, c) not in piece[n]:
                    contact[n].add((net, c))
        if in_h["lower"] and in_h["upper"]:
            if thru:
                homes = [n for n in HALVES if real[n]] or ["lower"]
                for c in thru:
                    for n in (homes if c == thru[0] else homes[:1]):
                        contact[n].add((net, c))
                continue
            opts = []
            for c in sorted(pnodes["lower"].get(net, set()) & pnodes["upper"].get(net, set())):
                if pdiff_clear(c, width_of(cmax)):
                    opts.append(([Crossing(net, c, "pdiff")], set(), {}))
            for n in HALVES:
                for r, c in g[n]:
                    if r == "p" and runs_on(n, c):
                        opts.append(([Crossing(net, c, n)], set(), {OTHER[n]: [(net, c)]}))
            for c in free:
                opts.append(([Crossing(net, c, "free")], set(), {"lower": [(net, c)], "upper": [(net, c)]}))
            if not opts:
                if blocked is not None:
                    blocked.setdefault("column", set()).add(net)
                return []
            choices.append(opts[:6])
            continue
        # one half only: a lone gate column may take its contact across
        n = "lower" if in_h["lower"] else "upper"
        cols = {c for _, c in g[n]}
        if net in nodes[n] or len(cols) != 1:
            continue
        c = next(iter(cols))
        if ("p", c) in g[n] and runs_on(n, c):
            choices.append([([], set(), {}), ([Crossing(net, c, n)], {(n, net, c)}, {OTHER[n]: [(net, c)]})])
    out = []
    combos = sorted(itertools.product(*choices), key=lambda pick: sum(len(xs) for xs, _, _ in pick))
    for pick in combos[:limit]:
        cs = list(crossings)
        arr = {n: [] for n in halves}
        con = {n: set(v) for n, v in contact.items()}
        for xs, moved, ar in pick:
            cs += xs
            for n, net, c in moved:
                con[n].discard((net, c))
            for n, lst in ar.items():
                arr[n] += lst
        cols = [x.col for x in cs if x.kind != "through"]
        if len(set(cols)) < len(cols) or set(cols) & {x.col for x in cs if x.kind == "through"}:
            continue
        out.append(Links(cs, con, arr))
    return out


def drain_runs(plan: "Plan") -> list[tuple[str, int, int]]:
    """GatPoly length of each crossing of a drain net, as (net, column, nm).

    A drain net is one with source or drain diffusion in both halves, such as the output or
    an inner node of a stage on both halves. Its crossing puts the poly's resistance in series
    with the devices of one half (0.13 um wide, so about 7.7 squares a micron). The run is
    counted along the poly from the VDD rail down to where it meets Metal1 or a gate in each
    half: the pad on that column, else the GatPoly bar on it (and the bar's length), else the
    half's own pFET gate, whose top is P_TOP. A net that only drives gates across is left out.
    """
    diff = {}
    for name, h in plan.halves.items():
        diff[name] = {n for s in h.slots for f in (s.n, s.p) if f is not None for n in (f.a, f.b)} - set(RAILS)
    drains = diff["lower"] & diff["upper"]
    out = []
    for x in plan.links.crossings:
        if x.net not in drains or x.kind == "pdiff":
            continue
        run = 0
        for name in HALVES:
            r = plan.routes[name]
            pad = [r.tracks[p.track] for p in r.pads if p.net == x.net and p.gate == x.col]
            bar = [(r.tracks[t], abs(c2 - c1) * PITCH) for n, c1, c2, t in r.bars
                   if n == x.net and x.col in (c1, c2)]
            if pad:
                run += HALF_H - max(pad)
            elif bar:
                y, length = max(bar)
                run += HALF_H - y + length
            else:
                run += HALF_H - P_TOP
        out.append((x.net, x.col, run))
    return out


# CHANNEL PROBLEM OF A HALF

def pside_rects(half: Half, width: int) -> list[tuple[str, int, int, int, int]]:
    """pFET Activ added at a side: 0.105 to 0.18 um from it or 0.56 um or more (design review O3).

    Magic grows pSD 0.18 um past pFET Activ but 0.30 um past a gate, while a kit cell draws
    pSD level from side to side; a tab of Activ at the end node keeps our pSD level too, so
    that no pSD notch forms against a kit neighbour. Rectangles as (net, x1, y1, x2, y2).
    """
    out = []
    pnodes = [nd for nd in half.nodes() if nd.p is not None]
    if not pnodes:
        return out
    for nd, side in ((pnodes[0], "left"), (pnodes[-1], "right")):
        xc = col_x(nd.col)
        h = max(nd.p_h)
        if side == "left":
            edge, gap = xc - NODE_HW, xc - NODE_HW
        else:
            edge, gap = xc + NODE_HW, width - (xc + NODE_HW)
        if PSIDE_NEAR[1] < gap < PSIDE_FAR:
            # a node one column in from a side: its Activ runs on to PSIDE from that side
            edge, gap = (width - PSIDE, PSIDE) if side == "right" else (PSIDE, PSIDE)
            out.append((nd.p, min(xc, edge), P_TOP - h, max(xc, edge), P_TOP))
        if gap > PSIDE_NEAR[1]:
            continue
        inner = xc + PITCH - GATE_L // 2 - POLY_ACT if side == "left" else xc - PITCH + GATE_L // 2 + POLY_ACT
        x1, x2 = sorted((edge, inner))
        out.append((nd.p, x1, P_TOP - h - PTAB, x2, P_TOP + PTAB))
    return out


def build_channel(circuit: Circuit, h: Half, cont: set[tuple[str, int]], links: Links,
                  straps: set[tuple[str, int]], cmax: int, name: str,
                  tracks_given: dict[str, int] | None = None, splits: set[tuple[str, int]] = frozenset()) -> Channel:
    nr, pr = h.activ()
    activ = [(x1, N_BOT, x2, top) for x1, x2, top in nr] + [(x1, bot, x2, P_TOP) for x1, x2, bot in pr]
    activ += [r[1:] for r in pside_rects(h, width_of(cmax))]
    terms: list[Term] = []
    fixed: dict[tuple[int, int], str] = {}
    pins = set(circuit.inputs) | set(circuit.outputs)
    nodes = h.nodes()
    both: dict[int, str] = {}
    for nd in nodes:
        if nd.n is not None and nd.n == nd.p and nd.n not in RAILS and \
                ("n", nd.col) in cont and ("p", nd.col) in cont:
            both[nd.col] = nd.n
    for nd in nodes:
        for row, net, hs in (("n", nd.n, nd.n_h), ("p", nd.p, nd.p_h)):
            if net is None or (row, nd.col) not in cont:
                continue
            if net in RAILS and net != (VSS if row == "n" else VDD):
                raise LayoutError(f"{name}: {net} on the {row}FET row at column {nd.col}")
            try:
                lo, hi, _ = contact_strip(row, hs, net, (net, nd.col) in straps)
            except LayoutError as e:
                raise LayoutError(f"{name}: {e} at column {nd.col}") from None
            for t, y in enumerate(TRACKS):
                if y - TRACK_HW < hi + M1_SP and y + TRACK_HW > lo - M1_SP:
                    fixed[(nd.col, t)] = net
            if net in RAILS:
                continue
            if both.get(nd.col) == net and (net, nd.col) not in splits:
                if row == "n":
                    kind = STRAP if (net, nd.col) in straps else BOTH
                    terms.append(Term(net, nd.col, kind))
                    if kind == BOTH:
                        for t in range(len(TRACKS)):
                            fixed[(nd.col, t)] = net
                continue
            terms.append(Term(net, nd.col, NBOT if row == "n" else PTOP))
    # GATES
    poly: list[tuple[str, int, int, int, int]] = []
    runs = {x.col for x in links.crossings if x.kind in ("through", h.name)}
    for k, s in enumerate(h.slots):
        c = h.gate_col(k)
        x1, x2 = col_x(c) - GATE_L // 2, col_x(c) + GATE_L // 2
        ptop = HALF_H if c in runs else P_TOP + ENDCAP
        ncon = s.n is not None and (s.n.gate, c) in links.contact[h.name]
        pcon = s.p is not None and (s.p.gate, c) in links.contact[h.name]
        if s.n and s.p and s.n.gate == s.p.gate:
            poly.append((s.n.gate, x1, N_BOT - ENDCAP, x2, ptop))
            if ncon or pcon:
                terms.append(Term(s.n.gate, c, GFULL))
            continue
        if s.n:
            top = N_BOT + s.n.w + ENDCAP
            poly.append((s.n.gate, x1, N_BOT - ENDCAP, x2, top))
            if ncon:
                terms.append(Term(s.n.gate, c, GBOT, top))
        if s.p:
            bot = P_TOP - s.p.w - ENDCAP
            poly.append((s.p.gate, x1, bot, x2, ptop))
            if pcon:
                terms.append(Term(s.p.gate, c, GTOP, bot))
    for net, c in links.arrivals[h.name]:
        terms.append(Term(net, c, ARRIVE, HALF_H))
    present = {t.net for t in terms}
    return Channel(name, list(TRACKS), 0, cmax, terms, fixed, activ, poly,
                   pins & present, dict(tracks_given or {}))


# CELL PLAN

@dataclass
class Plan:
    circuit: Circuit
    halves: dict[str, Half]
    routes: dict[str, Route]
    links: Links
    contacted: dict[str, set[tuple[str, int]]]
    straps: set[tuple[str, int]]
    width: int
    channels: dict[str, Channel] = field(default_factory=dict)
    splits: set[tuple[str, int]] = field(default_factory=set)


def width_of(cmax: int) -> int:
    right = col_x(cmax) + NODE_HW + PSIDE
    return -(-right // SITE_W) * SITE_W


def score(plan: Plan) -> tuple:
    """Narrowest first, then fewest breaks, straps, crossings and trunk columns."""
    brk = sum(breaks(h.slots) for h in plan.halves.values())
    cross = sum(x.kind != "through" for x in plan.links.crossings)
    trunk = sum(c2 - c1 for r in plan.routes.values() for _, c1, c2, _ in r.segs)
    m2 = len(plan.straps) + sum(len(r.m2_rows) for r in plan.routes.values())
    return (plan.width, brk, m2, cross, trunk)


def _both_nodes(halves, cont) -> list[tuple[str, int, str]]:
    out = []
    for name, h in halves.items():
        for nd in h.nodes():
            if nd.n is not None and nd.n == nd.p and nd.n not in RAILS and \
                    ("n", nd.col) in cont[name] and ("p", nd.col) in cont[name]:
                out.append((name, nd.col, nd.n))
    return out


def try_place(circuit: Circuit, halves: dict[str, Half], cmax: int,
              tracks_given: dict[str, dict[str, int]] | None = None,
              blocked: dict[str, set[str]] | None = None) -> Plan | None:
    """The best routed plan for these columns, over crossings and the joining of full-column nodes.

    A node with the nFET and the pFET contact of one net in one column is split (each strip to
    its own trunk, the net joined through its other terminals), joined by a Metal1 strip across
    the channel, or by a Metal2 strap. Each half is searched on its own, fewest straps first.
    """
    cont = contacted(circuit, halves)
    width = width_of(cmax)
    both = _both_nodes(halves, cont)
    for name in HALVES:
        mine = [b for b in both if b[0] == name]
        if len(mine) > STRAP_NODES:
            raise LayoutError(f"{circuit.name}: {len(mine)} nodes of the {name} half with nFET and pFET "
                              f"contacts in one column, more than the {STRAP_NODES} whose straps are tried")
    best = None
    for links in link_options(circuit, halves, cont, cmax, blocked=blocked):
        chans, routes, straps, splits = {}, {}, set(), set()
        for name in HALVES:
            got = _place_half(circuit, halves[name], cont[name], links, cmax,
                              [b for b in both if b[0] == name], (tracks_given or {}).get(name))
            if got is None:
                break
            chans[name], routes[name], st, sp = got
            straps |= {(name, c) for c in st}
            splits |= {(name, c) for c in sp}
        else:
            plan = _land(circuit, halves, cont, links, straps, splits, cmax, width, chans, routes)
            if plan is None:
                continue
            long = [f"{net} at column {c} ({run / 1000:.2f} um)" for net, c, run in drain_runs(plan)
                    if run > CROSS_RUN_MAX]
            if long:
                if blocked is not None:
                    blocked.setdefault("run", set()).update(long)
                continue
            if best is None or score(plan) < score(best):
                best = plan
    return best


def _place_half(circuit, h: Half, cont, links, cmax, nodes, tracks_given):
    """The channel and route of one half with the fewest straps, and the straps' and splits' columns."""
    for k in range(0, len(nodes) + 1):
        for pick in itertools.combinations(nodes, k):
            st = {c for _, c, _ in pick}
            for split in (True, False):
                sp = {c for _, c, _ in nodes if c not in st} if split else set()
                ch = build_channel(circuit, h, cont, links, {(_net_at(h, c), c) for c in st}, cmax,
                                   f"{circuit.name} {h.name}", tracks_given, {(_net_at(h, c), c) for c in sp})
                r = _route_half(ch, st)
                if r is not None:
                    return ch, r, st, sp
                if not nodes or k == len(nodes):
                    break
    return None


def _land(circuit, halves, cont, links, straps, splits, cmax, width, chans, routes) -> Plan | None:
    """Every pin lands in some half; a pin that lands in neither, its gates joined by poly alone,
    then gets a contact of its own in the first half that can hold one."""
    pins = set(circuit.inputs) | set(circuit.outputs)
    present = {t.net for ch in chans.values() for t in ch.terms}
    if pins - present:
        return None
    for pin in sorted(pins):
        if any(pin in r.landings for r in routes.values()):
            continue
        for name in HALVES:
            if pin not in chans[name].pins:
                continue
            chans[name].pin_pads.add(pin)
            r = _route_half(chans[name], {c for hn, c in straps if hn == name})
            if r is not None and pin in r.landings:
                routes[name] = r
                break
            chans[name].pin_pads.discard(pin)
        else:
            return None
    return choose_landings(Plan(circuit, halves, routes, links, cont, set(straps), width, chans, set(splits)))


# PIN ACCESS
V1_SP = 220              # V1.b: the router's Via1 to any Via1 of the cell (the LEF lists them as OBS)


def _pad_clear(x: int, y: int, net: str, m2: list, cuts: list, width: int) -> bool:
    """A router's Via1 at (x, y) and its Metal2 pad keep V1.b from the cell's Via1, M2.b from other
    nets' Metal2, the rail keep-out, and off the cell's side tracks (a neighbour's pin may take them)."""
    if not SITE_W <= x <= width - SITE_W or not VIA_N <= y <= VIA_P:
        return False

    def near(box, rects, gap, same_ok):
        return any(not (same_ok and r.net == net) and not channel.apart(box, (r.x1, r.y1, r.x2, r.y2), gap)
                   for r in rects)

    cut = (x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
    pad = (x - M2_W // 2, y - VIA // 2 - VIA_END, x + M2_W // 2, y + VIA // 2 + VIA_END)
    return not near(cut, cuts, V1_SP, False) and not near(pad, m2, M2_SP, True)


def choose_landings(plan: Plan) -> Plan | None:
    """Give every pin a place that a router can reach beside the others: a Via1 landing clear of
    the cell's Metal2 and Via1 and off the side tracks, no two pins of a half on one Metal2 track;
    or the pin's own Metal2, where it has some. Pins of different halves share a track only where
    nothing else fits. None if no choice works."""
    from .geometry import half_rects
    cands: dict[str, list[tuple[str, channel.Landing | None]]] = {}
    for name in HALVES:
        r = plan.routes[name]
        drawn = half_rects(plan, name)
        m2 = [x for x in drawn if x.layer == "metal2"]
        cuts = [x for x in drawn if x.layer == "via1"]
        for pin, opts in r.landing_options.items():
            for o in opts:
                if _pad_clear(o.x, r.tracks[o.track], pin, m2, cuts, plan.width):
                    cands.setdefault(pin, []).append((name, o))
            # reached on its own Metal2, the pin's label needs Metal1 that does not grow
            if any(x.net == pin for x in m2) and any(not o.growth for o in opts):
                cands.setdefault(pin, []).append((name, None))
    for pin in cands:
        cands[pin].sort(key=lambda c: c[1].growth if c[1] is not None else 0)
    pins = sorted(set(plan.circuit.inputs) | set(plan.circuit.outputs), key=lambda p: (len(cands.get(p, [])), p))
    if any(p not in cands for p in pins):
        return None
    best, steps = None, 0

    def cost(pick):
        xs = [(n, o.x) for n, o in pick.values() if o is not None]
        shared = len(xs) - len({x for _, x in xs})
        return shared, sum(o.growth for _, o in pick.values() if o is not None), xs

    def clash(name, o, pick):
        for n, q in pick.values():
            if q is None or n != name:
                continue
            if q.x == o.x:
                return True
            if q.track == o.track and q.growth + o.growth and q.c1 - 1 <= o.c2 and o.c1 <= q.c2 + 1:
                return True
        return False

    def rec(i, pick):
        nonlocal best, steps
        steps += 1
        if steps > LANDING_TRIES:
            return
        if i == len(pins):
            if best is None or cost(pick) < cost(best):
                best = dict(pick)
            return
        for name, o in cands[pins[i]]:
            if o is not None and clash(name, o, pick):
                continue
            pick[pins[i]] = (name, o)
            rec(i + 1, pick)
            del pick[pins[i]]

    rec(0, {})
    if best is None:
        return None
    routes = {name: copy.deepcopy(r) for name, r in plan.routes.items()}
    for r in routes.values():
        r.landings = {}
    for pin, (name, o) in sorted(best.items()):
        if o is None:
            # reached on its Metal2; the label goes on Metal1 that does not grow (cands made sure of one)
            o = next(q for q in routes[name].landing_options[pin] if not q.growth)
        if not channel.apply_landing(routes[name], pin, o):
            return None
    for r in routes.values():
        r.segs.sort(key=lambda x: (x[3], x[1], x[0]))
    plan.routes = routes
    return plan


def _route_half(ch: Channel, strap_cols: set[int]) -> Route | None:
    """Route a channel; failing that, join one-row nets with Metal2 over their row, one and then all."""
    by_net = channel.terms_by_net(ch)
    rows = [net for net, cols in by_net.items() if channel.row_only(cols) and net not in ch.pins
            and not any(min(cols) - 2 <= c <= max(cols) + 2 for c in strap_cols)]
    tries = [set()] + [{net} for net in rows] + ([set(rows)] if len(rows) > 1 else [])
    for m2 in tries:
        if not m2_rows_apart({net: by_net[net] for net in m2}):
            continue
        ch.m2_rows = m2
        r = channel.route(ch) or channel.route(ch, top_down=True)
        if r is not None:
            return r
    ch.m2_rows = set()
    return None


def m2_rows_apart(nets: dict[str, dict]) -> bool:
    """Metal2 lines over one row, one a net, each from its first to its last column, must not meet:
    two nets of one row whose columns overlap would share the row's Metal2 track (a short)."""
    spans = sorted((channel.row_only(cols), min(cols), max(cols), net) for net, cols in nets.items())
    return all(not (a[0] == b[0] and b[1] <= a[2] + 1) for a, b in zip(spans, spans[1:]))


def _net_at(h: Half, c: int) -> str:
    for nd in h.nodes():
        if nd.col == c:
            return nd.n
    raise LayoutError(f"no node at column {c}")


# SEARCH

SPLITS_MAX = 256         # ways to share the columns of stages on both halves; more are refused


def _stage_devices(circuit: Circuit, half: str) -> list[Device]:
    return [d for s in circuit.stages if s.half == half for d in s.devices]


def _limits(devs: list[Device]) -> list[tuple[int, int]]:
    """Finger height limits to try for one half: one finger each first, then folded."""
    if not devs:
        return [(0, 0)]
    wn = max([snap(d.w) for d in devs if d.kind == "nmos"], default=0)
    wp = max([snap(d.w) for d in devs if d.kind == "pmos"], default=0)
    out = []
    for s in range(1, 5):
        nmax = min(N_MAX_TOP - N_BOT, -(-wn // s) if wn else 10_000)
        pmax = min(P_TOP - P_MIN_BOT, -(-wp // s) if wp else 10_000)
        if min(nmax, pmax) < W_CONTACTED:
            break
        if (nmax, pmax) not in out:
            out.append((nmax, pmax))
    return out


def splits(shared: list[Slot], name: str = "", most: int = SPLITS_MAX) -> list[tuple[list[Slot], list[Slot]]]:
    """Every way to share the columns of stages on both halves between the lower and the upper
    half, as (lower, upper), one per pair of column multisets: fingers of one device are
    interchangeable, so parallel fingers, parallel branches and series groups all come out as
    columns that go one way or the other. Fewest columns moved off the lower half first."""
    kinds: dict[tuple, list[Slot]] = {}
    for s in shared:
        kinds.setdefault(column_key(s), []).append(s)
    groups = list(kinds.values())
    count = 1
    for g in groups:
        count *= len(g) + 1
    if count > most:
        raise LayoutError(f"{name}: {count} ways to share the columns of stages on both halves, "
                          f"more than the {most} that are tried")
    out = []
    for pick in itertools.product(*[range(len(g) + 1) for g in groups]):
        lower = [s for g, k in zip(groups, pick) for s in g[:k]]
        upper = [s for g, k in zip(groups, pick) for s in g[k:]]
        out.append((lower, upper))
    out.sort(key=lambda lu: len(lu[1]))
    return out


def plan_cell(circuit: Circuit, given: dict | None = None, source: str = "") -> Plan:
    if given:
        return _plan_given(circuit, given, source)
    devs = {h: _stage_devices(circuit, h) for h in HALVES}
    shared = _stage_devices(circuit, "both")
    best: Plan | None = None
    tried = 0
    blocked: dict[str, set[str]] = {}
    orders_of: dict[tuple, list[list[Slot]]] = {}

    def orders(cols: list[Slot], h: str) -> list[list[Slot]]:
        """The search's orders and their mirror images, which put other nets at the halves' ends."""
        k = (h, tuple(sorted(map(repr, cols))))
        if k not in orders_of:
            got = order_columns(cols, f"{circuit.name} {h}")
            for o in list(got):
                back = [Slot(s.n and s.n.flip(), s.p and s.p.flip()) for s in reversed(o)]
                if back not in got:
                    got.append(back)
            orders_of[k] = got
        return orders_of[k]

    for ll in _limits(devs["lower"] + shared):
        for lu in _limits(devs["upper"] + shared):
            try:
                own = {"lower": columns_of(devs["lower"], *ll) if devs["lower"] else [],
                       "upper": columns_of(devs["upper"], *lu) if devs["upper"] else []}
                lim = (min(ll[0], lu[0]), min(ll[1], lu[1]))
                both = columns_of(shared, *lim) if shared else []
            except LayoutError:
                continue
            try:
                shares = splits(both, circuit.name)
            except LayoutError as e:
                blocked.setdefault("shares", set()).add(str(e).removeprefix(f"{circuit.name}: "))
                tried += 1
                continue
            # the evenest shares first, as they bound the width of the rest soonest
            shares.sort(key=lambda lu: (max(len(own["lower"]) + len(lu[0]), len(own["upper"]) + len(lu[1])),
                                        len(lu[1])))
            for lower, upper in shares:
                cols = {"lower": own["lower"] + lower, "upper": own["upper"] + upper}
                tried += 1
                # a later share must be narrower than the best plan so far: each half spans
                # two grid columns a column
                if best is not None and width_of(2 * max(len(cols["lower"]), len(cols["upper"]))) >= best.width:
                    continue
                got = {h: orders(cols[h], h) for h in HALVES}
                cand = _aligned(circuit, got, best.width - 1 if best else None, blocked)
                if cand and (best is None or score(cand) < score(best)):
                    best = cand
        if best is not None:
            break
    if best is None:
        why = _why(blocked)
        raise LayoutError(f"{circuit.name}: no placement routes ({tried} finger limits and shares tried){why}")
    return best


def _why(blocked: dict[str, set[str]]) -> str:
    out = "".join(f"; {x}" for x in sorted(blocked.get("shares", ())))
    if blocked.get("column"):
        out += f"; no free column to cross the VDD rail for {', '.join(sorted(blocked['column']))}"
    if blocked.get("side"):
        out += (f"; a pFET Activ crossing too near a side of the cell for "
                f"{', '.join(sorted(blocked['side']))}")
    if blocked.get("run"):
        out += (f"; a drain net's GatPoly crossing over {CROSS_RUN_MAX / 1000:.3f} um: "
                f"{', '.join(sorted(blocked['run']))}")
    return out


PAD_COLS = 3             # grid columns left empty at a side, for a crossing beside both halves' devices


def _aligned(circuit, orders, limit, blocked: dict[str, set[str]] | None = None) -> Plan | None:
    """The best plan over these orders, the offset of the halves, and empty columns at either side."""
    cands = []
    for ol in orders["lower"]:
        for ou in orders["upper"]:
            nl, nu = len(ol), len(ou)
            for shift in range(-2 * nu - 2, 2 * nl + 4):
                lo = min(0, shift)
                cmax = max(2 * nl, shift + 2 * nu) - lo
                for left in range(PAD_COLS + 1):
                    for right in range(PAD_COLS + 1 - left):
                        cands.append((cmax + left + right, abs(shift) + left + right, ol, ou, shift, left,
                                      left + right))
    cands.sort(key=lambda c: (width_of(c[0]), c[1]))
    best = None
    for cmax, _, ol, ou, shift, left, pad in cands:
        w = width_of(cmax)
        if (best is not None and w > best.width) or (limit is not None and w > limit):
            break
        if pad and best is not None:
            continue                    # empty side columns only where no plan of that width routes
        lo = min(0, shift)
        halves = {"lower": Half("lower", ol, left - lo), "upper": Half("upper", ou, left + shift - lo)}
        plan = try_place(circuit, halves, cmax, blocked=blocked)
        if plan is not None and (best is None or score(plan) < score(best)):
            best = plan
    return best


# GIVEN LAYOUT

LAYOUT_KEYS = ("lower", "upper", "tracks")


def _plan_given(circuit: Circuit, given: dict, source: str) -> Plan:
    from .spec import SpecError
    for k in given:
        if k not in LAYOUT_KEYS:
            raise SpecError(source, f"layout.{k}", f"unknown key, expected one of {', '.join(LAYOUT_KEYS)}")
    entries = {}
    for h in HALVES:
        entries[h] = given.get(h, [])
        if not isinstance(entries[h], list) or not all(isinstance(e, str) for e in entries[h]):
            raise SpecError(source, f"layout.{h}", f"expected a list of column strings, got {entries[h]!r}")

    def fingers(devs):
        return [f for d in devs for f in fingers_of(d, N_MAX_TOP - N_BOT if d.kind == "nmos" else P_TOP - P_MIN_BOT)]

    shared = fingers(_stage_devices(circuit, "both"))
    try:
        lower = given_orders(fingers(_stage_devices(circuit, "lower")), entries["lower"],
                             f"{circuit.name} lower", spare=shared)
    except LayoutError as e:
        raise SpecError(source, "layout.lower", str(e)) from None
    pairs, why = [], ""
    for i, lf in enumerate(lower):
        left = list(shared)
        for s in lf:
            for f in (s.n, s.p):
                hit = next((g for g in left if f is not None and (g.dev, g.w) == (f.dev, f.w)), None)
                if hit is not None:
                    left.remove(hit)
        try:
            upper = given_orders(fingers(_stage_devices(circuit, "upper")) + left, entries["upper"],
                                 f"{circuit.name} upper")
        except LayoutError as e:
            why = str(e)
            continue
        pairs += [((i, j), lf, uf) for j, uf in enumerate(upper)]
    if not pairs:
        raise SpecError(source, "layout.upper", why)
    pairs.sort(key=lambda p: (sum(p[0]), p[0]))
    halves = {"lower": Half("lower", pairs[0][1], 0), "upper": Half("upper", pairs[0][2], 0)}
    tracks: dict[str, dict[str, int]] = {h: {} for h in HALVES}
    raw = given.get("tracks", {})
    if not isinstance(raw, dict):
        raise SpecError(source, "layout.tracks", f"expected a table of net = y in um, got {raw!r}")
    for h in HALVES:
        nets = {n for s in halves[h].slots for f in (s.n, s.p) if f for n in (f.gate, f.a, f.b)}
        for net, y in raw.get(h, {}).items() if isinstance(raw.get(h), dict) else []:
            if net not in nets or net in RAILS:
                raise SpecError(source, f"layout.tracks.{h}.{net}",
                                f"expected a signal net of the {h} half's devices, got {net}")
            ynm = snap(y) if isinstance(y, (int, float)) and not isinstance(y, bool) else None
            if ynm not in TRACKS:
                raise SpecError(source, f"layout.tracks.{h}.{net}",
                                f"expected the y of a channel track in um "
                                f"({', '.join(f'{t / 1000:.2f}' for t in TRACKS)}), got {y!r}")
            tracks[h][net] = TRACKS.index(ynm)
        if h in raw and not isinstance(raw[h], dict):
            raise SpecError(source, f"layout.tracks.{h}", f"expected a table of net = y in um, got {raw[h]!r}")
    for k in raw:
        if k not in HALVES:
            raise SpecError(source, f"layout.tracks.{k}", "expected lower or upper")
    blocked: dict[str, set[str]] = {}
    for _, lf, uf in pairs:
        halves = {"lower": Half("lower", lf, 0), "upper": Half("upper", uf, 0)}
        cmax = max(h.last_col() for h in halves.values())
        plan = try_place(circuit, halves, cmax, tracks, blocked=blocked)
        if plan is not None:
            return plan
    why = _why(blocked)
    raise LayoutError(f"{circuit.name}: the given [layout] does not route in any of {len(pairs)} fillings "
                      f"of its columns{why}")


# REPORT

def report(plan: Plan) -> str:
    c = plan.circuit
    lines = [f"# generated by cemgen.layout for {c.name}",
             f"width {plan.width / 1000:.2f} um ({plan.width // SITE_W} sites), height 7.56 um"]
    for name in HALVES:
        h, r = plan.halves[name], plan.routes[name]
        lines.append(f"{name}: {len(h.slots)} slots from column {h.shift}, {breaks(h.slots)} empty, "
                     f"{len({t for *_, t in r.segs})} of {len(r.tracks)} tracks used")
        for k, s in enumerate(h.slots):
            parts = [f"  col {h.gate_col(k):2d}"]
            for f in (s.n, s.p):
                parts.append(f"{f.gate:6s} {f.dev} {f.a}|{f.b} w={f.w / 1000:.3f}" if f else "-")
            lines.append("  ".join(parts))
        for net, c1, c2, t in r.segs:
            lines.append(f"  trunk {net} columns {c1}-{c2} at y {r.tracks[t] / 1000:.2f}")
        for pad in r.pads:
            hung = f" hung on column {pad.gate}" if pad.col != pad.gate else ""
            lines.append(f"  gate contact {pad.net} column {pad.col}{hung} at y {r.tracks[pad.track] / 1000:.2f}")
        for net, c1, c2, t in r.bars:
            lines.append(f"  GatPoly bar {net} columns {c1}-{c2} at y {r.tracks[t] / 1000:.2f}")
        for net, col, ts in r.straps:
            lines.append(f"  Metal2 strap {net} column {col}")
        for net, row, cols in r.m2_rows:
            lines.append(f"  Metal2 {net} over the {row}FET row, columns {cols}")
    for st in c.stages:
        if st.half != "both":
            continue
        devs = {d.name for d in st.devices}
        for name in HALVES:
            got: dict[str, int] = {}
            for s in plan.halves[name].slots:
                for f in (s.n, s.p):
                    if f is not None and f.dev in devs:
                        got[f.dev] = got.get(f.dev, 0) + 1
            held = ", ".join(f"{d} x{k}" if k > 1 else d for d, k in sorted(got.items())) or "nothing"
            lines.append(f"stage {st.out} on both halves: {name} holds {held}")
    for x in plan.links.crossings:
        layer = "pFET Activ" if x.kind == "pdiff" else "GatPoly"
        lines.append(f"{layer} {x.net} crosses the VDD rail at column {x.col} ({x.kind})")
    for net, col, run in drain_runs(plan):
        lines.append(f"GatPoly run of drain net {net} at column {col}: {run / 1000:.2f} um "
                     f"(at most {CROSS_RUN_MAX / 1000:.2f})")
    return "\n".join(lines) + "\n"
