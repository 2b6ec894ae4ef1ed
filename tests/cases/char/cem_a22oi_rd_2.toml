name = "cem_a22oi_rd_2"
about = "read combine, drive 2"
kit = "ihp-sg13g2"
inputs = ["A1", "A2", "B1", "B2"]
outputs = ["Y"]
function.Y = "!(A1&A2 | B1&B2)"
reference = "sg13g2_a22oi_1"

[[stage]]
out = "Y"
pull_down = "A1&A2 | B1&B2"    # output-low condition
order = ["A1", "B1"]           # late inputs, nearest the output
half = "lower"

[sizing]
# cem_a22oi_rd_1 at drive 2, standing in for the release 2 cell in the budget test
wn_ref = 0.45                  # um
wp_ref = 0.56
drive = 2
shrink = {}                    # written back by the area loop
