* an inverter with a line that is no device
.subckt T A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.42u l=0.45u
Y1 Y A
X1 Y A VDD VDD sg13_hv_pmos w=0.84u l=0.4u
.ends T
