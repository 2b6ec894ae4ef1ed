name = "lt_bad_stage_latch"
about = "deliberately broken spec: a storage stage in the old form, a latch inside [[stage]]"
kit = "ihp-sg13g2"
inputs = ["D", "WE"]
outputs = ["Q"]
function.Q = "D"
reference = "none"

[[stage]]
out = "Q"
latch = { q = "Q", data = "D", enable = "WE" }
half = "lower"

[sizing]
wn_ref = 0.5
wp_ref = 0.7
drive = 1
