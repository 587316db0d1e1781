* two cross-coupled inverters that nothing writes, beside a GATE buffer: the loop is closed at both GATE levels
.subckt T GATE Y Q VDD VSS
X1 Y GATE VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X2 Y GATE VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X3 xb x VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X4 xb x VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X5 x xb VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X6 x xb VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X7 Q x VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X8 Q x VDD VDD sg13_hv_pmos w=1.68u l=0.4u
.ends T
