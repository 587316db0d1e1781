* flip-flop master as in sg13g2_dfrbp_1: clocked inverter feedback, on while CLK = 1, and a RESET_B pull-up on m
.subckt T CLK D RESET_B Q VDD VSS
* clock phases: cn = !CLK, cp = CLK
X1 cn CLK VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X2 cn CLK VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X3 cp cn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X4 cp cn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* input NAND2 of D and RESET_B
X5 dn D nd VSS sg13_hv_nmos w=0.84u l=0.45u
X6 nd RESET_B VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X7 dn D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X8 dn RESET_B VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* transmission gate, on while CLK = 0
X9 m cn dn VSS sg13_hv_nmos w=0.84u l=0.45u
X10 m cp dn VDD sg13_hv_pmos w=1.68u l=0.4u
* forward and output inverters
X11 mb m VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X12 mb m VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X18 Q mb VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X19 Q mb VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* clocked feedback and reset pull-up
X13 m cp n1 VSS sg13_hv_nmos w=0.42u l=0.45u
X14 n1 mb VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X15 m cn p1 VDD sg13_hv_pmos w=0.84u l=0.4u
X16 p1 mb VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X17 m RESET_B VDD VDD sg13_hv_pmos w=0.84u l=0.4u
.ends T
