* tie cell as HVTIE: diode-connected devices hold nlo and nhi, which drive the outputs
.subckt T L_HI L_LO VDD VSS
X0 nhi nhi VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X1 VSS nlo nlo VSS sg13_hv_nmos w=0.42u l=0.45u
X2 L_LO nhi VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X3 VDD nlo L_HI VDD sg13_hv_pmos w=0.84u l=0.4u
.ends T
