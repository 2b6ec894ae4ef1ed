name = "cem_wdrv_2"
about = "write-bitline driver, as cells/cem_wdrv_2.toml for the area loop tests"
kit = "ihp-sg13g2"
inputs = ["A"]
outputs = ["X"]
function.X = "A"
reference = "sg13g2_buf_2"

[[stage]]
out = "A_N"
pull_down = "A"
half = "upper"
drive = 0.85                   # N 0.63, P 0.95 um

[[stage]]
out = "X"
pull_down = "A_N"
half = "both"

[sizing]
wn_ref = 0.74
wp_ref = 1.12
drive = 2
shrink = {}
