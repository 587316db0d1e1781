* HVMAJ3: majority, Y = A B + B C + C A; 3.3 V thick-oxide devices. Schematic written by hand.
.subckt HVMAJ3 A B C Y VDD VSS
* inverting majority stage, yb = !(A B + C (A + B)), mirror pull-down
XNA1 n1 A VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XNB1 n1 B VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XNC1 yb C n1 VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XNA2 n2 A VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XNB2 yb B n2 VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
* mirror pull-up
XPA1 p1 A VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
XPB1 p1 B VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
XPC1 yb C p1 VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
XPA2 p2 A VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
XPB2 yb B p2 VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
* output inverter
XNY Y yb VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XPY Y yb VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
.ends HVMAJ3
