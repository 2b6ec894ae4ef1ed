name = "t_a_and_b_or_c"
about = "worked gate of Chapter 5 section 25.3"
kit = "ihp-sg13g2"
inputs = ["A", "B", "C"]
outputs = ["Y"]
function.Y = "!(A&(B|C))"
reference = "none"

[[stage]]
out = "Y"
pull_down = "A&(B|C)"
half = "lower"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
