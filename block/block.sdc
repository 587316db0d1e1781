# Input to output paths against a virtual 20 MHz clock. The latch bank's capture pulse is high from
# 20 to 45 ns, after the inputs have settled at 10 ns. The alarm register runs on clk at 20 MHz, and
# rst_n is timed against it for recovery and removal.
create_clock -name vclk -period 50.0
create_clock -name capture -period 50.0 -waveform {20.0 45.0} [get_ports capture]
create_clock -name clk -period 50.0 [get_ports clk]
set_input_delay 10.0 -clock vclk [all_inputs -no_clocks]
set_output_delay 10.0 -clock vclk [all_outputs]
set_driving_cell -lib_cell HVINV_X1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]
