* ${cell}: leakage with ${state}, ${corner}
.lib cornerMOShv.lib ${section}
.include ${netlist}
.temp ${temp}
.option reltol=1e-4

* SUPPLIES
Vvdd vdd 0 ${vdd}
Vvss vss 0 0

* INPUTS
${sources}

* CELL
Xdut ${ports} ${cell}

.tran ${tstep}n ${t_stop}n
.meas tran supply_current avg i(vvdd) from=${t_from}n to=${t_at}n
${output_measures}

.control
set num_threads=1
run
quit
.endc
.end
