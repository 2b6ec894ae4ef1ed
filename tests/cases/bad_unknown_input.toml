name = "t_bad"
about = "deliberately broken spec: a pull-down input that is neither a cell input nor a stage output"
kit = "ihp-sg13g2"
inputs = ["A", "B"]
outputs = ["Y"]
function.Y = "!(A&B)"
reference = "none"

[[stage]]
out = "Y"
pull_down = "A&C"
half = "lower"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
