name = "t_lat2_nor"
about = "two latches and Y = !(Q0 | Q1), so one data slot moves Y from both bits"
kit = "ihp-sg13g2"
inputs = ["D0", "D1", "WE"]
outputs = ["Q0", "Q1", "Y"]
reference = "none"

[function]
latch = [{ q = "Q0", data = "D0", enable = "WE" },
         { q = "Q1", data = "D1", enable = "WE" }]
Y = "!(Q0 | Q1)"

[[stage]]
out = "WE_N"
pull_down = "WE"
drive = 2
half = "lower"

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
drive = 2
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
drive = 2
half = "upper"

[[stage]]
out = "Y"
pull_down = "Q0 | Q1"
half = "lower"

[sizing]
wn_ref = 0.275
wp_ref = 0.275
drive = 1
