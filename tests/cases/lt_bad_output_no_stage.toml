name = "lt_bad_output_no_stage"
about = "deliberately broken spec: an output with no stage (its stage drives Z)"
kit = "ihp-sg13g2"
inputs = ["A", "B"]
outputs = ["Y"]
function.Y = "!(A&B)"
reference = "none"

[[stage]]
out = "Z"
pull_down = "A&B"
half = "lower"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
