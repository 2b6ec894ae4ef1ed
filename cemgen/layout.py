"""Device columns, diffusion sharing, track plan and template geometry.

All lengths are integer nanometres on the kit's 5 nm grid. Each half is drawn in
its own frame (VSS rail at y = 0, VDD rail at y = 3780); the upper half is the
mirror of that frame about the VDD rail.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from .model import VDD, VSS, RAILS, Circuit, Device

# TEMPLATE
CELL_H = 7560
HALF_H = 3780
SITE_W = 480
RAIL_HW = 220            # Metal1 rail half width
TAP_HW = 150             # ptap / ntap Activ half height
NW_LO, NW_HI = 1750, 5810
NW_SIDE = 240            # NWell past the cell sides
TAP_CUT_X0 = 160         # tap cuts at 160 + 480 k, as the kit's cells

# FRONT END RULES
CUT = 160                # Cnt.a
CUT_SP = 180             # Cnt.b
CUT_ENC = 70             # Cnt.c, Cnt.d
GATE_L = 130
ENDCAP = 180             # Gat.c
POLY_ACT = 70            # Gat.d

# COLUMN GRID
PITCH = 255              # node centre to gate centre: 80 + 110 (Cnt.f) + 65
X0 = 300                 # first node centre: Activ from 150
NODE_HW = 150            # node Activ half width past its centre
STRIP_HW = 130           # Metal1 over a contact column: 160 cut + 50 endcaps
N_BOT = 480              # nFET at 330 from the ptap Activ (pSD.j + pSD.c1)
P_TOP = 3300             # pFET at 330 from the ntap Activ (pSD.i + pSD.d1)
N_MAX_TOP = NW_LO - 310  # NW.d
P_MIN_BOT = NW_LO + 430  # NW.c, plus the 120 of a side tab
PTAB = 120               # pFET Activ tab at a side: pSD grown by Magic ends level with a kit cell's
TRACK0 = 230             # least channel track centre above the nFET tops (below the pFET bottoms)
TRACK_PITCH = 420        # the Metal1 tracks of the tech LEF: channel tracks lie on y = 0.42 k
TRACK_HW = 120           # channel Metal1 0.24 um high: room for a Via1 landing, 0.18 um to the next
EMPTY_TRACKS = (520, 3260)   # a half with no devices: 0.18 um from the rails
PSIDE_NEAR = (105, 180)  # pFET Activ beside a side (design review O3)
PSIDE = 150              # our choice in that range: Magic's pSD then ends 0.03 um past the side,
                         # inside the ntap's own 0.03 um, and never bridges the VDD rail
PSIDE_FAR = 560

# METAL2
M2_W = 200
VIA = 190
M2_RAIL_KEEP = 500       # Metal2 centre-line keep-out of each rail


class LayoutError(Exception):
    pass


def snap(v: float) -> int:
    """um -> nm on the 5 nm grid."""
    return int(round(v * 200)) * 5


def col_x(c: int) -> int:
    return X0 + PITCH * c


# FINGERS AND COLUMNS

@dataclass(frozen=True)
class Finger:
    dev: str
    kind: str
    gate: str
    a: str               # left terminal once placed
    b: str               # right terminal
    w: int               # nm

    def flip(self) -> "Finger":
        return Finger(self.dev, self.kind, self.gate, self.b, self.a, self.w)


@dataclass
class Slot:
    gate: str | None
    n: Finger | None = None
    p: Finger | None = None


def finger_width(widths: list[int], wmax: int) -> int:
    """Largest common finger width that divides every device width."""
    best = 0
    for w in widths:
        for k in range(1, 17):
            if w % k or (w // k) % 5:
                continue
            f = w // k
            if f > wmax or f < 150:
                continue
            if all(x % f == 0 for x in widths) and f > best:
                best = f
    if not best:
        raise LayoutError(f"no common finger width under {wmax} nm for {widths}")
    return best


def fingers_of(devs: list[Device], wmax: int) -> list[Finger]:
    widths = [snap(d.w) for d in devs]
    if not devs:
        return []
    f = finger_width(widths, wmax)
    out = []
    for d, w in zip(devs, widths):
        for _ in range(w // f):
            out.append(Finger(d.name, d.kind, d.gate, d.source, d.drain, f))
    return out


def columns_of(devs: list[Device], nmax: int, pmax: int) -> list[Slot]:
    """Pair nFET and pFET fingers with the same gate into columns."""
    nf = fingers_of([d for d in devs if d.kind == "nmos"], nmax)
    pf = fingers_of([d for d in devs if d.kind == "pmos"], pmax)
    gates: dict[str, None] = {}
    for f in nf + pf:
        gates.setdefault(f.gate, None)
    cols = []
    for g in gates:
        ns = [f for f in nf if f.gate == g]
        ps = [f for f in pf if f.gate == g]
        for n, p in itertools.zip_longest(ns, ps):
            cols.append(Slot(g, n, p))
    return cols


# ORDERING

def _join(left: Finger | None, right: Finger | None) -> bool:
    return left is None or right is None or left.b == right.a


def order_columns(cols: list[Slot], keep: int = 24) -> list[list[Slot]]:
    """Column orders and orientations with the fewest diffusion breaks.

    A break is an empty slot between two fingers whose facing terminals differ.
    Returns up to `keep` placements, fewest breaks first.
    """
    if not cols:
        return [[]]
    if len(cols) > 9:
        raise LayoutError(f"{len(cols)} columns in one half: give [layout] order in the spec")
    keyed = {}
    for c in cols:
        keyed.setdefault((c.gate, c.n and c.n.dev, c.p and c.p.dev), []).append(c)
    kinds = list(keyed)
    counts = {k: len(v) for k, v in keyed.items()}
    results: list[tuple[int, list[Slot]]] = []
    best = [len(cols) + 1]

    def variants(k):
        s = keyed[k][0]
        for fn in ([s.n, s.n.flip()] if s.n else [None]):
            for fp in ([s.p, s.p.flip()] if s.p else [None]):
                yield Slot(s.gate, fn, fp)

    def rec(seq: list[Slot], breaks: int, left: int):
        if breaks > best[0]:
            return
        if left == 0:
            results.append((breaks, list(seq)))
            best[0] = min(best[0], breaks + 1)
            return
        last = seq[-1] if seq else None
        for k in kinds:
            if not counts[k]:
                continue
            counts[k] -= 1
            for v in variants(k):
                add = 0
                if last is not None and not (_join(last.n, v.n) and _join(last.p, v.p)):
                    add = 1
                if add:
                    seq.append(Slot(None))
                seq.append(v)
                rec(seq, breaks + add, left - 1)
                seq.pop()
                if add:
                    seq.pop()
            counts[k] += 1

    rec([], 0, len(cols))
    results.sort(key=lambda r: r[0])
    out, seen = [], set()
    for _, seq in results:
        sig = tuple((s.gate, s.n and (s.n.dev, s.n.a), s.p and (s.p.dev, s.p.a)) for s in seq)
        if sig in seen:
            continue
        seen.add(sig)
        out.append(seq)
        if len(out) >= keep:
            break
    return out


# HALF PLAN

@dataclass
class Node:
    col: int
    n: str | None
    p: str | None
    n_h: tuple[int, int] = (0, 0)     # finger heights left and right
    p_h: tuple[int, int] = (0, 0)


@dataclass
class Half:
    name: str                         # "lower" or "upper"
    slots: list[Slot]
    shift: int = 0                    # grid columns, even

    def gate_col(self, k: int) -> int:
        return self.shift + 2 * k + 1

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

    def n_top(self) -> int:
        hs = [s.n.w for s in self.slots if s.n]
        return N_BOT + max(hs) if hs else EMPTY_TRACKS[0] - TRACK0

    def p_bot(self) -> int:
        hs = [s.p.w for s in self.slots if s.p]
        return P_TOP - max(hs) if hs else EMPTY_TRACKS[1] + TRACK0

    def tracks(self) -> list[int]:
        lo, hi = self.n_top() + TRACK0, self.p_bot() - TRACK0
        first = -(-lo // TRACK_PITCH) * TRACK_PITCH
        return list(range(first, hi + 1, TRACK_PITCH))


# ROUTED GEOMETRY

@dataclass
class Rect:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int
    net: str = ""

    def mirrored(self) -> "Rect":
        return Rect(self.layer, self.x1, CELL_H - self.y2, self.x2, CELL_H - self.y1, self.net)


@dataclass
class Drawn:
    name: str
    width: int
    rects: list[Rect] = field(default_factory=list)
    labels: list[tuple[str, str, int, int]] = field(default_factory=list)  # net, layer, x, y


# CHANNEL ROUTING

@dataclass
class Term:
    net: str
    row: str                 # "n" or "p"
    col: int


@dataclass
class Group:
    net: str
    cols: list[int]          # gate columns joined by one poly bar
    home: str                # half that holds the devices
    pc_half: str = ""        # half that holds its gate contact
    cross: int = -1          # column that crosses the VDD rail, or -1


@dataclass
class Route:
    """One half's channel plan."""
    tracks: list[int]
    m1: dict[tuple[int, int], str] = field(default_factory=dict)     # (col, track) -> net
    polypads: dict[tuple[int, int], str] = field(default_factory=dict)
    bars: list[tuple[str, int, int, int]] = field(default_factory=list)  # net, c1, c2, track
    branches: list[tuple[str, str, int, int]] = field(default_factory=list)  # net, row, col, track
    trunks: list[tuple[str, int, int, int]] = field(default_factory=list)   # net, c1, c2, track
    pcs: list[tuple[str, int, int]] = field(default_factory=list)           # net, col, track
    m2: list[tuple[str, str, list[int]]] = field(default_factory=list)      # net, row, cols
    arrivals: list[tuple[str, int, int]] = field(default_factory=list)      # net, col, track

    def copy(self) -> "Route":
        return Route(self.tracks, dict(self.m1), dict(self.polypads), list(self.bars),
                     list(self.branches), list(self.trunks), list(self.pcs), list(self.m2),
                     list(self.arrivals))

    # M1 grid: different nets may not sit in neighbouring columns of one track
    def m1_free(self, cells: list[tuple[int, int]], net: str) -> bool:
        for c, t in cells:
            if not 0 <= t < len(self.tracks):
                return False
            for dc in (-1, 0, 1):
                other = self.m1.get((c + dc, t))
                if other is not None and other != net:
                    return False
        return True

    def take(self, cells, net):
        for cell in cells:
            self.m1[cell] = net

    # GatPoly: pads 300 square, bars 130 high, on track centres
    def pad_free(self, c: int, t: int, net: str, vpoly: dict[int, tuple[str, int, int]]) -> bool:
        for (pc_, pt), other in self.polypads.items():
            if other != net and abs(pc_ - c) <= 1 and abs(pt - t) <= 1:
                return False
        for other, c1, c2, bt in self.bars:
            if other != net and abs(bt - t) <= 1 and c1 - 1 <= c <= c2 + 1:
                return False
        for dc in (-1, 1):
            v = vpoly.get(c + dc)
            if v and v[0] != net and v[1] <= t <= v[2]:
                return False
        v = vpoly.get(c)
        if v and v[0] != net and v[1] <= t <= v[2]:
            return False
        return True

    def arrival_free(self, net: str, c: int, t: int) -> bool:
        """GatPoly from the VDD rail down column c to track t passes no pad or bar of another net."""
        for (pc_, pt), other in self.polypads.items():
            if other != net and abs(pc_ - c) <= 1 and pt >= t - 1:
                return False
        return not any(other != net and c1 <= c <= c2 and bt >= t - 1 for other, c1, c2, bt in self.bars)

    def bar_free(self, net: str, c1: int, c2: int, t: int, vpoly) -> bool:
        for (pc_, pt), other in self.polypads.items():
            if other != net and abs(pt - t) <= 1 and c1 - 1 <= pc_ <= c2 + 1:
                return False
        for other, b1, b2, bt in self.bars:
            if other != net and bt == t and not (b2 < c1 - 1 or b1 > c2 + 1):
                return False
        for c in range(c1, c2 + 1):
            v = vpoly.get(c)
            if v and v[0] != net and v[1] - 1 <= t <= v[2] + 1:
                return False
        return True


@dataclass
class Need:
    """What one half must connect in its channel."""
    terms: list[Term]
    local: list[Group]       # groups of this half with their gate contact here
    exported: list[Group]    # groups of this half whose gate contact is in the other half
    arrivals: list[tuple[str, int]]   # net, column: poly from the other half
    cmin: int
    cmax: int
    pins: set[str] = field(default_factory=set)


def pad_shapes(c: int, t: int) -> list[list[tuple[int, int]]]:
    """Metal1 over a lone gate contact, large enough for M1.d."""
    return [[(c + d, t) for d in range(-1, 2)], [(c + d, t) for d in range(0, 3)],
            [(c + d, t) for d in range(-2, 1)], [(c, t), (c, t + 1)], [(c, t - 1), (c, t)]]


def landing(c1: int, c2: int) -> bool:
    """A Metal1 run over columns c1..c2 on a track holds a Via1 under a Metal2 track (x = 0.48 k)."""
    lo, hi = col_x(c1) - STRIP_HW + VIA // 2 + 50, col_x(c2) + STRIP_HW - VIA // 2 - 50
    return lo <= hi and -(-lo // SITE_W) * SITE_W <= hi


def pin_shape_ok(shape: list[tuple[int, int]]) -> bool:
    cols = {c for c, _ in shape}
    return len({t for _, t in shape}) == 1 and landing(min(cols), max(cols))


def route_half(half: Half, need: Need) -> Route | None:
    tracks = half.tracks()
    T = len(tracks)
    if T == 0:
        return None
    r0 = Route(tracks)
    full = (0, T - 1)
    vpoly: dict[int, tuple[str, int, int]] = {}
    for k, s in enumerate(half.slots):
        if s.gate is not None:
            vpoly[half.gate_col(k)] = (s.gate, *full)

    nets: dict[str, dict] = {}
    for tm in need.terms:
        nets.setdefault(tm.net, {"terms": [], "groups": [], "arrivals": []})["terms"].append(tm)
    for g in need.local:
        nets.setdefault(g.net, {"terms": [], "groups": [], "arrivals": []})["groups"].append(g)
    for net, c in need.arrivals:
        nets.setdefault(net, {"terms": [], "groups": [], "arrivals": []})["arrivals"].append(c)

    def things(info):
        return len(info["terms"]) + len(info["groups"]) + len(info["arrivals"])

    order = sorted(nets, key=lambda n: (-(len({t.row for t in nets[n]["terms"]})), -things(nets[n]), n))

    def pc_cols(g: Group) -> list[int]:
        cols = list(g.cols)
        lo, hi = min(g.cols), max(g.cols)
        for c in (lo - 1, hi + 1):
            if need.cmin <= c <= need.cmax:
                cols.append(c)
        return cols

    def place_pad(r: Route, net, c, t, vp) -> bool:
        if not r.pad_free(c, t, net, vp):
            return False
        r.polypads[(c, t)] = net
        return True

    results: list[Route] = []

    def rec(i: int, r: Route, vp):
        if results:
            return
        if i == len(order):
            # exported groups: a bar joins their columns somewhere
            rr = r.copy()
            for g in need.exported:
                if len(g.cols) < 2:
                    continue
                ok = False
                for t in range(T):
                    if rr.bar_free(g.net, min(g.cols), max(g.cols), t, vp):
                        rr.bars.append((g.net, min(g.cols), max(g.cols), t))
                        ok = True
                        break
                if not ok:
                    return
            results.append(rr)
            return
        net = order[i]
        info = nets[net]
        terms, groups, arrivals = info["terms"], info["groups"], info["arrivals"]
        rows = {t.row for t in terms}

        # Metal2 over the row for a net of one row with no gate contact
        if not groups and not arrivals and len(rows) == 1 and len(terms) >= 2:
            rr = r.copy()
            rr.m2.append((net, terms[0].row, sorted(t.col for t in terms)))
            rec(i + 1, rr, vp)

        # lone gate contact: a pin pad of its own
        if not terms and len(groups) + len(arrivals) == 1:
            g = groups[0] if groups else Group(net, [arrivals[0]], "", "", -1)
            cands = pc_cols(g) if groups else [arrivals[0]]
            for t in range(T):
                for c in cands:
                    vv = dict(vp)
                    if arrivals:
                        if not r.arrival_free(net, c, t):
                            continue
                        vv[c] = (net, t, T - 1)
                    for shape in pad_shapes(c, t):
                        if any(not (need.cmin <= cc <= need.cmax) for cc, _ in shape):
                            continue
                        if net in need.pins and not pin_shape_ok(shape):
                            continue
                        if not r.m1_free(shape, net):
                            continue
                        rr = r.copy()
                        if not place_pad(rr, net, c, t, vv):
                            continue
                        if groups and len(g.cols) > 1:
                            if not rr.bar_free(net, min(g.cols), max(g.cols), t, vv):
                                continue
                            rr.bars.append((net, min(g.cols), max(g.cols), t))
                        rr.take(shape, net)
                        rr.pcs.append((net, c, t))
                        if arrivals:
                            rr.arrivals.append((net, c, t))
                        rec(i + 1, rr, vv)
                        if results:
                            return
            return

        # one terminal only: the strip itself
        if len(terms) == 1 and not groups and not arrivals:
            rec(i + 1, r, vp)
            return

        # a trunk on one track
        choices = [pc_cols(g) for g in groups]
        for t in range(T):
            for pick in itertools.product(*choices) if choices else [()]:
                cols = [tm.col for tm in terms] + list(pick) + list(arrivals)
                lo, hi = min(cols), max(cols)
                spans = [(lo, hi)]
                if net in need.pins:       # stretch a pin's trunk to a Metal2 track
                    spans = sorted(((lo - a, hi + b) for a in range(3) for b in range(3)
                                    if need.cmin <= lo - a and hi + b <= need.cmax and landing(lo - a, hi + b)),
                                   key=lambda s: (s[1] - s[0], s))
                for c1, c2 in spans:
                    cells = [(c, t) for c in range(c1, c2 + 1)]
                    for tm in terms:
                        rng = range(0, t + 1) if tm.row == "n" else range(t, T)
                        cells += [(tm.col, tt) for tt in rng]
                    if not r.m1_free(cells, net):
                        continue
                    rr = r.copy()
                    vv = dict(vp)
                    ok = True
                    for g, c in zip(groups, pick):
                        if not place_pad(rr, net, c, t, vv):
                            ok = False
                            break
                        if len(g.cols) > 1:
                            if not rr.bar_free(net, min(g.cols), max(g.cols), t, vv):
                                ok = False
                                break
                            rr.bars.append((net, min(g.cols), max(g.cols), t))
                        rr.pcs.append((net, c, t))
                    if not ok:
                        continue
                    for c in arrivals:
                        if not place_pad(rr, net, c, t, vv):
                            ok = False
                            break
                        vv[c] = (net, t, T - 1)
                        rr.arrivals.append((net, c, t))
                        rr.pcs.append((net, c, t))
                    if not ok:
                        continue
                    if not all(rr.arrival_free(net, c, t) for c in arrivals):
                        continue
                    rr.take(cells, net)
                    if c2 > c1:
                        rr.trunks.append((net, c1, c2, t))
                    for tm in terms:
                        rr.branches.append((net, tm.row, tm.col, t))
                    rec(i + 1, rr, vv)
                    if results:
                        return

    rec(0, r0, vpoly)
    return results[0] if results else None


# CELL PLAN

@dataclass
class Plan:
    circuit: Circuit
    halves: dict[str, Half]
    routes: dict[str, Route]
    groups: list[Group]
    contacted: dict[str, set[tuple[str, int]]]   # half -> {(row, col)}
    cols: int                                   # last grid column used
    width: int


def _stage_devices(circuit: Circuit, half: str) -> list[Device]:
    return [d for s in circuit.stages if s.half == half for d in s.devices]


def _splits(devs: list[Device]) -> list[tuple[int, int]]:
    """Finger height limits to try for one half, widest fingers first."""
    if not devs:
        return [(0, 0)]
    wn = max([snap(d.w) for d in devs if d.kind == "nmos"], default=0)
    wp = max([snap(d.w) for d in devs if d.kind == "pmos"], default=0)
    out = []
    for s in range(1, 9):
        nmax = min(N_MAX_TOP - N_BOT, -(-wn // s) if wn else 10_000)
        pmax = min(P_TOP - P_MIN_BOT, -(-wp // s) if wp else 10_000)
        if (nmax, pmax) not in out:
            out.append((nmax, pmax))
    return out


def _groups(half: Half) -> list[Group]:
    out: list[Group] = []
    cur: Group | None = None
    for k, s in enumerate(half.slots):
        if s.gate is None:
            continue
        c = half.gate_col(k)
        if cur and cur.net == s.gate:
            cur.cols.append(c)
        else:
            cur = Group(s.gate, [c], half.name)
            out.append(cur)
    return out


def _contacted(circuit: Circuit, halves: dict[str, Half]) -> dict[str, set[tuple[str, int]]]:
    """A node is contacted unless it is an inner net met only by its two fingers."""
    gates = {d.gate for d in circuit.devices()}
    # each finger adds two terminals; count terminals per net over all fingers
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
                if not inner:
                    got.add((row, nd.col))
        out[name] = got
    return out


def _p_activ_cols(half: Half) -> set[int]:
    cols = set()
    for nd in half.nodes():
        if nd.p is not None:
            cols.add(nd.col)
    for k, s in enumerate(half.slots):
        if s.p is not None:
            cols.add(half.gate_col(k))
    return cols


def _slot_at(half: Half, c: int) -> Slot | None:
    k, r = divmod(c - half.shift - 1, 2)
    if r or not 0 <= k < len(half.slots):
        return None
    return half.slots[k]


def _needs(circuit: Circuit, halves: dict[str, Half], contacted, groups: list[Group],
           cmax: int) -> dict[str, Need]:
    needs = {}
    for name, h in halves.items():
        terms = []
        for nd in h.nodes():
            for row, net in (("n", nd.n), ("p", nd.p)):
                if net is not None and net not in RAILS and (row, nd.col) in contacted[name]:
                    terms.append(Term(net, row, nd.col))
        needs[name] = Need(terms, [], [], [], 0, cmax, set(circuit.inputs) | set(circuit.outputs))
    for g in groups:
        if g.pc_half == g.home:
            needs[g.home].local.append(g)
        else:
            needs[g.home].exported.append(g)
            needs[g.pc_half].arrivals.append((g.net, g.cross))
    return needs


def plan_cell(circuit: Circuit, given: dict | None = None) -> Plan:
    if given:
        # a spec's own [layout] plan is not read yet: refuse it rather than ignore it
        raise LayoutError(f"{circuit.name}: a [layout] table in the spec is not supported yet")
    names = ("lower", "upper")
    devs = {h: _stage_devices(circuit, h) for h in names}
    drained = {h: {n for d in devs[h] for n in (d.drain, d.source)} for h in names}
    best: Plan | None = None
    tried = 0
    for sl in _splits(devs["lower"]):
        for su in _splits(devs["upper"]):
            cand = _try_splits(circuit, devs, drained, sl, su)
            tried += 1
            if cand and (best is None or cand.width < best.width):
                best = cand
        if best is not None:
            break
    if best is None:
        raise LayoutError(f"{circuit.name}: no placement routes ({tried} finger splits tried)")
    return best


def _try_splits(circuit, devs, drained, sl, su) -> Plan | None:
    try:
        cols = {"lower": columns_of(devs["lower"], *sl) if devs["lower"] else [],
                "upper": columns_of(devs["upper"], *su) if devs["upper"] else []}
    except LayoutError:
        return None
    orders = {h: order_columns(cols[h], keep=6) for h in cols}
    cands = []
    for ol in orders["lower"]:
        for ou in orders["upper"]:
            nl, nu = len(ol), len(ou)
            for shift in range(-2 * nu - 2, 2 * nl + 4, 2):
                lo = min(0, shift)
                width_cols = max(2 * nl, shift + 2 * nu) - lo
                cands.append((width_cols, abs(shift), ol, ou, shift))
    cands.sort(key=lambda c: (c[0], c[1]))
    best = None
    for width_cols, _, ol, ou, shift in cands:
        if best is not None and width_cols > best[0]:
            break
        lo = min(0, shift)
        halves = {"lower": Half("lower", ol, -lo), "upper": Half("upper", ou, shift - lo)}
        plan = _try_place(circuit, halves, drained, width_cols)
        if plan is not None and (best is None or _score(plan) < _score(best[1])):
            best = (width_cols, plan)
    return best[1] if best else None


def _score(plan: Plan) -> tuple:
    """Narrowest first, then fewest breaks, Metal2 nets and trunk columns."""
    breaks = sum(s.gate is None for h in plan.halves.values() for s in h.slots)
    m2 = sum(len(r.m2) for r in plan.routes.values())
    trunk = sum(c2 - c1 for r in plan.routes.values() for _, c1, c2, _ in r.trunks)
    return (plan.width, breaks, m2, trunk)


def _try_place(circuit, halves, drained, cmax) -> Plan | None:
    contacted = _contacted(circuit, halves)
    groups = {h: _groups(halves[h]) for h in halves}
    other = {"lower": "upper", "upper": "lower"}
    options = []   # per group: list of (pc_half, cross)
    flat = []
    for h in ("lower", "upper"):
        for g in groups[h]:
            o = other[h]
            here = g.net in drained[h]
            there = g.net in drained[o]
            opts = []
            if here or g.net in circuit.inputs:
                opts.append((h, -1))
            if (there or g.net in circuit.inputs) and not here:
                for c in g.cols:
                    if _can_cross(halves[h], halves[o], c, g.net):
                        opts.append((o, c))
            if not opts:
                return None
            flat.append(g)
            options.append(opts)
    for pick in itertools.product(*options):
        gs = []
        for g, (ph, c) in zip(flat, pick):
            gs.append(Group(g.net, list(g.cols), g.home, ph, c))
        if len({g.cross for g in gs if g.cross >= 0}) < len([g for g in gs if g.cross >= 0]):
            continue
        needs = _needs(circuit, halves, contacted, gs, cmax)
        routes = {}
        for h in ("lower", "upper"):
            r = route_half(halves[h], needs[h])
            if r is None:
                break
            routes[h] = r
        else:
            width = _width(cmax)
            return Plan(circuit, halves, routes, gs, contacted, cmax, width)
    return None


def _can_cross(home: Half, far: Half, c: int, net: str) -> bool:
    """Poly from column c of `home` can run through the VDD rail into `far`."""
    s = _slot_at(far, c)
    if s is not None and s.gate is not None:
        return False
    pa = _p_activ_cols(far)
    if {c - 1, c, c + 1} & pa:
        return False
    hs = _slot_at(home, c)
    if hs is not None and hs.p is None and {c - 1, c + 1} & _p_activ_cols(home):
        return False
    return True


def _width(cmax: int) -> int:
    right = col_x(cmax) + NODE_HW + PSIDE
    return -(-right // SITE_W) * SITE_W


# GEOMETRY

def _cuts(lo: int, hi: int) -> list[int]:
    """Bottoms of contact cuts centred in [lo, hi] with Cnt.c enclosure."""
    avail = hi - lo - 2 * CUT_ENC
    if avail < CUT:
        return []
    n = (avail - CUT) // (CUT + CUT_SP) + 1
    used = n * CUT + (n - 1) * CUT_SP
    y0 = lo + CUT_ENC + (avail - used) // 2
    y0 -= y0 % 5
    return [y0 + i * (CUT + CUT_SP) for i in range(n)]


def draw(plan: Plan) -> Drawn:
    W = plan.width
    out = Drawn(plan.circuit.name, W)
    for name, half in plan.halves.items():
        rects: list[Rect] = []
        _draw_half(plan, half, plan.routes[name], rects, out)
        if name == "upper":
            rects = [r.mirrored() for r in rects]
        out.rects += rects
    _draw_template(plan, out)
    _check_sides(out)
    return out


def _node_rows(half):
    for nd in half.nodes():
        for row, net, hs in (("n", nd.n, nd.n_h), ("p", nd.p, nd.p_h)):
            if net is not None:
                yield nd, row, net, hs


def _draw_half(plan: Plan, half: Half, route: Route, rects: list[Rect], out: Drawn):
    tracks = route.tracks
    name = half.name
    # ACTIV
    for k, s in enumerate(half.slots):
        xg = col_x(half.gate_col(k))
        for f, layer in ((s.n, "ndiff"), (s.p, "pdiff")):
            if f is None:
                continue
            y1, y2 = (N_BOT, N_BOT + f.w) if f.kind == "nmos" else (P_TOP - f.w, P_TOP)
            rects.append(Rect(layer, xg - PITCH, y1, xg + PITCH, y2, ""))
    _pfet_sides(plan, half, rects)
    strips: dict[tuple[str, int], list[int]] = {}
    for nd, row, net, hs in _node_rows(half):
        xc = col_x(nd.col)
        layer = "ndiff" if row == "n" else "pdiff"
        h_l, h_r = hs
        for h, x1, x2 in ((h_l, xc - NODE_HW, xc), (h_r, xc, xc + NODE_HW)):
            hh = h or max(hs)
            if h == 0:
                y1, y2 = (N_BOT, N_BOT + hh) if row == "n" else (P_TOP - hh, P_TOP)
                rects.append(Rect(layer, x1, y1, x2, y2, net))
        if (row, nd.col) not in plan.contacted[name]:
            continue
        hmin = min(h for h in hs if h) 
        lo, hi = (N_BOT, N_BOT + hmin) if row == "n" else (P_TOP - hmin, P_TOP)
        cuts = _cuts(lo, hi)
        if not cuts:
            raise LayoutError(f"{plan.circuit.name}: node {net} at column {nd.col} too short for a contact")
        for y in cuts:
            rects.append(Rect("ndc" if row == "n" else "pdc", xc - CUT // 2, y, xc + CUT // 2, y + CUT, net))
        y1, y2 = cuts[0], cuts[-1] + CUT
        if net == VSS and row == "n":
            y1 = 0
        if net == VDD and row == "p":
            y2 = HALF_H
        strips[(row, nd.col)] = [y1, y2]
    # BRANCHES
    for net, row, c, t in route.branches:
        s = strips[(row, c)]
        if row == "n":
            s[1] = max(s[1], tracks[t] + TRACK_HW)
        else:
            s[0] = min(s[0], tracks[t] - TRACK_HW)
    # METAL2 OVER A ROW
    for net, row, cols in route.m2:
        spans = [strips[(row, c)] for c in cols]
        lo = max(s[0] for s in spans) + VIA // 2 + 50
        hi = min(s[1] for s in spans) - VIA // 2 - 50
        y = (lo + hi) // 2
        y -= y % 5
        floor_ = M2_RAIL_KEEP + M2_W // 2 if row == "n" else 0
        ceil_ = HALF_H - M2_RAIL_KEEP - M2_W // 2
        y = min(max(y, floor_), ceil_)
        for c in cols:
            s = strips[(row, c)]
            s[0] = min(s[0], y - VIA // 2 - 50)
            s[1] = max(s[1], y + VIA // 2 + 50)
            xc = col_x(c)
            rects.append(Rect("via1", xc - M2_W // 2, y - M2_W // 2, xc + M2_W // 2, y + M2_W // 2, net))
        x1, x2 = col_x(cols[0]) - VIA // 2 - 50, col_x(cols[-1]) + VIA // 2 + 50
        rects.append(Rect("metal2", x1, y - M2_W // 2, x2, y + M2_W // 2, net))
    for (row, c), (y1, y2) in strips.items():
        nd_net = next(n for nd, rw, n, _ in _node_rows(half) if rw == row and nd.col == c)
        xc = col_x(c)
        rects.append(Rect("metal1", xc - STRIP_HW, y1, xc + STRIP_HW, y2, nd_net))
    # TRUNKS AND PADS
    for net, c1, c2, t in route.trunks:
        y = tracks[t]
        rects.append(Rect("metal1", col_x(c1) - STRIP_HW, y - TRACK_HW, col_x(c2) + STRIP_HW, y + TRACK_HW, net))
    cells_by_net: dict[str, list[tuple[int, int]]] = {}
    for (c, t), net in route.m1.items():
        cells_by_net.setdefault(net, []).append((c, t))
    for net, c, t in route.pcs:
        y = tracks[t]
        xc = col_x(c)
        rects.append(Rect("pc", xc - CUT // 2, y - CUT // 2, xc + CUT // 2, y + CUT // 2, net))
        rects.append(Rect("metal1", xc - STRIP_HW, y - TRACK_HW, xc + STRIP_HW, y + TRACK_HW, net))
    # lone pads: Metal1 cells of a net with no trunk and no branch
    routed = {n for n, *_ in route.trunks} | {n for n, *_ in route.branches}
    for net, cells in cells_by_net.items():
        if net in routed:
            continue
        cs = sorted({c for c, _ in cells})
        ts = sorted({t for _, t in cells})
        rects.append(Rect("metal1", col_x(cs[0]) - STRIP_HW, tracks[ts[0]] - TRACK_HW,
                          col_x(cs[-1]) + STRIP_HW, tracks[ts[-1]] + TRACK_HW, net))
    # GATPOLY
    pads_at: dict[int, list[int]] = {}
    for (c, t), net in route.polypads.items():
        if (c - half.shift) % 2 == 0:        # node column: the pad hangs on its gate
            for dc in (-1, 1):
                s = _slot_at(half, c + dc)
                if s is not None and s.gate == net:
                    pads_at.setdefault(c + dc, []).append(tracks[t])
        else:
            pads_at.setdefault(c, []).append(tracks[t])
    cross_up = {g.cross: g for g in plan.groups if g.home == name and g.cross >= 0}
    arrive = {c: t for _, c, t in route.arrivals}
    for k, s in enumerate(half.slots):
        if s.gate is None:
            continue
        c = half.gate_col(k)
        xg = col_x(c)
        ys = []
        if s.n:
            ys += [N_BOT - ENDCAP, N_BOT + s.n.w + ENDCAP]
        if s.p:
            ys += [P_TOP - s.p.w - ENDCAP, P_TOP + ENDCAP]
        for y in pads_at.get(c, []):
            ys += [y - 150, y + 150]
        for net, c1, c2, t in route.bars:
            if c1 <= c <= c2:
                ys += [tracks[t] - 65, tracks[t] + 65]
        if c in cross_up:
            ys.append(HALF_H)
        rects.append(Rect("poly", xg - GATE_L // 2, min(ys), xg + GATE_L // 2, max(ys), s.gate))
    for c, t in arrive.items():
        xg = col_x(c)
        rects.append(Rect("poly", xg - GATE_L // 2, tracks[t] - 150, xg + GATE_L // 2, HALF_H, ""))
    for (c, t), net in route.polypads.items():
        y = tracks[t]
        xc = col_x(c)
        x1, x2 = xc - 150, xc + 150
        if (c - half.shift) % 2 == 0:        # pad on a node column: reach the gate
            for dc in (-1, 1):
                s = _slot_at(half, c + dc)
                if s is not None and s.gate == net:
                    x1, x2 = min(x1, col_x(c + dc) - GATE_L // 2), max(x2, col_x(c + dc) + GATE_L // 2)
        rects.append(Rect("poly", x1, y - 150, x2, y + 150, net))
    for net, c1, c2, t in route.bars:
        y = tracks[t]
        rects.append(Rect("poly", col_x(c1) - GATE_L // 2, y - 65, col_x(c2) + GATE_L // 2, y + 65, net))


def _draw_template(plan: Plan, out: Drawn):
    W = plan.width
    R = out.rects
    R.append(Rect("nwell", -NW_SIDE, NW_LO, W + NW_SIDE, NW_HI, VDD))
    for yc, net in ((0, VSS), (HALF_H, VDD), (CELL_H, VSS)):
        R.append(Rect("metal1", 0, yc - RAIL_HW, W, yc + RAIL_HW, net))
    # ptap under both VSS rails, ntap under VDD with gaps where GatPoly crosses
    for yc in (0, CELL_H):
        R.append(Rect("psd", 0, yc - TAP_HW, W, yc + TAP_HW, VSS))
        for x in range(TAP_CUT_X0, W - CUT - CUT_ENC + 1, SITE_W):
            R.append(Rect("psc", x, yc - CUT // 2, x + CUT, yc + CUT // 2, VSS))
    gaps = sorted(col_x(g.cross) for g in plan.groups if g.cross >= 0)
    pieces, x = [], 0
    for xg in gaps:
        pieces.append((x, xg - GATE_L // 2 - POLY_ACT))
        x = xg + GATE_L // 2 + POLY_ACT
    pieces.append((x, W))
    for x1, x2 in pieces:
        if x2 - x1 < 410:                 # Act.d: 0.122 um^2 at 0.30 um high
            continue
        lo = x1 if x1 == 0 else x1 + CUT_ENC
        hi = x2 if x2 == W else x2 - CUT_ENC
        cuts = [x for x in range(TAP_CUT_X0, W, SITE_W) if x >= max(lo, CUT_ENC) and x + CUT <= min(hi, W - CUT_ENC)]
        if not cuts:
            continue
        R.append(Rect("nsd", x1, HALF_H - TAP_HW, x2, HALF_H + TAP_HW, VDD))
        for x in cuts:
            R.append(Rect("nsc", x, HALF_H - CUT // 2, x + CUT, HALF_H + CUT // 2, VDD))
    # LABELS
    out.labels.append((VSS, "metal1", W // 2, 0))
    out.labels.append((VSS, "metal1", W // 2, CELL_H))
    out.labels.append((VDD, "metal1", W // 2, HALF_H))
    for net in [*plan.circuit.inputs, *plan.circuit.outputs]:
        m1 = [r for r in R if r.layer == "metal1" and r.net == net]
        if not m1:
            raise LayoutError(f"{plan.circuit.name}: pin {net} has no Metal1")
        m1.sort(key=lambda r: -((r.x2 - r.x1) * (r.y2 - r.y1)))
        r = m1[0]
        out.labels.append((net, "metal1", (r.x1 + r.x2) // 2 // 5 * 5, (r.y1 + r.y2) // 2 // 5 * 5))


def _pfet_sides(plan: Plan, half: Half, rects: list[Rect]):
    """pFET Activ at a side: 0.105 to 0.18 um from it or 0.56 um or more (design review O3).

    Magic grows pSD 0.18 um past pFET Activ but 0.30 um past a gate, while a kit cell draws
    pSD level from side to side; a tab of Activ at the end node keeps our pSD level too, so
    that no pSD notch forms against a kit neighbour.
    """
    W = plan.width
    pnodes = [nd for nd in half.nodes() if nd.p is not None]
    if not pnodes:
        return
    for nd, side in ((pnodes[0], "left"), (pnodes[-1], "right")):
        xc = col_x(nd.col)
        h = max(nd.p_h)
        if side == "left":
            edge, gap = xc - NODE_HW, xc - NODE_HW
        else:
            edge, gap = xc + NODE_HW, W - (xc + NODE_HW)
        if side == "right" and PSIDE_NEAR[1] < gap < PSIDE_FAR:
            edge, gap = W - PSIDE, PSIDE
            rects.append(Rect("pdiff", xc, P_TOP - h, edge, P_TOP, nd.p))
        if PSIDE_NEAR[1] < gap < PSIDE_FAR:
            raise LayoutError(f"{plan.circuit.name}: pFET Activ {gap} nm from the {side} side")
        if gap > PSIDE_NEAR[1]:
            continue
        inner = xc + PITCH - GATE_L // 2 - POLY_ACT if side == "left" else xc - PITCH + GATE_L // 2 + POLY_ACT
        x1, x2 = sorted((edge, inner))
        rects.append(Rect("pdiff", x1, P_TOP - h - PTAB, x2, P_TOP + PTAB, nd.p))


def _check_sides(out: Drawn):
    for r in out.rects:
        if r.layer in ("metal1", "metal2") and r.net not in RAILS and (r.x1 < 90 or r.x2 > out.width - 90):
            raise LayoutError(f"{out.name}: {r.layer} of {r.net} within 90 nm of a side")


# REPORT

def report(plan: Plan) -> str:
    c = plan.circuit
    lines = [f"# generated by cemgen.layout for {c.name}",
             f"width {plan.width / 1000:.2f} um ({plan.width // SITE_W} sites), height 7.56 um"]
    for name in ("lower", "upper"):
        h, r = plan.halves[name], plan.routes[name]
        lines.append(f"{name}: {len(h.slots)} slots from column {h.shift}, "
                     f"{sum(s.gate is None for s in h.slots)} diffusion breaks, {len(r.tracks)} tracks")
        for k, s in enumerate(h.slots):
            parts = [f"  col {h.gate_col(k):2d} {s.gate or '-':6s}"]
            for f in (s.n, s.p):
                parts.append(f"{f.dev} {f.a}|{f.b} w={f.w / 1000:.3f}" if f else "-")
            lines.append("  ".join(parts))
        for net, c1, c2, t in r.trunks:
            lines.append(f"  trunk {net} columns {c1}-{c2} track {t}")
        for net, row, cols in r.m2:
            lines.append(f"  Metal2 {net} over the {row} row, columns {cols}")
        for net, col, t in r.pcs:
            lines.append(f"  gate contact {net} column {col} track {t}")
    for g in plan.groups:
        if g.cross >= 0:
            lines.append(f"GatPoly {g.net} crosses the VDD rail at column {g.cross} ({g.home} to {g.pc_half})")
    return "\n".join(lines) + "\n"
