* Jamb latch of the write sweep (benches/write_sweep.py fills ${wfn} and ${wfp}, the widths in um of its
* weak feedback inverter): HVDLAT's forward path with an unclocked feedback inverter in place of its
* clocked one, every width twice HVDLAT's so that the feedback stays 0.28 um wide or more over the sweep's
* bracket, and twice HVDLAT's extracted wiring on x and xb. Both phases of GATE are pins.
.subckt JAMB D GP GN Q VDD VSS
* input inverter
XND dn D VSS VSS sg13_hv_nmos w=1.68u l=0.45u ng=1
XPD dn D VDD VDD sg13_hv_pmos w=3.36u l=0.40u ng=1
* transmission gate, on while GP = 1 and GN = 0
XNT x GP dn VSS sg13_hv_nmos w=1.68u l=0.45u ng=1
XPT x GN dn VDD sg13_hv_pmos w=3.36u l=0.40u ng=1
* loop inverter
XNF xb x VSS VSS sg13_hv_nmos w=0.84u l=0.45u ng=1
XPF xb x VDD VDD sg13_hv_pmos w=1.68u l=0.40u ng=1
* weak feedback inverter, unclocked
XNW x xb VSS VSS sg13_hv_nmos w=${wfn}u l=0.45u ng=1
XPW x xb VDD VDD sg13_hv_pmos w=${wfp}u l=0.40u ng=1
* output inverter
XNQ Q x VSS VSS sg13_hv_nmos w=1.68u l=0.45u ng=1
XPQ Q x VDD VDD sg13_hv_pmos w=3.36u l=0.40u ng=1
* wiring
Cw0 x VSS 6.0f
Cw1 xb VSS 3.4f
.ends JAMB
