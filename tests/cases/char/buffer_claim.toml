# HVINV_X1 described as a buffer: its output does not do what the function says.

[grid]
slew_ns = [0.04]
load_pf = [0.002]
capacitance_point = [0, 0]
specify_point = [0, 0]

[cell.HVINV_X1]
inputs = ["A"]
outputs = { Y = "A" }
