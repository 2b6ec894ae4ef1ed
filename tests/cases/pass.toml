name = "t_pass"
about = "transmission gate, parsed but not built yet"
kit = "ihp-sg13g2"
inputs = ["D", "WE"]
outputs = ["Q"]
function.Q = "D"
reference = "none"

[[stage]]
out = "WE_N"
pull_down = "WE"
half = "lower"

[[stage]]
out = "Q"
pass = { from = "D", on = "WE", on_n = "WE_N" }
half = "lower"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
