# HVDLAT on a one-point grid, with a first bracket far above every answer and no widening.

[grid]
slew_ns = [0.04]
load_pf = [0.002]
capacitance_point = [0, 0]
specify_point = [0, 0]

[constraint]
slew_ns = [0.04]
load_pf = 0.002
start_ns = 5.0
half_width_ns = 0.1
steps = 2
widenings = 0
settle_ns = 2.0
specify_point = [0, 0]

[cell.HVDLAT]
inputs = ["D", "GATE"]
outputs = { Q = "IQ" }
latch = { enable = "GATE", data_in = "D" }
