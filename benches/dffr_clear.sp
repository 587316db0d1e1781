* HVDFFR clear bench: RESET_B = 0 and D = 1 while CLK runs at 50 MHz; prints the peak of Q while the clear is held (q_peak in V, q_peak_pct in % of VDD) and Q after the clear is released (q_release_pct)

* SUPPLY AND INPUTS
Vdd vdd 0 {vdd}
Vd d 0 {vdd}
* RESET_B low over five rising edges (10, 30, 50, 70 and 90 ns), released at 105 ns before the edge at 110 ns
Vreset reset_b 0 pwl(0 0 105n 0 105.2n {vdd})
Vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)

* CELL AND LOAD
Xdut clk d reset_b q q_n vdd 0 HVDFFR
Cq q 0 5f
Cqn q_n 0 5f

.control
set num_threads=1
tran 5p 120n
meas tran q_peak max v(q) from=0 to=105n
meas tran q_release find v(q) at=118n
meas tran supply avg v(vdd) from=0 to=120n
let q_peak_pct = 100 * q_peak / supply
let q_release_pct = 100 * q_release / supply
echo "q_peak_pct = $&q_peak_pct"
echo "q_release_pct = $&q_release_pct"
.endc
.end
