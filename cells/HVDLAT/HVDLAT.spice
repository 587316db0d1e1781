* HVDLAT: positive latch, Q follows D while GATE = 1 and holds while GATE = 0; 3.3 V thick-oxide devices. Schematic written by hand.
.subckt HVDLAT D GATE Q VDD VSS
* GATE buffers: gn = !GATE, gp = GATE
XNGN gn GATE VSS VSS sg13_hv_nmos w=0.42u l=0.45u ng=1
XPGN gn GATE VDD VDD sg13_hv_pmos w=0.84u l=0.40u ng=1
XNGP gp gn VSS VSS sg13_hv_nmos w=0.42u l=0.45u ng=1
XPGP gp gn VDD VDD sg13_hv_pmos w=0.84u l=0.40u ng=1
* input inverter
XND dn D VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XPD dn D VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
* transmission gate, on while GATE = 1
XNT x gp dn VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XPT x gn dn VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
* feedback inverter
XNF xb x VSS VSS sg13_hv_nmos w=0.42u l=0.45u ng=1
XPF xb x VDD VDD sg13_hv_pmos w=0.84u l=0.40u ng=1
* clocked feedback, on while GATE = 0: clock devices on x, data devices on the rails
XNC x gn nf VSS sg13_hv_nmos w=0.42u l=0.45u ng=1
XNH nf xb VSS VSS sg13_hv_nmos w=0.42u l=0.45u ng=1
XPC x gp pf VDD sg13_hv_pmos w=0.84u l=0.40u ng=1
XPH pf xb VDD VDD sg13_hv_pmos w=0.84u l=0.40u ng=1
* output inverter
XNQ Q x VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XPQ Q x VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
.ends HVDLAT
