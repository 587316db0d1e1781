* HVDLAT whose output never decides: Q sits at half VDD, D and GATE only drive gates.
.subckt HVDLAT D GATE Q VDD VSS
XND dn D VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XNG gn GATE VSS VSS sg13_hv_nmos w=0.42u l=0.45u ng=1
RUP VDD Q 100k
RDOWN Q VSS 100k
.ends HVDLAT
