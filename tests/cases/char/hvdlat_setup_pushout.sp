* HVDLAT D-to-Q at D rising ${setup} ns before GATE falls, slow_3p00V_125C, GATE and D on 0.04 ns (10-90%), 2 fF on Q
.lib cornerMOShv.lib mos_ss
.include ${netlist}
.temp 125
.option reltol=1e-4
.param setup=${setup}n

* 0.04 ns 10-90% is a 0.05 ns ramp from rail to rail. GATE is high from the start with D low, GATE
* falls with its 50% point at 5 ns.
Vvdd vdd 0 3.0
Vgate gate 0 pwl(0 3.0 4.975n 3.0 5.025n 0)
Vd d 0 pwl(0 0 {5n - setup - 25p} 0 {5n - setup + 25p} 3.0)

Xdut d gate q vdd 0 HVDLAT
Cq q 0 2f

* Measure the delay only when Q crossed, because spice.run rejects a failed measure.
.control
set num_threads=1
tran 1p 9n 0 5p
meas tran q_before find v(q) at=1n
meas tran q_low min v(q) from=7n to=9n
meas tran q_top max v(q) from=1n to=9n
if q_top > 1.5
  meas tran delay trig v(d) val=1.5 rise=1 targ v(q) val=1.5 rise=1
else
  echo "delay = -1"
end
quit
.endc
.end
