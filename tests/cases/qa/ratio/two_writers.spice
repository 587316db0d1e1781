* latch written by two transmission gates at once, of D1 (${n1} um NMOS, ${p1} um PMOS) and of D2 (${n2} um, ${p2} um)
.subckt T D1 D2 GATE Q VDD VSS
* GATE buffers: gn = !GATE, gp = GATE
X1 gn GATE VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X2 gn GATE VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X3 gp gn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X4 gp gn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* writer of D1
X5 d1n D1 VSS VSS sg13_hv_nmos w=${n1}u l=0.45u
X6 d1n D1 VDD VDD sg13_hv_pmos w=${p1}u l=0.4u
X7 x gp d1n VSS sg13_hv_nmos w=${n1}u l=0.45u
X8 x gn d1n VDD sg13_hv_pmos w=${p1}u l=0.4u
* writer of D2
X17 d2n D2 VSS VSS sg13_hv_nmos w=${n2}u l=0.45u
X18 d2n D2 VDD VDD sg13_hv_pmos w=${p2}u l=0.4u
X19 x gp d2n VSS sg13_hv_nmos w=${n2}u l=0.45u
X20 x gn d2n VDD sg13_hv_pmos w=${p2}u l=0.4u
* forward and output inverters
X9 xb x VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X10 xb x VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X15 Q x VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X16 Q x VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* weak feedback inverter: NMOS 0.6 squares, PMOS 1.2
X12 x xb VSS VSS sg13_hv_nmos w=0.27u l=0.45u
X14 x xb VDD VDD sg13_hv_pmos w=0.48u l=0.4u
.ends T
