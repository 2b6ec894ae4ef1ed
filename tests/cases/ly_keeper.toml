name = "ly_keeper"
about = "one latch in the lower half: 0.30 um keeper fingers beside 0.55 um write and output devices"
kit = "ihp-sg13g2"
inputs = ["D", "WE"]
outputs = ["Q"]
reference = "none"

[function]
latch = [{ q = "Q", data = "D", enable = "WE" }]

[[stage]]
out = "WE_N"
pull_down = "WE"
drive = 2                      # N 0.55, P 0.55 um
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
keeper = true                  # 0.30 um, the least contacted width
half = "lower"

[[stage]]
out = "Q"
pull_down = "X"
drive = 2
half = "lower"

[sizing]
wn_ref = 0.275                 # write stack N 0.55, P 0.55 um
wp_ref = 0.275
drive = 1
shrink = {}

[layout]
# The lower half of cem_lat2_1: the keeper (columns 7 and 9) shares X with the write stack on
# its left and VSS, VDD with the output inverter on its right.
lower = ["WE", "D", "WE/WE_N", "WE_N/WE", "Q", "X"]
