name = "ly_given"
about = "NAND2 and inverter in the lower half, in columns given by the spec"
kit = "ihp-sg13g2"
inputs = ["A", "B"]
outputs = ["X"]
function.X = "A&B"
reference = "none"

[[stage]]
out = "Y"
pull_down = "A & B"
half = "lower"

[[stage]]
out = "X"
pull_down = "Y"
half = "lower"

[sizing]
wn_ref = 0.4                   # NAND2 N 0.80, P 0.60 um; inverter N 0.40, P 0.60 um
wp_ref = 0.6
drive = 1
shrink = {}

[layout]
lower = ["A", "B", "", "Y"]
