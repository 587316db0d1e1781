* HVDFFR clock-to-Q push-out near setup: typ_3p30V_25C, extracted netlist, CLK and D on 0.04 ns (10-90%), 2 fF on Q; D rises setup + extra ps before CLK, setup being the Liberty's at that point (81.1 ps); prints cq_EXTRAps (s)
.lib cornerMOShv.lib mos_tt
.include ../../extracted/HVDFFR.spice
.temp 25
.option reltol=1e-4
.param setup=81.1 extra=10

Vvdd vdd 0 3.3
Vvss vss 0 0
* a clock pulse at 0.1 ns stores 0; the measured rise is at 5 ns, 50% at 5 ns
Vclk clk 0 pwl(0 0 0.1n 0 0.15n 3.3 1.15n 3.3 1.2n 0 4.975n 0 5.025n 3.3)
Vd d 0 pwl(0 0 {5n - (setup + extra) * 1p - 0.025n} 0 {5n - (setup + extra) * 1p + 0.025n} 3.3)
Vreset reset_b 0 3.3
Xdut clk d reset_b q q_n vdd vss HVDFFR
Cq q 0 2f

.control
set num_threads=1
foreach extra 1 5 10 15 20 25 30 40 50 250
  alterparam extra = $extra
  reset
  tran 1p 9n 0 5p
  meas tran cq trig v(clk) val=1.65 td=4.9n rise=1 targ v(q) val=1.65 td=4.9n rise=1
  echo "cq_{$extra}ps = $&cq"
end
.endc
.end
