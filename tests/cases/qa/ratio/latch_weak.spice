* latch as latch_tg with an unclocked weak feedback inverter, ${wfn} um (NMOS) and ${wfp} um (PMOS) wide, filled by qa/tests/ratio.test
.subckt T D GATE Q VDD VSS
* GATE buffers: gn = !GATE, gp = GATE
X1 gn GATE VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X2 gn GATE VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X3 gp gn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X4 gp gn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* input inverter and transmission gate: NMOS 2 + 2 squares in series, PMOS 4 + 4
X5 dn D VSS VSS sg13_hv_nmos w=0.9u l=0.45u
X6 dn D VDD VDD sg13_hv_pmos w=1.6u l=0.4u
X7 x gp dn VSS sg13_hv_nmos w=0.9u l=0.45u
X8 x gn dn VDD sg13_hv_pmos w=1.6u l=0.4u
* forward and output inverters
X9 xb x VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X10 xb x VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X15 Q x VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X16 Q x VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* weak feedback inverter
X12 x xb VSS VSS sg13_hv_nmos w=${wfn}u l=0.45u
X14 x xb VDD VDD sg13_hv_pmos w=${wfp}u l=0.4u
.ends T
