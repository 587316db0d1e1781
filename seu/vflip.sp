* Flip voltage of ${node} of ${cell} holding ${value}, ${corner}: ${node} starts at ${start} V with the rest of its loop at the stored state, ${clock} held at ${hold}
${setup}
.include ${netlist}
.option reltol=1e-4

* SUPPLY AND INPUTS
Vdd vdd 0 ${vdd}
${sources}

* CELL AND LOADS; start voltages by .ic, without uic, so that the rest of the cell starts solved
Xdut ${ports} ${cell}
${loads}
.ic ${start_ic}

.control
set num_threads=1
tran ${tstep}n ${t_stop}n
meas tran out_end find v(${output}) at=${t_judge}n
quit
.endc
.end
