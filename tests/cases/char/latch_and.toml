name = "t_latch_and"
about = "one latch and Y = !(Q & S): a logic input whose output reads the stored bit"
kit = "ihp-sg13g2"
inputs = ["D", "WE", "S"]
outputs = ["Y"]
reference = "none"

[function]
latch = [{ q = "Q", data = "D", enable = "WE" }]
Y = "!(Q & S)"

[[stage]]
out = "WE_N"
pull_down = "WE"
half = "lower"

[[stage]]
out = "X"
pull_down = "WE & D"
pull_up = "!WE_N & !D"
float_when = "!WE"
order = ["WE", "WE_N"]
half = "lower"

[[stage]]
out = "X"
pull_down = "WE_N & Q"
pull_up = "!WE & !Q"
float_when = "WE"
order = ["WE_N", "WE"]
keeper = true
half = "lower"

[[stage]]
out = "Q"
pull_down = "X"
half = "lower"

[[stage]]
out = "Y"
pull_down = "Q & S"
half = "lower"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
