* ${cell}: ${related} rises and falls with ${side}, ${pin} unchanged, input slew ${slew} ns, load ${load} pF, ${corner}
.lib cornerMOShv.lib ${section}
.include ${netlist}
.temp ${temp}
.option reltol=1e-4

* SUPPLIES
Vvdd vdd 0 ${vdd}
Vvss vss 0 0

* INPUTS: ${clock} pulses at 0.1 ns, which stores ${data}${unless}, and takes its side level at ${t_open} ns.
* ${related} rises at ${t_a} ns and falls at ${t_b} ns.
${sources}

* CELL AND LOAD
Xdut ${ports} ${cell}
Cload ${pin_node} 0 ${load}p

.tran ${tstep}n ${t_stop}n 0 ${tmax}n

* EDGE A: ${related} rises
.meas tran stored_a find v(${pin_node}) at=${t_a}n
.meas tran charge_a integ i(vvdd) from=${t_a}n to=${t_b}n
.meas tran input_charge_a integ i(${related_source}) from=${t_a}n to=${t_b}n
.meas tran settled_a find v(${pin_node}) at=${t_b}n

* EDGE B: ${related} falls
.meas tran charge_b integ i(vvdd) from=${t_b}n to=${t_c}n
.meas tran input_charge_b integ i(${related_source}) from=${t_b}n to=${t_c}n
.meas tran settled_b find v(${pin_node}) at=${t_c}n

.control
set num_threads=1
run
quit
.endc
.end
