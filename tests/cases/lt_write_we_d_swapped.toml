name = "lt_write_we_d_swapped"
about = "deliberately broken latch: WE and D exchanged in the write stage"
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
pull_down = "D & WE"
pull_up = "!WE_N & !WE"
float_when = "!D"
order = ["D", "WE_N"]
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

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
