* Write sweep: the ${family} jamb latch writes ${value} against its weak feedback inverter at ratio ${ratio}, ${corner}; GATE open ${window} ns
.lib ${models} ${section}
.include ${circuit}
.temp ${temp}
.option reltol=1e-4

* SUPPLY AND INPUTS: D at the value that writes ${value}; GATE's phases GP and GN swing in ${ramp} ns,
* crossing at mid-swing, open from ${t_open} ns to ${t_close} ns
Vdd vdd 0 ${vdd}
Vd d 0 ${d}
Vgp gp 0 pwl(0 0 ${t_open_start}n 0 ${t_open_end}n ${vdd} ${t_close_start}n ${vdd} ${t_close_end}n 0)
Vgn gn 0 pwl(0 ${vdd} ${t_open_start}n ${vdd} ${t_open_end}n 0 ${t_close_start}n 0 ${t_close_end}n ${vdd})

* LATCH, holding the other value at the start
Xjamb d gp gn q vdd 0 JAMB
Cq q 0 ${load}f
.ic v(xjamb.x)=${x_start} v(xjamb.xb)=${xb_start}

.control
set num_threads=1
tran ${tstep}n ${t_stop}n
meas tran x_end find v(xjamb.x) at=${t_stop}n
meas tran xb_end find v(xjamb.xb) at=${t_stop}n
wrdata trace.txt v(gp) v(xjamb.xb)
quit
.endc
.end
