* Capacitance of ${node} of ${cell} holding ${value}, ${corner}: Im(Y)/omega of a small-signal current at ${freq} Hz, ${clock} held at ${hold}
${setup}
.include ${netlist}
.option reltol=1e-4

* SUPPLY AND INPUTS
Vdd vdd 0 ${vdd}
${sources}

* CELL AND LOADS, held at the stored state
Xdut ${ports} ${cell}
${loads}
.nodeset ${nodeset}

* SMALL-SIGNAL CURRENT INTO THE NODE
Iac 0 ${probe} dc 0 ac 1

.control
set num_threads=1
ac lin 1 ${freq} ${freq}
let cap = imag(1 / v(${probe})) / (2 * pi * ${freq})
print cap
quit
.endc
.end
