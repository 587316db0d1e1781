* latch written on both x and xb, beside a keeper loop k, kb that nothing writes
.subckt T D GATE Q K VDD VSS
* GATE buffers: gn = !GATE, gp = GATE
X1 gn GATE VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X2 gn GATE VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X3 gp gn VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X4 gp gn VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* input inverters and transmission gates, dn onto x and dp onto xb
X5 dn D VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X6 dn D VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X7 x gp dn VSS sg13_hv_nmos w=0.84u l=0.45u
X8 x gn dn VDD sg13_hv_pmos w=1.68u l=0.4u
X21 dp dn VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X22 dp dn VDD VDD sg13_hv_pmos w=1.68u l=0.4u
X23 xb gp dp VSS sg13_hv_nmos w=0.84u l=0.45u
X24 xb gn dp VDD sg13_hv_pmos w=1.68u l=0.4u
* forward and output inverters
X9 xb x VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X10 xb x VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X15 Q x VSS VSS sg13_hv_nmos w=0.84u l=0.45u
X16 Q x VDD VDD sg13_hv_pmos w=1.68u l=0.4u
* clocked feedback, on while GATE = 0
X11 x gn nf VSS sg13_hv_nmos w=0.42u l=0.45u
X12 nf xb VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X13 x gp pf VDD sg13_hv_pmos w=0.84u l=0.4u
X14 pf xb VDD VDD sg13_hv_pmos w=0.84u l=0.4u
* keeper and its output inverter
X25 kb k VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X26 kb k VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X27 k kb VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X28 k kb VDD VDD sg13_hv_pmos w=0.84u l=0.4u
X29 K kb VSS VSS sg13_hv_nmos w=0.42u l=0.45u
X30 K kb VDD VDD sg13_hv_pmos w=0.84u l=0.4u
.ends T
