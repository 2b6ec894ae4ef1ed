name = "t_tristate"
about = "read-bitline driver: Z = !A while RE is 1, high impedance otherwise"
kit = "ihp-sg13g2"
inputs = ["A", "RE"]
outputs = ["Z"]
function.Z = "!A"
function.three_state.Z = "!RE"
reference = "none"

[[stage]]
out = "RE_N"
pull_down = "RE"
half = "lower"

[[stage]]
out = "Z"
pull_down = "RE & A"
pull_up = "!RE_N & !A"
float_when = "!RE"
half = "lower"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
