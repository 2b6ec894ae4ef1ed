name = "t_bad"
about = "deliberately broken spec: unbalanced parenthesis in the pull-down"
kit = "ihp-sg13g2"
inputs = ["A", "B"]
outputs = ["Y"]
function.Y = "!(A&B)"
reference = "none"

[[stage]]
out = "Y"
pull_down = "A&(B"
half = "lower"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
