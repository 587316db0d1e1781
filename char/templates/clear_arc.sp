* ${cell}: ${related} to ${pin} (${kind}), ${side}, input slew ${slew} ns, load ${load} pF, ${corner}
.lib cornerMOShv.lib ${section}
.include ${netlist}
.temp ${temp}
.option reltol=1e-4

* SUPPLIES
Vvdd vdd 0 ${vdd}
Vvss vss 0 0

* INPUTS: ${clock} rises at 0.1 ns with ${data} high, so 1 is stored, and takes its side level at ${t_open} ns.
* ${related} falls at ${t_a} ns, clearing the flip-flop, and rises at ${t_b} ns, which leaves ${pin} as it is.
Vclock ${clock_node} 0 pwl(${clock_wave})
Vdata ${data_node} 0 ${data_level}
Vin ${related_node} 0 pwl(${clear_wave})

* CELL AND LOAD
Xdut ${ports} ${cell}
Cload ${pin_node} 0 ${load}p

.tran ${tstep}n ${t_stop}n 0 ${tmax}n

* EDGE A: output ${out_a}
.meas tran stored_a find v(${pin_node}) at=${t_a}n
.meas tran delay_a trig v(${related_node}) val=${v_mid} td=${t_a}n fall=1 targ v(${pin_node}) val=${v_mid} td=${t_a}n ${out_a}=1
.meas tran slew_a trig v(${pin_node}) val=${slew_start_a} td=${t_a}n ${out_a}=1 targ v(${pin_node}) val=${slew_stop_a} td=${t_a}n ${out_a}=1
.meas tran charge_a integ i(vvdd) from=${t_a}n to=${t_b}n
.meas tran input_charge_a integ i(vin) from=${t_a}n to=${t_b}n
.meas tran settled_a find v(${pin_node}) at=${t_b}n

* EDGE B: no output edge
.meas tran charge_b integ i(vvdd) from=${t_b}n to=${t_c}n
.meas tran input_charge_b integ i(vin) from=${t_b}n to=${t_c}n
.meas tran settled_b find v(${pin_node}) at=${t_c}n

.control
set num_threads=1
run
quit
.endc
.end
