* HVINV_X1: inverter, Y = !A, 3.3 V thick-oxide devices. Schematic written by hand.
.subckt HVINV_X1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
.ends HVINV_X1
