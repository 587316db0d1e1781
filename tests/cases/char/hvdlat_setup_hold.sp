* HVDLAT setup or hold at GATE and D transition 0.04 ns, typ_3p30V_25C, written apart from char/templates/constraint.sp
.lib cornerMOShv.lib mos_tt
.include ${netlist}
.temp 25
.option reltol=1e-4

* 0.04 ns 10-90% is a 0.05 ns ramp from rail to rail. GATE falls with its 50% point at 5 ns; D moves
* from OLD to NEW with its 50% point at ${data_mid} ns (setup before 5 ns, hold after).
Vvdd vdd 0 3.3
Vgate gate 0 pwl(0 3.3 4.975n 3.3 5.025n 0)
Vd d 0 pwl(0 ${old} ${data_start}n ${old} ${data_end}n ${new})

Xdut d gate q vdd 0 HVDLAT
Cq q 0 2f

.tran 1p 10.5n 0 10p
.meas tran q_before find v(q) at=4n
.meas tran q_low min v(q) from=${judge_from}n to=10n
.meas tran q_high max v(q) from=${judge_from}n to=10n

.control
set num_threads=1
run
quit
.endc
.end
