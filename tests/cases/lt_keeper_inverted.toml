name = "lt_keeper_inverted"
about = "deliberately broken latch: the keeper is clocked by WE instead of WE_N (design review L4, O2)"
kit = "ihp-sg13g2"
inputs = ["D", "WE"]
outputs = ["Q"]
reference = "none"

[function]
latch = [{ q = "Q", data = "D", enable = "WE" }]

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
pull_down = "WE & Q"
pull_up = "!WE_N & !Q"
float_when = "!WE"
order = ["WE", "WE_N"]
keeper = true
half = "lower"

[[stage]]
out = "Q"
pull_down = "X"
half = "lower"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
