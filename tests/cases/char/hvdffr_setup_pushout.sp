* HVDFFR clock-to-Q at D rising ${setup} ns before CLK rises, slow_3p00V_125C, CLK and D on 0.04 ns (10-90%), 2 fF on Q
.lib cornerMOShv.lib mos_ss
.include ${netlist}
.temp 125
.option reltol=1e-4
.param setup=${setup}n

* 0.04 ns 10-90% is a 0.05 ns ramp from rail to rail. A clock pulse at 0.1 ns stores 0, the measured
* rise has its 50% point at 5 ns.
Vvdd vdd 0 3.0
Vclk clk 0 pwl(0 0 0.1n 0 0.15n 3.0 1.15n 3.0 1.2n 0 4.975n 0 5.025n 3.0)
Vd d 0 pwl(0 0 {5n - setup - 25p} 0 {5n - setup + 25p} 3.0)
Vreset reset_b 0 3.0

Xdut clk d reset_b q q_n vdd 0 HVDFFR
Cq q 0 2f

* Measure the delay only when Q crossed, because spice.run rejects a failed measure.
.control
set num_threads=1
tran 1p 9n 0 5p
meas tran q_before find v(q) at=4.9n
meas tran q_low min v(q) from=7n to=9n
meas tran q_top max v(q) from=4.9n to=9n
if q_top > 1.5
  meas tran delay trig v(clk) val=1.5 td=4.9n rise=1 targ v(q) val=1.5 td=4.9n rise=1
else
  echo "delay = -1"
end
quit
.endc
.end
