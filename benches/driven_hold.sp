* ${cell}: hold of ${data} falling, ${detail}, ${clock} and ${data} each driven by ${driver}, ${flops} flip-flop(s), ${corner}
.include ${header}
.include ${netlist}
.include ${driver_netlist}
.option reltol=1e-4

* SUPPLIES
Vvdd vdd 0 ${vdd}
Vvss vss 0 0

* DRIVERS
* their inputs carry the inverse of the waves at the flip-flops' pins
Vclock clock_in 0 pwl(${clock_wave})
Vdata data_in 0 pwl(${data_wave})
${drivers}

* FLIP-FLOPS AND LOADS
${flip_flops}

.tran ${tstep}n ${t_stop}n 0 ${tmax}n

* every Q must stay within ${band_low} to ${band_high} V from ${t_from} ns to the end; the run stops once one leaves.
.control
set num_threads=1
${stops}
run
meas tran t_last max time
meas tran t_clock when v(${clock_node})=${middle} rise=1 from=${t_before}n
meas tran t_data when v(${data_node})=${middle} fall=1 from=${t_before}n
meas tran clock_slew trig v(${clock_node}) val=${low} rise=1 td=${t_before}n targ v(${clock_node}) val=${high} rise=1 td=${t_before}n
meas tran data_slew trig v(${data_node}) val=${high} fall=1 td=${t_before}n targ v(${data_node}) val=${low} fall=1 td=${t_before}n
${measures}
quit
.endc
.end
