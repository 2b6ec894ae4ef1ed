"""Rectangles of a routed plan: devices, contacts, strips, trunks, poly, straps and the template."""
from __future__ import annotations

from .layout import HALVES, VIA_N, VIA_P, Half, Plan, contact_strip, node_activ, pside_rects
from .model import RAILS, VDD, VSS
from .template import (CELL_H, CUT, CUT_ENC, HALF_H, M2_W, NTAP_GAP_HW, NW_HI, NW_LO, NW_SIDE, N_BOT,
                       NTAP_PIECE, PDIFF_CROSS_HW, PDIFF_GAP_HW,
                       P_TOP, PITCH, POLY_SP, RAIL_HW, SITE_W, STRIP_HW, TAP_CUT_X0, TAP_HW, TRACK_HW, V1_SP, VIA,
                       VIA_END, Drawn, LayoutError, Rect, col_x, cuts)


def draw(plan: Plan) -> Drawn:
    out = Drawn(plan.circuit.name, plan.width)
    for name in HALVES:
        rects: list[Rect] = []
        _draw_half(plan, plan.halves[name], rects)
        if name == "upper":
            rects = [r.mirrored() for r in rects]
        out.rects += rects
    _draw_template(plan, out)
    _check_sides(out)
    return out


def half_rects(plan: Plan, name: str) -> list[Rect]:
    """The rectangles of one half in its own frame (the upper half not mirrored)."""
    rects: list[Rect] = []
    _draw_half(plan, plan.halves[name], rects)
    return rects


def _row(plan: Plan, half: Half):
    for nd in half.nodes():
        for row, net, hs in (("n", nd.n, nd.n_h), ("p", nd.p, nd.p_h)):
            if net is not None:
                yield nd, row, net, hs


def _draw_half(plan: Plan, half: Half, R: list[Rect]):
    name = half.name
    route = plan.routes[name]
    tracks = route.tracks
    # ACTIV
    for k, s in enumerate(half.slots):
        xg = col_x(half.gate_col(k))
        for f, layer in ((s.n, "ndiff"), (s.p, "pdiff")):
            if f is None:
                continue
            y1, y2 = (N_BOT, N_BOT + f.w) if f.kind == "nmos" else (P_TOP - f.w, P_TOP)
            R.append(Rect(layer, xg - PITCH, y1, xg + PITCH, y2, ""))
    for nd, row, net, hs in _row(plan, half):
        for x1, y1, x2, y2 in node_activ(row, nd.col, hs):
            R.append(Rect("ndiff" if row == "n" else "pdiff", x1, y1, x2, y2, net))
    R.extend(Rect("pdiff", x1, y1, x2, y2, net) for net, x1, y1, x2, y2 in pside_rects(half, plan.width))
    # CONTACTS AND STRIPS
    straps = {c for hn, c in plan.straps if hn == name}
    strap_y: dict[tuple[str, int], int] = {}
    strips: dict[tuple[str, int], list] = {}
    for nd, row, net, hs in _row(plan, half):
        if (row, nd.col) not in plan.contacted[name]:
            continue
        xc = col_x(nd.col)
        h = min(x for x in hs if x)
        lo, hi = (N_BOT, N_BOT + h) if row == "n" else (P_TOP - h, P_TOP)
        for y in cuts(lo, hi):
            R.append(Rect("ndc" if row == "n" else "pdc", xc - CUT // 2, y, xc + CUT // 2, y + CUT, net))
        y1, y2, via = contact_strip(row, hs, net, nd.col in straps)
        if via is not None:
            strap_y[(row, nd.col)] = via
        reach = route.reach.get((row, nd.col))
        if reach is not None:
            ty = tracks[reach[1]]
            y1, y2 = (y1, max(y2, ty + TRACK_HW)) if row == "n" else (min(y1, ty - TRACK_HW), y2)
        strips[(row, nd.col)] = [y1, y2, net]
    # METAL2 OVER A ROW
    for net, row, cols in route.m2_rows:
        spans = [strips[(row, c)] for c in cols]
        lo = max(sp[0] for sp in spans) + VIA // 2 + VIA_END
        hi = min(sp[1] for sp in spans) - VIA // 2 - VIA_END
        y = (lo + hi) // 2
        y -= y % 5
        y = min(max(y, VIA_N), VIA_P)
        for c in cols:
            sp = strips[(row, c)]
            sp[0], sp[1] = min(sp[0], y - VIA // 2 - VIA_END), max(sp[1], y + VIA // 2 + VIA_END)
            xc = col_x(c)
            R.append(Rect("via1", xc - M2_W // 2, y - M2_W // 2, xc + M2_W // 2, y + M2_W // 2, net))
        x1, x2 = col_x(cols[0]) - VIA // 2 - VIA_END, col_x(cols[-1]) + VIA // 2 + VIA_END
        R.append(Rect("metal2", x1, y - M2_W // 2, x2, y + M2_W // 2, net))
    for (row, c), (y1, y2, net) in strips.items():
        xc = col_x(c)
        R.append(Rect("metal1", xc - STRIP_HW, y1, xc + STRIP_HW, y2, net))
    # STRAPS: Metal2 from the nFET contact to the pFET contact, Via1 at each trunk
    for net, c, ts in route.straps:
        xc = col_x(c)
        ys = [strap_y[("n", c)], strap_y[("p", c)]]
        for t in ts:
            # a trunk closer than V1.b to a node's Via1 (a device tall enough to reach the track) is met by
            # the node's strip in Metal1, carried on to the track where it stops short, and gets no Via1
            near = [row for row in ("n", "p") if abs(tracks[t] - strap_y[(row, c)]) < VIA + V1_SP]
            if not near:
                ys.append(tracks[t])
                continue
            y1, y2, _ = strips[(near[0], c)]
            lo, hi = min(y1, tracks[t] - TRACK_HW), max(y2, tracks[t] + TRACK_HW)
            R.append(Rect("metal1", xc - STRIP_HW, lo, xc + STRIP_HW, hi, net))
        for y in ys:
            R.append(Rect("via1", xc - M2_W // 2, y - M2_W // 2, xc + M2_W // 2, y + M2_W // 2, net))
        R.append(Rect("metal2", xc - M2_W // 2, min(ys) - VIA // 2 - VIA_END,
                      xc + M2_W // 2, max(ys) + VIA // 2 + VIA_END, net))
    strap_ends = {(c, t) for _, c, ts in route.straps for t in ts}
    # TRUNKS
    for net, c1, c2, t in route.segs:
        y = tracks[t]
        x1 = col_x(c1) - STRIP_HW - (15 if (c1, t) in strap_ends else 0)
        x2 = col_x(c2) + STRIP_HW + (15 if (c2, t) in strap_ends else 0)
        R.append(Rect("metal1", x1, y - TRACK_HW, x2, y + TRACK_HW, net))
    for net, c, t1, t2 in route.stubs:
        R.append(Rect("metal1", col_x(c) - STRIP_HW, tracks[t1] - TRACK_HW, col_x(c) + STRIP_HW,
                      tracks[t2] + TRACK_HW, net))
    # GATE CONTACTS: cut, pad, bridge to a hung pad, and the gate poly's reach to it
    for pad in route.pads:
        y = tracks[pad.track]
        xc = col_x(pad.col)
        R.append(Rect("pc", xc - CUT // 2, y - CUT // 2, xc + CUT // 2, y + CUT // 2, pad.net))
    # GATE POLY, with same-net shapes closer than Gat.b bridged so that no notch remains
    polys = plan.channels[name].poly + route.poly
    for net, x1, y1, x2, y2 in polys + notch_fill(polys):
        R.append(Rect("poly", x1, y1, x2, y2, net))


def notch_fill(polys: list[tuple[str, int, int, int, int]]) -> list[tuple[str, int, int, int, int]]:
    """Poly between two shapes of one net that face each other closer than Gat.b."""
    out = []
    for i, (n1, *a) in enumerate(polys):
        for n2, *b in polys[i + 1:]:
            if n1 != n2:
                continue
            xo = (max(a[0], b[0]), min(a[2], b[2]))
            yo = (max(a[1], b[1]), min(a[3], b[3]))
            if xo[0] < xo[1] and 0 < yo[0] - yo[1] < POLY_SP:
                out.append((n1, xo[0], yo[1], xo[1], yo[0]))
            if yo[0] < yo[1] and 0 < xo[0] - xo[1] < POLY_SP:
                out.append((n1, xo[1], yo[0], xo[0], yo[1]))
    return out


def _draw_template(plan: Plan, out: Drawn):
    W = plan.width
    R = out.rects
    R.append(Rect("nwell", -NW_SIDE, NW_LO, W + NW_SIDE, NW_HI, VDD))
    for yc, net in ((0, VSS), (HALF_H, VDD), (CELL_H, VSS)):
        R.append(Rect("metal1", 0, yc - RAIL_HW, W, yc + RAIL_HW, net))
    # ptap under both VSS rails, ntap under VDD with gaps where GatPoly or pFET Activ crosses
    for yc in (0, CELL_H):
        R.append(Rect("psd", 0, yc - TAP_HW, W, yc + TAP_HW, VSS))
        for x in range(TAP_CUT_X0, W - CUT - CUT_ENC + 1, SITE_W):
            R.append(Rect("psc", x, yc - CUT // 2, x + CUT, yc + CUT // 2, VSS))
    gaps = sorted({(col_x(x.col), PDIFF_GAP_HW if x.kind == "pdiff" else NTAP_GAP_HW)
                   for x in plan.links.crossings})
    for x in plan.links.crossings:
        if x.kind == "pdiff":
            xc = col_x(x.col)
            R.append(Rect("pdiff", xc - PDIFF_CROSS_HW, P_TOP, xc + PDIFF_CROSS_HW, CELL_H - P_TOP, x.net))
    pieces, x = [], 0
    for xg, hw in gaps:
        pieces.append((x, xg - hw))
        x = max(x, xg + hw)
    pieces.append((x, W))
    for x1, x2 in pieces:
        if x2 - x1 < NTAP_PIECE:
            continue
        lo = x1 if x1 == 0 else x1 + CUT_ENC
        hi = x2 if x2 == W else x2 - CUT_ENC
        cs = [x for x in range(TAP_CUT_X0, W, SITE_W) if x >= max(lo, CUT_ENC) and x + CUT <= min(hi, W - CUT_ENC)]
        if not cs:
            continue
        R.append(Rect("nsd", x1, HALF_H - TAP_HW, x2, HALF_H + TAP_HW, VDD))
        for x in cs:
            R.append(Rect("nsc", x, HALF_H - CUT // 2, x + CUT, HALF_H + CUT // 2, VDD))
    # LABELS
    out.labels.append((VSS, "metal1", W // 2, 0))
    out.labels.append((VSS, "metal1", W // 2, CELL_H))
    out.labels.append((VDD, "metal1", W // 2, HALF_H))
    for net in [*plan.circuit.inputs, *plan.circuit.outputs]:
        out.labels.append((net, "metal1", *_pin_point(plan, net)))


def _pin_point(plan: Plan, net: str) -> tuple[int, int]:
    """The Via1 landing of a pin, in cell coordinates."""
    for name in HALVES:
        r = plan.routes[name]
        if net in r.landings:
            x, t = r.landings[net]
            y = r.tracks[t]
            return x, (CELL_H - y if name == "upper" else y)
    raise LayoutError(f"{plan.circuit.name}: pin {net} has no Via1 landing")


def _check_sides(out: Drawn):
    for r in out.rects:
        if r.layer in ("metal1", "metal2") and r.net not in RAILS and (r.x1 < 90 or r.x2 > out.width - 90):
            raise LayoutError(f"{out.name}: {r.layer} of {r.net} within 90 nm of a side")
