name = "rbl"
about = "two latches with a tri-state read driver per bit, as cells/cem_lat2rd_1.toml"
kit = "ihp-sg13g2"
inputs = ["D0", "D1", "WE", "RE"]
outputs = ["RBL0", "RBL1"]
reference = "sg13g2_dlhq_1 + sg13g2_ebufn_2 per bit"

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

[[stage]]
out = "RE_N0"
group = "RE_N"
pull_down = "RE"
drive = 2
half = "lower"

[[stage]]
out = "RE_N1"
group = "RE_N"
pull_down = "RE"
drive = 2
half = "upper"

# BIT 0
[[stage]]
out = "X0"
group = "X"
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
group = "Q"
pull_down = "X0"
drive = 2
half = "lower"

[[stage]]
out = "RBL0"
group = "RBL"
pull_down = "RE & X0"
pull_up = "!RE_N0 & !X0"
float_when = "!RE"
order = ["RE", "RE_N0"]
half = "lower"

# BIT 1
[[stage]]
out = "X1"
group = "X"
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
group = "Q"
pull_down = "X1"
drive = 2
half = "upper"

[[stage]]
out = "RBL1"
group = "RBL"
pull_down = "RE & X1"
pull_up = "!RE_N1 & !X1"
float_when = "!RE"
order = ["RE", "RE_N1"]
half = "upper"

[sizing]
wn_ref = 0.275                 # um
wp_ref = 0.275
drive = 1
shrink = {}
