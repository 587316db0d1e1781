# HVDLAT and HVDFFR on one grid point, the first of char/cells.toml's grids (0.04 ns, 2 fF), with its
# [constraint] table on that slew: make check-constraints searches them afresh at typ.

[grid]
slew_ns = [0.04]
load_pf = [0.002]
capacitance_point = [0, 0]
specify_point = [0, 0]

[constraint]
slew_ns = [0.04]
load_pf = 0.002
start_ns = 0.1
half_width_ns = 0.2048
steps = 12
widenings = 6
settle_ns = 2.0
specify_point = [0, 0]

[cell.HVDLAT]
inputs = ["D", "GATE"]
outputs = { Q = "IQ" }
latch = { enable = "GATE", data_in = "D" }

[cell.HVDFFR]
inputs = ["CLK", "D", "RESET_B"]
outputs = { Q = "IQ", Q_N = "IQN" }
flop = { clocked_on = "CLK", next_state = "D", clear = "!RESET_B" }
