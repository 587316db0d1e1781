* HVDFFR, extracted by Magic
.subckt HVDFFR CLK D RESET_B Q Q_N VDD VSS
X0 dn D nd VSS sg13_hv_nmos w=0.84u l=0.45u
X1 s cp sd VSS sg13_hv_nmos w=0.84u l=0.45u
X2 sb s VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X3 m cp dn VDD sg13_hv_pmos w=1.68u l=0.4u
X4 VSS CLK cn VSS sg13_hv_nmos w=0.84u l=0.45u
X5 sb s VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X6 VDD mb mp VDD sg13_hv_pmos w=0.84u l=0.4u
X7 cp cn VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X8 VSS cp mn2 VSS sg13_hv_nmos w=0.42u l=0.45u
X9 VDD sb sp VDD sg13_hv_pmos w=0.84u l=0.4u
X10 VDD s Q VDD sg13_hv_pmos w=1.68u l=0.4u
X11 sn2 sb sn1 VSS sg13_hv_nmos w=0.42u l=0.45u
X12 VDD RESET_B dn VDD sg13_hv_pmos w=1.68u l=0.4u
X13 mp RESET_B VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X14 sd mb VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X15 m cn dn VSS sg13_hv_nmos w=0.84u l=0.45u
X16 VSS RESET_B sn2 VSS sg13_hv_nmos w=0.42u l=0.45u
X17 sp RESET_B VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X18 Q_N sb VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X19 dn D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X20 s cn sd VDD sg13_hv_pmos w=1.68u l=0.4u
X21 mn1 RESET_B m VSS sg13_hv_nmos w=0.42u l=0.45u
X22 mp cn m VDD sg13_hv_pmos w=0.84u l=0.4u
X23 VSS s Q VSS sg13_hv_nmos w=0.84u l=0.45u
X24 nd RESET_B VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X25 sd mb VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X26 VDD CLK cn VDD sg13_hv_pmos w=1.68u l=0.4u
X27 cp cn VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X28 VSS m mb VSS sg13_hv_nmos w=0.42u l=0.45u
X29 sn1 cn s VSS sg13_hv_nmos w=0.42u l=0.45u
X30 VDD m mb VDD sg13_hv_pmos w=0.84u l=0.4u
X31 sp cp s VDD sg13_hv_pmos w=0.84u l=0.4u
X32 mn2 mb mn1 VSS sg13_hv_nmos w=0.42u l=0.45u
X33 Q_N sb VSS VSS sg13_hv_nmos w=0.84u l=0.45u
.ends HVDFFR
