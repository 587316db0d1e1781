* the same master with clock and data devices of its clocked NAND2 swapped: data devices on m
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
* clocked NAND2 feedback, on while CLK = 1, data devices on m
X13 m mb n1 VSS sg13_hv_nmos w=0.42u l=0.45u
X14 n1 cp n2 VSS sg13_hv_nmos w=0.42u l=0.45u
X17 n2 RESET_B VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X15 m mb p1 VDD sg13_hv_pmos w=0.84u l=0.4u
X20 m RESET_B p1 VDD sg13_hv_pmos w=0.84u l=0.4u
X16 p1 cn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
.ends T
