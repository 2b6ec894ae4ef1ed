"""Template numbers, the kit's rule values and the drawn-rectangle types.

All lengths are integer nanometres on the kit's 5 nm grid. Each half is drawn in
its own frame (VSS rail at y = 0, VDD rail at y = 3780); the upper half is the
mirror of that frame about the VDD rail.
"""
from __future__ import annotations

from dataclasses import dataclass, field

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
POLY_SP = 180            # Gat.b
POLY_ACT = 70            # Gat.d
PAD_HW = 150             # GatPoly pad around a gate contact: Cnt.a + 2 x Cnt.d
PAD_ACT = 220            # pad centre to Activ: 150 + Gat.d, and Cnt.e from the cut
W_MIN = 150              # least drawn device width
W_CONTACTED = 300        # least width that holds a contact: Cnt.a + 2 x Cnt.c

# COLUMN GRID
PITCH = 255              # node centre to gate centre: 80 + 110 (Cnt.f) + 65
X0 = 300                 # first node centre: Activ from 150
NODE_HW = 150            # node Activ half width past its centre
STEP_PAST = 40           # a wider finger's Activ past a shared node's centre: Act.c, 0.23 past its gate
STRIP_HW = 130           # Metal1 over a contact column: 160 cut + 50 endcaps
N_BOT = 480              # nFET at 330 from the ptap Activ (pSD.j + pSD.c1)
P_TOP = 3300             # pFET at 330 from the ntap Activ (pSD.i + pSD.d1)
N_MAX_TOP = NW_LO - 310  # NW.d
P_MIN_BOT = NW_LO + 430  # NW.c, plus the 120 of a side tab
PTAB = 120               # pFET Activ tab at a side: pSD grown by Magic ends level with a kit cell's

# CHANNEL
TRACK_PITCH = 420        # the Metal1 tracks of the tech LEF: channel tracks lie on y = 0.42 k
TRACK_HW = 120           # channel Metal1 0.24 um high: room for a Via1 landing, 0.18 um to the next
M1_SP = 180              # M1.b
M1_AREA = 90_000         # M1.d, nm^2
STRIP_CLEAR = M1_SP + TRACK_HW   # strip end to the centre of another net's track
EMPTY_TRACKS = (520, 3260)       # a half with no devices: 0.18 um from the rails

# PFET AT A SIDE (design review O3)
PSIDE_NEAR = (105, 180)
PSIDE = 150              # our choice in that range: Magic's pSD then ends 0.03 um past the side,
                         # inside the ntap's own 0.03 um, and never bridges the VDD rail
PSIDE_FAR = 560
NTAP_GAP_HW = 185         # ntap cut back around a crossing: Magic fills pSD between the pieces, and
                          # with pFETs on both sides of a lone crossing 0.27 um left 0.21 um of pSD (pSD.a)
PDIFF_CROSS_HW = 75       # pFET Activ strip across the VDD rail: 0.15 um (Act.a), 0.115 um from a gate
                          # endcap one column over (Gat.d)
PDIFF_GAP_HW = 290        # ntap cut back around it: 0.21 um of Activ space (Act.b), and pSD 0.18 past
                          # the strip (pSD.c) then 0.03 short of the ntap (pSD.d1)
NTAP_PIECE = 410          # shortest ntap piece drawn: 0.122 um^2 at 0.30 um high (Act.d)

# METAL2 AND VIA1
M2_W = 200
M2_SP = 210
VIA = 190
V1_SP = 220              # V1.b
VIA_END = 50             # V1.c1 and M2 endcap: 0.05 um on two opposite sides
VIA_SIDE = 10            # V1.c
M2_RAIL_KEEP = 500       # Metal2 centre-line keep-out of each rail


class LayoutError(Exception):
    pass


def snap(v: float) -> int:
    """um -> nm on the 5 nm grid."""
    return int(round(v * 200)) * 5


def col_x(c: int) -> int:
    return X0 + PITCH * c


# DRAWN GEOMETRY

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


def cuts(lo: int, hi: int) -> list[int]:
    """Bottoms of contact cuts centred in [lo, hi] with Cnt.c enclosure."""
    avail = hi - lo - 2 * CUT_ENC
    if avail < CUT:
        return []
    n = (avail - CUT) // (CUT + CUT_SP) + 1
    used = n * CUT + (n - 1) * CUT_SP
    y0 = lo + CUT_ENC + (avail - used) // 2
    y0 -= y0 % 5
    return [y0 + i * (CUT + CUT_SP) for i in range(n)]
