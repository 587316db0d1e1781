* latch written on both x and xb, from D and its complement DB: x by sg13_hv devices, xb by sg13_lv devices,
* each held by an unclocked inverter of the loop. The inverter that holds x is of sg13_${fb} devices, filled by qa/tests/ratio.test.
.subckt T D DB GATE Q VDD VSS
* GATE buffers: gn = !GATE, gp = GATE
X1 gn GATE VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X2 gn GATE VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X3 gp gn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X4 gp gn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* hv writer of x: NMOS 2 + 2 squares in series, PMOS 4 + 4
X5 dn D VSS VSS sg13_hv_nmos w=0.9u l=0.45u
X6 dn D VDD VDD sg13_hv_pmos w=1.6u l=0.4u
X7 x gp dn VSS sg13_hv_nmos w=0.9u l=0.45u
X8 x gn dn VDD sg13_hv_pmos w=1.6u l=0.4u
* lv writer of xb: NMOS 4 + 4 squares in series, PMOS 8 + 8
X21 dp DB VSS VSS sg13_lv_nmos w=0.52u l=0.13u
X22 dp DB VDD VDD sg13_lv_pmos w=1.04u l=0.13u
X23 xb gp dp VSS sg13_lv_nmos w=0.52u l=0.13u
X24 xb gn dp VDD sg13_lv_pmos w=1.04u l=0.13u
* inverter of x onto xb: NMOS 0.8 squares, PMOS 1.6
X9 xb x VSS VSS sg13_lv_nmos w=0.104u l=0.13u
X10 xb x VDD VDD sg13_lv_pmos w=0.208u l=0.13u
* inverter of xb onto x: NMOS 0.4 squares, PMOS 0.8
X11 x xb VSS VSS sg13_${fb}_nmos w=0.18u l=0.45u
X12 x xb VDD VDD sg13_${fb}_pmos w=0.32u l=0.4u
* output inverter
X15 Q x VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X16 Q x VDD VDD sg13_hv_pmos w=1.68u l=0.4u
.ends T
