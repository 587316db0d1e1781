* latch clocked by a gated clock made in the cell, gck = !(EN & CK), with no clock pin of QA's four
.subckt T CK EN D Q VDD VSS
* clock gate: gck = !(EN & CK), gp = !gck
X1 gck EN n1 VSS sg13_hv_nmos w=0.84u l=0.45u
X2 n1 CK VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X3 gck EN VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X4 gck CK VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X5 gp gck VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X6 gp gck VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* input inverter and transmission gate, on while gp = 1
X7 dn D VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X8 dn D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X9 x gp dn VSS sg13_hv_nmos w=0.84u l=0.45u
X10 x gck dn VDD sg13_hv_pmos w=1.68u l=0.4u
* forward and output inverters
X11 xb x VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X12 xb x VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X13 Q x VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X14 Q x VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* clocked feedback, on while gp = 0
X15 x gck nf VSS sg13_hv_nmos w=0.42u l=0.45u
X16 nf xb VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X17 x gp pf VDD sg13_hv_pmos w=0.84u l=0.4u
X18 pf xb VDD VDD sg13_hv_pmos w=0.84u l=0.4u
.ends T
