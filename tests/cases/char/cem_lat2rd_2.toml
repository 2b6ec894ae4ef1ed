name = "cem_lat2rd_2"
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

[[stage]]
out = "WE_N"
pull_down = "WE"
drive = 2
half = "lower"

# One RE inverter per half: their RE gates line up as one poly line through the VDD rail,
# which is how RE reaches both read drivers.
[[stage]]
out = "RE_N0"
pull_down = "RE"
drive = 2
half = "lower"

[[stage]]
out = "RE_N1"
pull_down = "RE"
drive = 2
half = "upper"

# BIT 0
[[stage]]
out = "X0"
pull_down = "WE & D0"
pull_up = "!WE_N & !D0"
float_when = "!WE"
order = ["WE", "WE_N"]
half = "lower"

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
drive = 2                      # N 0.55, P 0.96 um
half = "lower"

[[stage]]
out = "RBL0"
pull_down = "RE & X0"
pull_up = "!RE_N0 & !X0"
float_when = "!RE"
order = ["RE", "RE_N0"]
half = "lower"

# BIT 1
[[stage]]
out = "X1"
pull_down = "WE & D1"
pull_up = "!WE_N & !D1"
float_when = "!WE"
order = ["WE", "WE_N"]
half = "upper"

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
drive = 2                      # N 0.55, P 0.96 um
half = "upper"

[[stage]]
out = "RBL1"
pull_down = "RE & X1"
pull_up = "!RE_N1 & !X1"
float_when = "!RE"
order = ["RE", "RE_N1"]
half = "upper"

[sizing]
wn_ref = 0.275                 # um
wp_ref = 0.275
drive = 2                      # stands in for the release 2 cell in the budget test
shrink = {}

[layout]
# As cem_lat2_1, then a break and the read driver, with the RE inverter beside the driver's
# X column; the upper half leaves the WE inverter's column empty.
lower = ["WE", "D0", "WE/WE_N", "WE_N/WE", "Q0", "X0", "", "RE", "X0", "RE/RE_N0"]
upper = ["", "D1", "WE/WE_N", "WE_N/WE", "Q1", "X1", "", "RE", "X1", "RE/RE_N1"]
