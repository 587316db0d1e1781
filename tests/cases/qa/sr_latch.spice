* set-reset latch of two NAND2, set by S_B = 0 and reset by R_B = 0: written by static gates, no clock pin
.subckt T S_B R_B Q Q_N VDD VSS
* NAND2 of S_B and qb onto q
X1 q S_B n1 VSS sg13_hv_nmos w=0.84u l=0.45u
X2 n1 qb VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X3 q S_B VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X4 q qb VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* NAND2 of R_B and q onto qb
X5 qb R_B n2 VSS sg13_hv_nmos w=0.84u l=0.45u
X6 n2 q VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X7 qb R_B VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X8 qb q VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* output inverters
X9 Q_N q VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X10 Q_N q VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X11 Q qb VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X12 Q qb VDD VDD sg13_hv_pmos w=1.68u l=0.4u
.ends T
