* ${cell}: ${related} to ${pin} (rising_edge), stored value first, input slew ${slew} ns, load ${load} pF, ${corner}
.lib cornerMOShv.lib ${section}
.include ${netlist}
.temp ${temp}
.option reltol=1e-4

* SUPPLIES
Vvdd vdd 0 ${vdd}
Vvss vss 0 0

* INPUTS: ${related} rises at 0.1 ns and falls with ${data} low, so 0 is stored; ${data} rises; ${related} rises at ${t_a} ns.
* ${related} falls at ${t_fall} ns; ${data} falls; ${related} rises at ${t_b} ns. ${clear} is held high.
Vin ${related_node} 0 pwl(${clock_wave})
Vdata ${data_node} 0 pwl(${data_wave})
Vclear ${clear_node} 0 ${vdd}

* CELL AND LOAD
Xdut ${ports} ${cell}
Cload ${pin_node} 0 ${load}p

.tran ${tstep}n ${t_stop}n 0 ${tmax}n

* EDGE A: output ${out_a}
.meas tran stored_a find v(${pin_node}) at=${t_a}n
.meas tran delay_a trig v(${related_node}) val=${v_mid} td=${t_a}n rise=1 targ v(${pin_node}) val=${v_mid} td=${t_a}n ${out_a}=1
.meas tran slew_a trig v(${pin_node}) val=${slew_start_a} td=${t_a}n ${out_a}=1 targ v(${pin_node}) val=${slew_stop_a} td=${t_a}n ${out_a}=1
.meas tran charge_a integ i(vvdd) from=${t_a}n to=${t_a_end}n
.meas tran input_charge_a integ i(vin) from=${t_a}n to=${t_a_end}n
.meas tran settled_a find v(${pin_node}) at=${t_a_end}n
.meas tran input_charge_fall integ i(vin) from=${t_fall}n to=${t_data_b}n

* EDGE B: output ${out_b}
.meas tran stored_b find v(${pin_node}) at=${t_b}n
.meas tran delay_b trig v(${related_node}) val=${v_mid} td=${t_b}n rise=1 targ v(${pin_node}) val=${v_mid} td=${t_b}n ${out_b}=1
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
