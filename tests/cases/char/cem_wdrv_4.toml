name = "cem_wdrv_4"
about = "write-bitline driver"
kit = "ihp-sg13g2"
inputs = ["A"]
outputs = ["X"]
function.X = "A"
reference = "sg13g2_buf_4"

[[stage]]
out = "A_N"
pull_down = "A"
half = "upper"
drive = 0.85                   # N 0.63, P 0.95 um, as the kit twin's first stage; two channel tracks

[[stage]]
out = "X"
pull_down = "A_N"
half = "lower"

[sizing]
wn_ref = 0.74
wp_ref = 1.12
drive = 4                      # stands in for the release 2 cell in the budget test
shrink = {}
