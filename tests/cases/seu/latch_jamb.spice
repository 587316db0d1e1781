* positive latch with an unclocked weak feedback inverter: its loop is closed at both GATE levels and written while GATE = 1
.subckt T D GATE Q VDD VSS
* GATE buffers: gn = !GATE, gp = GATE
X1 gn GATE VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X2 gn GATE VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X3 gp gn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X4 gp gn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* input inverter and transmission gate, on while GATE = 1
X5 dn D VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X6 dn D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X7 x gp dn VSS sg13_hv_nmos w=0.84u l=0.45u
X8 x gn dn VDD sg13_hv_pmos w=1.68u l=0.4u
* forward and output inverters
X9 xb x VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X10 xb x VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X15 Q x VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X16 Q x VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* weak feedback inverter, unclocked
X11 x xb VSS VSS sg13_hv_nmos w=0.42u l=0.9u
X12 x xb VDD VDD sg13_hv_pmos w=0.42u l=0.8u
.ends T
