name = "t_bad"
about = "deliberately broken spec: no function for Y"
kit = "ihp-sg13g2"
inputs = ["A", "B"]
outputs = ["Y", "Z"]
function.Z = "A"
reference = "none"

[[stage]]
out = "Y"
pull_down = "A&B"
half = "lower"

[[stage]]
out = "Z"
pull_down = "Y"
half = "upper"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
