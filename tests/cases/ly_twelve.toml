name = "ly_twelve"
about = "twelve device columns in the lower half: AOI22, NAND3, NAND2, NOR2 and an inverter"
kit = "ihp-sg13g2"
inputs = ["A1", "A2", "B1", "B2", "C1", "C2", "C3", "D1", "D2"]
outputs = ["X", "V"]
function.X = "!(A1&A2 | B1&B2) & !(C1&C2&C3)"
function.V = "!(D1 | D2)"
reference = "none"

[[stage]]
out = "Y"
pull_down = "A1&A2 | B1&B2"
half = "lower"

[[stage]]
out = "Z"
pull_down = "C1&C2&C3"
half = "lower"

[[stage]]
out = "U"
pull_down = "Y & Z"
half = "lower"

[[stage]]
out = "X"
pull_down = "U"
half = "lower"

[[stage]]
out = "V"
pull_down = "D1 | D2"
half = "lower"

[sizing]
wn_ref = 0.3
wp_ref = 0.3
drive = 1
shrink = {}
