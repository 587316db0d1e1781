* latch whose transmission gate is gated by the pin CLK and by cn, and whose clocked feedback, as strong as
* the write, is gated by ${fcn} (NMOS) and ${fcp} (PMOS) of the buffer chain CLK, cn, cp, as in sg13g2_dfrbp_1
.subckt T CLK D Q VDD VSS
* clock buffers: cn = !CLK, cp = CLK
X1 cn CLK VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X2 cn CLK VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X3 cp cn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X4 cp cn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* input inverter and transmission gate, on while CLK = 1: NMOS 2 + 2 squares in series, PMOS 4 + 4
X5 dn D VSS VSS sg13_hv_nmos w=0.9u l=0.45u
X6 dn D VDD VDD sg13_hv_pmos w=1.6u l=0.4u
X7 x CLK dn VSS sg13_hv_nmos w=0.9u l=0.45u
X8 x cn dn VDD sg13_hv_pmos w=1.6u l=0.4u
* forward and output inverters
X9 xb x VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X10 xb x VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X15 Q x VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X16 Q x VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* clocked feedback: NMOS 2 + 2 squares, PMOS 4 + 4
X11 x ${fcn} nf VSS sg13_hv_nmos w=0.9u l=0.45u
X12 nf xb VSS VSS sg13_hv_nmos w=0.9u l=0.45u
X13 x ${fcp} pf VDD sg13_hv_pmos w=1.6u l=0.4u
X14 pf xb VDD VDD sg13_hv_pmos w=1.6u l=0.4u
.ends T
