name = "lt_nested_not"
about = "worked gate of Chapter 5 section 25.3 with its function under nested negations"
kit = "ihp-sg13g2"
inputs = ["A", "B", "C"]
outputs = ["Y"]
function.Y = "!!!(A & !!(B | C))"
reference = "none"

[[stage]]
out = "Y"
pull_down = "A&(B|C)"
half = "lower"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
