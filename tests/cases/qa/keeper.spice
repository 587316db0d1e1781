* bus keeper on the pin SH, beside an input inverter of A: a loop with no gated write, and no clock pin
.subckt T A SH Y VDD VSS
* keeper: strong inverter of SH onto k, long-channel inverter of k back onto SH
X1 k SH VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X2 k SH VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X3 SH k VSS VSS sg13_hv_nmos w=0.42u l=2.0u
X4 SH k VDD VDD sg13_hv_pmos w=0.42u l=2.0u
* input inverter
X5 Y A VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X6 Y A VDD VDD sg13_hv_pmos w=0.84u l=0.4u
.ends T
