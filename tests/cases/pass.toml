name = "t_pass"
about = "two-way mux of transmission gates onto one net"
kit = "ihp-sg13g2"
inputs = ["A", "B", "S"]
outputs = ["Y"]
function.Y = "!S&A | S&B"
reference = "none"

[[stage]]
out = "S_N"
pull_down = "S"
half = "lower"

[[stage]]
out = "Y"
pass = { from = "A", on = "S_N", on_n = "S" }
half = "lower"

[[stage]]
out = "Y"
pass = { from = "B", on = "S", on_n = "S_N" }
half = "lower"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
