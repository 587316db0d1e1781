* HVINV_X1, typical corner: supply energy over one whole input cycle, for the characteriser's
* cross-check. A straight ramp of 40 ps (10-90%), 2 fF on Y. Prints cycle_charge (C, from VDD).
.lib cornerMOShv.lib mos_tt
.include netlist.spice
.temp 25

Vvdd vdd 0 3.3
Vvss vss 0 0
Va a 0 pulse(0 3.3 1n 50p 50p 10n 20n)
X1 a y vdd vss HVINV_X1
Cl y 0 2f

.tran 2p 42n
.meas tran cycle_charge integ i(vvdd) from=21n to=41n
.meas tran y_start find v(y) at=21n

.control
set num_threads=1
run
quit
.endc
.end
