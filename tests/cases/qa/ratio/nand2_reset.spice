* flip-flop master as master_nand2, sized for QA.RATIO hand figures
.subckt T CLK D RESET_B Q VDD VSS
* clock phases: cn = !CLK, cp = CLK
X1 cn CLK VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X2 cn CLK VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X3 cp cn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X4 cp cn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* input NAND2 of D and RESET_B: NMOS 3 + 3 squares in series, PMOS 4
X5 dn D nd VSS sg13_hv_nmos w=1.35u l=0.45u
X6 nd RESET_B VSS VSS sg13_hv_nmos w=1.35u l=0.45u
X7 dn D VDD VDD sg13_hv_pmos w=1.6u l=0.4u
X8 dn RESET_B VDD VDD sg13_hv_pmos w=1.6u l=0.4u
* transmission gate, on while CLK = 0: NMOS 3 squares, PMOS 4
X9 m cn dn VSS sg13_hv_nmos w=1.35u l=0.45u
X10 m cp dn VDD sg13_hv_pmos w=1.6u l=0.4u
* forward and output inverters
X11 mb m VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X12 mb m VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X18 Q mb VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X19 Q mb VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* clocked NAND2 feedback, on while CLK = 1: NMOS 1 + 1 + 1 squares in series, PMOS 3 + 3
X13 m cp n1 VSS sg13_hv_nmos w=0.45u l=0.45u
X14 n1 mb n2 VSS sg13_hv_nmos w=0.45u l=0.45u
X17 n2 RESET_B VSS VSS sg13_hv_nmos w=0.45u l=0.45u
X15 m cn p1 VDD sg13_hv_pmos w=1.2u l=0.4u
X16 p1 mb VDD VDD sg13_hv_pmos w=1.2u l=0.4u
X20 p1 RESET_B VDD VDD sg13_hv_pmos w=1.2u l=0.4u
.ends T
