name = "ly_mux_cross"
about = "2:1 mux of clocked inverters, one per half: Y has only diffusion contacts in both halves"
kit = "ihp-sg13g2"
inputs = ["A", "B", "S"]
outputs = ["Y"]
function.Y = "!(S&A | !S&B)"
reference = "none"

[[stage]]
out = "S_N"
pull_down = "S"
drive = 2                      # N 0.55, P 0.55 um
half = "lower"

[[stage]]
out = "Y"
pull_down = "S & A"
pull_up = "!S_N & !A"
float_when = "!S"
order = ["S", "S_N"]
half = "lower"

[[stage]]
out = "Y"
pull_down = "S_N & B"
pull_up = "!S & !B"
float_when = "S"
order = ["S_N", "S"]
half = "upper"

[sizing]
wn_ref = 0.275
wp_ref = 0.275
drive = 1
shrink = {}

[layout]
# The upper half's six empty columns leave column 9 free of pFET Activ in both halves,
# where Y crosses the VDD rail in GatPoly alone.
lower = ["S", "A", "S/S_N"]
upper = ["", "", "", "", "", "", "B", "S_N/S"]
