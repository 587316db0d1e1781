* HVTAP: NWell tie to VDD, substrate tie to VSS; no device. Schematic written by hand.
.subckt HVTAP VDD VSS
.ends HVTAP
