name = "lt_a22oi_swapped"
about = "read combine with A1 and B1 exchanged in the pull-down"
kit = "ihp-sg13g2"
inputs = ["A1", "A2", "B1", "B2"]
outputs = ["Y"]
function.Y = "!(A1&A2 | B1&B2)"
reference = "sg13g2_a22oi_1"

[[stage]]
out = "Y"
pull_down = "B1&A2 | A1&B2"    # A1 and B1 exchanged
order = ["A1", "B1"]           # late inputs, nearest the output
half = "lower"

[sizing]
wn_ref = 0.45                  # um
wp_ref = 0.62
drive = 1
shrink = {}                    # written back by the area loop
