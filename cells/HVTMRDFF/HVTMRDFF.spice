* HVTMRDFF: triplicated rising-edge flip-flop with asynchronous active-low clear; Q is the majority of
* the three copies' Q, and 0 while RESET_B = 0. 3.3 V thick-oxide devices. Schematic written by hand.
* Each copy is HVDFFR's circuit whole, with its own clock-phase buffers (cn, cp) and its own input
* NAND2: the copies share only the pins CLK, D, RESET_B and the rails (DR-26). Each copy's Q_N inverter
* is kept, unused, so that the copy is HVDFFR as drawn and its storage nodes carry HVDFFR's loads.
.subckt HVTMRDFF CLK D RESET_B Q VDD VSS
X1 CLK D RESET_B q1 qn1 VDD VSS HVDFFR
X2 CLK D RESET_B q2 qn2 VDD VSS HVDFFR
X3 CLK D RESET_B q3 qn3 VDD VSS HVDFFR
* the vote: one majority stage, each input a distinct copy's Q
XV q1 q2 q3 Q VDD VSS HVMAJ3
.ends HVTMRDFF
