* DLS, latch with SET_B and a clocked NOR2 feedback, transparent while GATE=1
.subckt DLS D GATE SET_B Q VDD VSS
X0 gn GATE VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X1 gn GATE VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X2 gp gn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X3 gp gn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X4 s SET_B VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X5 s SET_B VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X6 dn D VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X7 dn D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X8 x gp dn VSS sg13_hv_nmos w=0.84u l=0.45u
X9 x gn dn VDD sg13_hv_pmos w=1.68u l=0.4u
X10 xb x VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X11 xb x VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X12 a1 gp VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X13 a2 s a1 VDD sg13_hv_pmos w=1.68u l=0.4u
X14 x xb a2 VDD sg13_hv_pmos w=1.68u l=0.4u
X15 x gn b1 VSS sg13_hv_nmos w=0.42u l=0.45u
X16 b1 xb VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X17 x s VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X18 Q x VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X19 Q x VDD VDD sg13_hv_pmos w=1.68u l=0.4u
.ends DLS
