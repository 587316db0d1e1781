* C2MOS latch: clocked inverter of D onto x, clocked inverter feedback
.subckt T D GATE Q VDD VSS
* GATE buffers: gn = !GATE, gp = GATE
X1 gn GATE VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X2 gn GATE VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X3 gp gn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X4 gp gn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* C2MOS input stage, on while GATE = 1
X5 x gp n1 VSS sg13_hv_nmos w=0.84u l=0.45u
X6 n1 D VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X7 x gn p1 VDD sg13_hv_pmos w=1.68u l=0.4u
X8 p1 D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* forward and output inverters
X9 xb x VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X10 xb x VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X15 Q x VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X16 Q x VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* clocked feedback, on while GATE = 0, clock devices on x
X11 x gn nf VSS sg13_hv_nmos w=0.42u l=0.45u
X12 nf xb VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X13 x gp pf VDD sg13_hv_pmos w=0.84u l=0.4u
X14 pf xb VDD VDD sg13_hv_pmos w=0.84u l=0.4u
.ends T
