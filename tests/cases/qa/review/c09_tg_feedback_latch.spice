* TGL, latch with a transmission gate in its feedback, transparent while GATE=1
.subckt TGL D GATE Q VDD VSS
X0 gn GATE VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X1 gn GATE VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X2 gp gn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X3 gp gn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X4 dn D VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X5 dn D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X6 x gp dn VSS sg13_hv_nmos w=0.84u l=0.45u
X7 x gn dn VDD sg13_hv_pmos w=1.68u l=0.4u
X8 xb x VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X9 xb x VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X10 xf xb VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X11 xf xb VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X12 x gn xf VSS sg13_hv_nmos w=0.42u l=0.45u
X13 x gp xf VDD sg13_hv_pmos w=0.84u l=0.4u
X14 Q xf VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X15 Q xf VDD VDD sg13_hv_pmos w=1.68u l=0.4u
.ends TGL
