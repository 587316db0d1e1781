# A 2 x 2 grid of the inverter, for the characteriser's own tests.

[grid]
slew_ns = [0.04, 0.5]
load_pf = [0.002, 0.03]
capacitance_point = [0, 0]
specify_point = [1, 1]

[cell.HVINV_X1]
inputs = ["A"]
outputs = { Y = "!A" }
