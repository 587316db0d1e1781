* HVDLAT that never stores: Q is held at VSS, D and GATE only drive gates.
.subckt HVDLAT D GATE Q VDD VSS
XND dn D VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XNG gn GATE VSS VSS sg13_hv_nmos w=0.42u l=0.45u ng=1
XNQ Q VDD VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
.ends HVDLAT
