* master-slave flip-flop whose slave transmission gate joins the master's node mb straight to the slave's node s, as in sg13g2_dfrbp_1
.subckt T CLK D Q VDD VSS
* clock phases: cn = !CLK, cp = CLK
X1 cn CLK VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X2 cn CLK VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X3 cp cn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X4 cp cn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* input inverter and master transmission gate, on while CLK = 0
X5 dn D VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X6 dn D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X7 m cn dn VSS sg13_hv_nmos w=0.84u l=0.45u
X8 m cp dn VDD sg13_hv_pmos w=1.68u l=0.4u
* master forward inverter
X9 mb m VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X10 mb m VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* master clocked feedback, on while CLK = 1
X11 m cp nf VSS sg13_hv_nmos w=0.42u l=0.45u
X12 nf mb VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X13 m cn pf VDD sg13_hv_pmos w=0.84u l=0.4u
X14 pf mb VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* slave transmission gate, on while CLK = 1
X15 s cp mb VSS sg13_hv_nmos w=0.84u l=0.45u
X16 s cn mb VDD sg13_hv_pmos w=1.68u l=0.4u
* slave forward inverter and clocked feedback, on while CLK = 0
X17 sb s VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X18 sb s VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X19 s cn ns VSS sg13_hv_nmos w=0.42u l=0.45u
X20 ns sb VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X21 s cp ps VDD sg13_hv_pmos w=0.84u l=0.4u
X22 ps sb VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* output inverter
X23 Q sb VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X24 Q sb VDD VDD sg13_hv_pmos w=1.68u l=0.4u
.ends T
