name = "t_bad"
about = "deliberately broken spec: an input named like an inner stack net"
kit = "ihp-sg13g2"
inputs = ["A", "Y_n0"]
outputs = ["Y"]
function.Y = "!(A&Y_n0)"
reference = "none"

[[stage]]
out = "Y"
pull_down = "A&Y_n0"
half = "lower"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
