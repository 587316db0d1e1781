* an inverter whose NMOS has a model that is not an sg13 MOSFET
.subckt T A Y VDD VSS
X0 Y A VSS VSS nokit_nmos w=0.42u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=0.84u l=0.4u
.ends T
