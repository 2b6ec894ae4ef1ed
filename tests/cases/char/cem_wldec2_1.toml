name = "cem_wldec2_1"
about = "word-line decoder, a stand-in for the release 2 cell in the budget test"
kit = "ihp-sg13g2"
inputs = ["A", "B"]
outputs = ["X"]
function.X = "A&B"
reference = "sg13g2_and2_1"

[[stage]]
out = "X_N"
pull_down = "A&B"
half = "upper"

[[stage]]
out = "X"
pull_down = "X_N"
half = "lower"

[sizing]
wn_ref = 0.74
wp_ref = 1.12
drive = 1
shrink = {}
