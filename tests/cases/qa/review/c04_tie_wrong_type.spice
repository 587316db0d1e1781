* HVTIE, extracted by Magic
.subckt HVTIE L_HI L_LO VDD VSS
X0 nhi nhi VDD VSS sg13_hv_nmos w=0.3u l=0.45u
X1 VSS nlo nlo VDD sg13_hv_pmos w=0.3u l=0.4u
X2 L_LO nhi VSS VSS sg13_hv_nmos w=0.3u l=0.45u
X3 VDD nlo L_HI VDD sg13_hv_pmos w=0.3u l=0.4u
.ends HVTIE
