* HVFILL: one site of row, rails only; no device. Schematic written by hand.
.subckt HVFILL VDD VSS
.ends HVFILL
