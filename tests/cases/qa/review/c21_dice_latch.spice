* DICE, dual-interlocked storage cell latch, written through x1 and x3 while GATE=1
.subckt DICE D GATE Q VDD VSS
X0 gn GATE VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X1 gn GATE VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X2 gp gn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X3 gp gn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X4 dn D VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X5 dn D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X6 x1 gp dn VSS sg13_hv_nmos w=0.84u l=0.45u
X7 x1 gn dn VDD sg13_hv_pmos w=1.68u l=0.4u
X8 d2 D VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X9 d2 D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X10 x3 gp d2 VSS sg13_hv_nmos w=0.84u l=0.45u
X11 x3 gn d2 VDD sg13_hv_pmos w=1.68u l=0.4u
X12 x1 x4 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X13 x1 x2 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X14 x2 x1 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X15 x2 x3 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X16 x3 x2 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X17 x3 x4 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X18 x4 x3 VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X19 x4 x1 VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X20 Q x2 VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X21 Q x2 VDD VDD sg13_hv_pmos w=1.68u l=0.4u
.ends DICE
