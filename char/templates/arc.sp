* ${cell}: ${related} to ${pin} (${sense}), ${side}, input slew ${slew} ns, load ${load} pF, ${corner}
.lib cornerMOShv.lib ${section}
.include ${netlist}
.temp ${temp}
.option reltol=1e-4

* SUPPLIES
Vvdd vdd 0 ${vdd}
Vvss vss 0 0

* INPUTS: ${related} ramps ${first} at ${t_a} ns and back at ${t_b} ns, full swing in ${ramp} ns
Vin ${related_node} 0 pwl(0 ${v_start} ${t_a}n ${v_start} ${t_a_end}n ${v_end} ${t_b}n ${v_end} ${t_b_end}n ${v_start})
${side_sources}

* CELL AND LOAD
Xdut ${ports} ${cell}
Cload ${pin_node} 0 ${load}p

.tran ${tstep}n ${t_stop}n

* EDGE A: output ${out_a}
.meas tran delay_a trig v(${related_node}) val=${v_mid} td=${t_a}n ${in_a}=1 targ v(${pin_node}) val=${v_mid} td=${t_a}n ${out_a}=1
.meas tran slew_a trig v(${pin_node}) val=${slew_start_a} td=${t_a}n ${out_a}=1 targ v(${pin_node}) val=${slew_stop_a} td=${t_a}n ${out_a}=1
.meas tran charge_a integ i(vvdd) from=${t_a}n to=${t_b}n
.meas tran input_charge_a integ i(vin) from=${t_a}n to=${t_b}n
.meas tran settled_a find v(${pin_node}) at=${t_b}n

* EDGE B: output ${out_b}
.meas tran delay_b trig v(${related_node}) val=${v_mid} td=${t_b}n ${in_b}=1 targ v(${pin_node}) val=${v_mid} td=${t_b}n ${out_b}=1
.meas tran slew_b trig v(${pin_node}) val=${slew_start_b} td=${t_b}n ${out_b}=1 targ v(${pin_node}) val=${slew_stop_b} td=${t_b}n ${out_b}=1
.meas tran charge_b integ i(vvdd) from=${t_b}n to=${t_c}n
.meas tran input_charge_b integ i(vin) from=${t_b}n to=${t_c}n
.meas tran settled_b find v(${pin_node}) at=${t_c}n

.control
set num_threads=1
run
quit
.endc
.end
