* C2MOS latch whose forward stage and clocked feedback share the clock nets gb and gbb, as in sg13g2_dlhq_1:
* the forward PMOS X9 and the feedback NMOS X17 are both gated by gb. The feedback is as strong as the write.
.subckt T D GATE Q VDD VSS
* GATE buffers: gb = !GATE, gbb = GATE
X1 gb GATE VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X2 gb GATE VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X3 gbb gb VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X4 gbb gb VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* input inverter
X5 db D VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X6 db D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* C2MOS forward stage, on while GATE = 1: NMOS 2 + 2 squares in series, PMOS 4 + 4
X7 x gbb n1 VSS sg13_hv_nmos w=0.9u l=0.45u
X8 n1 db VSS VSS sg13_hv_nmos w=0.9u l=0.45u
X9 x gb p1 VDD sg13_hv_pmos w=1.6u l=0.4u
X10 p1 db VDD VDD sg13_hv_pmos w=1.6u l=0.4u
* forward and output inverters
X11 xb x VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X12 xb x VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X13 Q xb VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X14 Q xb VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* clocked feedback, on while GATE = 0: NMOS 2 + 2 squares, PMOS 4 + 4
X17 x gb n2 VSS sg13_hv_nmos w=0.9u l=0.45u
X18 n2 xb VSS VSS sg13_hv_nmos w=0.9u l=0.45u
X19 x gbb p2 VDD sg13_hv_pmos w=1.6u l=0.4u
X20 p2 xb VDD VDD sg13_hv_pmos w=1.6u l=0.4u
.ends T
