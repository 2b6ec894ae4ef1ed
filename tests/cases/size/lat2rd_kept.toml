# cem_lat2rd_1 with the widths its area loop kept (make size at 518688c); signoff's arcs found its hold tables
# short of an RBL that stands (listed miss miss:char:hold_glitch_at_rbl). Build it as cells/cem_lat2rd_1.toml.
name = "cem_lat2rd_1"
about = "two latches with one write enable and a tri-state read driver per bit"
kit = "ihp-sg13g2"
inputs = ["D0", "D1", "WE", "RE"]
outputs = ["RBL0", "RBL1"]
reference = "sg13g2_dlhq_1 + sg13g2_ebufn_2 per bit"

# Each bit is the latch of cem_lat2_1; a clocked inverter from X drives RBL = Q while RE is 1.
[function]
latch = [{ q = "Q0", data = "D0", enable = "WE" },
         { q = "Q1", data = "D1", enable = "WE" }]
RBL0 = "Q0"
RBL1 = "Q1"
three_state = { RBL0 = "!RE", RBL1 = "!RE" }

# First size: drive 3 (N and P 0.825 um), as in cem_lat2_1, for WE rising to RBL (411.9 ps typ and
# 638.2 ps slow against 379 and 582 with the old read driver at drive 2).
[[stage]]
out = "WE_N"
pull_down = "WE"
drive = 3
half = "lower"

# One RE inverter per half: their RE gates line up as one poly line through the VDD rail,
# which is how RE reaches both read drivers. First size: N 0.55 um (drive 2), P 0.30 um (drive 1.1).
# RE rising turns the read pFETs on through this inverter's nFET; a narrower pFET takes capacitance
# off RE_N (RE rising to RBL 228.9 ps typ against 232, 230.6 with P 0.55). With the nFET at
# 0.935 um no plan routed.
[[stage]]
out = "RE_N0"
pull_down = "RE"
drive = { n = 2, p = 1.1 }
half = "lower"
group = "RE_N"

[[stage]]
out = "RE_N1"
pull_down = "RE"
drive = { n = 2, p = 1.1 }
half = "upper"
group = "RE_N"

# BIT 0
[[stage]]
out = "X0"
pull_down = "WE & D0"
pull_up = "!WE_N & !D0"
float_when = "!WE"
order = ["WE", "WE_N"]
half = "lower"
group = "X"

[[stage]]
out = "X0"
pull_down = "WE_N & Q0"
pull_up = "!WE & !Q0"
float_when = "WE"
order = ["WE_N", "WE"]
keeper = true
half = "lower"

[[stage]]
out = "Q0"
pull_down = "X0"
drive = 2                      # N and P 0.55 um
half = "lower"
group = "Q"

# First size of the read driver, a tapered stack with the enable devices next to RBL, so that RBL
# in three-state sees no inner node: X pFET 1.12 um (k = 2, drive 2.04), RE_N pFET 0.825 um (1.5),
# X nFET 0.96 um (1.74), RE nFET 0.55 um (1). With every device at 0.55 um RE rising to RBL took
# 346.1 ps typ against 232, and WE rising to RBL 638.2 ps slow against 582. The enable devices stay
# short because their gate contacts sit in one split column, RE at y = 1.26 and RE_N at 2.10 um,
# each 0.22 um from its own Activ; the X devices take the height that their column leaves.
[[stage]]
out = "RBL0"
pull_down = "RE & X0"
pull_up = "!RE_N0 & !X0"
float_when = "!RE"
order = ["RE", "RE_N0"]
drive = { n = 1.74, p = 2.04, RE = 1, RE_N0 = 1.5 }
half = "lower"
group = "RBL"

# BIT 1
[[stage]]
out = "X1"
pull_down = "WE & D1"
pull_up = "!WE_N & !D1"
float_when = "!WE"
order = ["WE", "WE_N"]
half = "upper"
group = "X"

[[stage]]
out = "X1"
pull_down = "WE_N & Q1"
pull_up = "!WE & !Q1"
float_when = "WE"
order = ["WE_N", "WE"]
keeper = true
half = "upper"

[[stage]]
out = "Q1"
pull_down = "X1"
drive = 2                      # N and P 0.55 um
half = "upper"
group = "Q"

[[stage]]
out = "RBL1"
pull_down = "RE & X1"
pull_up = "!RE_N1 & !X1"
float_when = "!RE"
order = ["RE", "RE_N1"]
drive = { n = 1.74, p = 2.04, RE = 1, RE_N1 = 1.5 }
half = "upper"
group = "RBL"

[sizing]
wn_ref = 0.275                 # um
wp_ref = 0.275
drive = 1
shrink = { "Q.n" = 0.33, "Q.p" = 0.33, "RBL.n" = 0.765, "X.n" = 0.33, "X.p" = 0.495 }

[layout]
# As cem_lat2_1, then a break and the read driver, with the RE inverter beside the driver's
# X column; the upper half leaves the WE inverter's column empty.
lower = ["WE", "D0", "WE/WE_N", "WE_N/WE", "Q0", "X0", "", "RE", "X0", "RE/RE_N0"]
upper = ["", "D1", "WE/WE_N", "WE_N/WE", "Q1", "X1", "", "RE", "X1", "RE/RE_N1"]
