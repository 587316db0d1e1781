* latch written through a transmission gate by a NOR2 of A and B, its pull-downs ${wa} um (A) and ${wb} um (B) wide
.subckt T A B GATE Q VDD VSS
* GATE buffers: gn = !GATE, gp = GATE
X1 gn GATE VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X2 gn GATE VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X3 gp gn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X4 gp gn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* input NOR2: PMOS 8 + 8 squares in series
X5 dn A VSS VSS sg13_hv_nmos w=${wa}u l=0.45u
X6 dn B VSS VSS sg13_hv_nmos w=${wb}u l=0.45u
X17 dn B pn VDD sg13_hv_pmos w=3.2u l=0.4u
X18 pn A VDD VDD sg13_hv_pmos w=3.2u l=0.4u
* transmission gate: NMOS 4 squares, PMOS 8
X7 x gp dn VSS sg13_hv_nmos w=1.8u l=0.45u
X8 x gn dn VDD sg13_hv_pmos w=3.2u l=0.4u
* forward and output inverters
X9 xb x VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X10 xb x VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X15 Q x VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X16 Q x VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* weak feedback inverter: NMOS 0.3 squares, PMOS 1.2
X12 x xb VSS VSS sg13_hv_nmos w=0.135u l=0.45u
X14 x xb VDD VDD sg13_hv_pmos w=0.48u l=0.4u
.ends T
