* HVINV_X1, typical corner: supply current at the DC operating point with A = 0 and A = 1,
* for the characteriser's cross-check. Prints current_a0 and current_a1 (A, into VDD's + node).
.lib cornerMOShv.lib mos_tt
.include netlist.spice
.temp 25

Vvdd vdd 0 3.3
Vvss vss 0 0
Va a 0 0
X1 a y vdd vss HVINV_X1

.control
set num_threads=1
op
let current_a0 = i(vvdd)
print current_a0
alter va 3.3
op
let current_a1 = i(vvdd)
print current_a1
quit
.endc
.end
