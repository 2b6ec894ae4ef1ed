name = "t_tristate"
about = "read-bitline driver, parsed but not built yet"
kit = "ihp-sg13g2"
inputs = ["A", "RE"]
outputs = ["Z"]
function.Z = "A"
reference = "none"

[[stage]]
out = "RE_N"
pull_down = "RE"
half = "lower"

[[stage]]
out = "Z"
pull_down = "RE & !A"
pull_up = "!RE_N & !A"
float_when = "!RE"
half = "lower"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
