* an inverter written with continuation lines and a wiring capacitor
.subckt T A Y
+ VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.42u
+ l=0.45u ng=2 m=1
X1 Y A VDD VDD sg13_hv_pmos w=0.84u l=0.4u
Cw0 Y VSS 1.5f
.ends T
