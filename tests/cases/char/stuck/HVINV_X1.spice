* HVINV_X1 whose output never switches: Y held at VDD through a resistor, A only a capacitor.
.subckt HVINV_X1 A Y VDD VSS
R1 Y VDD 10k
C1 A VSS 1f
.ends HVINV_X1
