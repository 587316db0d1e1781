.subckt HVDLAT D GATE Q VDD VSS
X0 xb x VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X1 dn D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X2 VDD GATE gn VDD sg13_hv_pmos w=0.84u l=0.4u
X3 Q x VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X4 gp gn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X5 x gn dn VDD sg13_hv_pmos w=1.68u l=0.4u
X6 VSS GATE gn VSS sg13_hv_nmos w=0.42u l=0.45u
X7 dn D VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X8 nf xb x VSS sg13_hv_nmos w=0.42u l=0.45u
X11 x gp dn VSS sg13_hv_nmos w=0.84u l=0.45u
X12 Q x VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X13 gp gn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X14 xb x VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X15 VSS gn nf VSS sg13_hv_nmos w=0.42u l=0.45u
X9 x xb VDD VDD sg13_hv_pmos w=0.3u l=1u
.ends HVDLAT
