name = "t_bad"
about = "deliberately broken spec: an order entry that is not an input of the stage"
kit = "ihp-sg13g2"
inputs = ["A", "B"]
outputs = ["Y"]
function.Y = "!(A&B)"
reference = "none"

[[stage]]
out = "Y"
pull_down = "A&B"
half = "lower"
order = ["C"]

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
