name = "t_nand3"
about = "three-input NAND"
kit = "ihp-sg13g2"
inputs = ["A", "B", "C"]
outputs = ["Y"]
function.Y = "!(A&B&C)"
reference = "none"

[[stage]]
out = "Y"
pull_down = "A&B&C"
half = "lower"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
