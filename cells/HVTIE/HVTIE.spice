* HVTIE: tie cell, L_HI = 1, L_LO = 0; 3.3 V thick-oxide devices. Schematic written by hand.
.subckt HVTIE L_HI L_LO VDD VSS
XN0 nlo nlo VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
XP1 L_HI nlo VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1
XP0 nhi nhi VDD VDD sg13_hv_pmos w=0.30u l=0.40u ng=1
XN1 L_LO nhi VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1
.ends HVTIE
