name = "t_bad"
about = "deliberately broken spec: two stages drive Y"
kit = "ihp-sg13g2"
inputs = ["A", "B"]
outputs = ["Y"]
function.Y = "!(A&B)"
reference = "none"

[[stage]]
out = "Y"
pull_down = "A&B"
half = "lower"

[[stage]]
out = "Y"
pull_down = "A"
half = "upper"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
