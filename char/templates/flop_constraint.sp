* ${cell}: ${check}, ${detail}, ${related} slew ${related_slew} ns, ${constrained} slew ${constrained_slew} ns, ${corner}
.lib cornerMOShv.lib ${section}
.include ${netlist}
.temp ${temp}
.option reltol=1e-4

* SUPPLIES
Vvdd vdd 0 ${vdd}
Vvss vss 0 0

* INPUTS
Vclock ${clock_node} 0 pwl(${clock_wave})
Vdata ${data_node} 0 pwl(${data_wave})
Vclear ${clear_node} 0 pwl(${clear_wave})

* CELL AND LOAD
Xdut ${ports} ${cell}
Cload ${pin_node} 0 ${load}p

.tran ${tstep}n ${t_stop}n 0 ${tmax}n

* Q must stay within ${band_low} to ${band_high} V from ${t_from} ns to the end; the run stops once it leaves.
.control
set num_threads=1
stop when v(${pin_node}) < ${band_low} when time > ${t_from}n
stop when v(${pin_node}) > ${band_high} when time > ${t_from}n
${deadline_stop}
run
${deadline_check}
meas tran q_before find v(${pin_node}) at=${t_before}n
${level_measures}
meas tran t_last max time
${event_measures}
quit
.endc
.end
