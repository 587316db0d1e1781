* Strike on ${node} of ${cell} holding ${value}, ${corner}: double-exponential current of ${charge} fC (tau1 ${tau1} ps, tau2 ${tau2} ps) at ${t_strike} ns; ${clock} at ${hold} after its edge at ${t_close_mid} ns
${setup}
.include ${netlist}
.option reltol=1e-4

* SUPPLY AND INPUTS: the clock opens the latch from ${t_open} ns and closes it from ${t_close} ns
Vdd vdd 0 ${vdd}
${sources}

* CELL AND LOADS
Xdut ${ports} ${cell}
${loads}

* STRIKE: out of a node at 1, into a node at 0; Vsense carries it to ground
Vsense ns 0 0
Istrike ${strike_from} ${strike_to} EXP(0 ${peak} ${t_strike}n ${tau1}p ${t_strike}n ${tau2}p)

.control
set num_threads=1
tran ${tstep}n ${t_stop}n
meas tran out_before find v(${output}) at=${t_before}n
meas tran out_end find v(${output}) at=${t_judge}n
meas tran injected integ i(Vsense) from=0 to=${t_stop}n
${node_measures}
quit
.endc
.end
