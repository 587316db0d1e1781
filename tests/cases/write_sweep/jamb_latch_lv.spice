* Jamb latch of the write sweep for sg13_lv (benches/write_sweep.py fills ${wfn} and ${wfp}, the widths in um
* of its weak feedback inverter): the topology of jamb_latch.spice with sizes from the kit's sg13g2_dlhq_1,
* whose forward path is a clocked inverter. Its NMOS pair (0.74 um) gives XND and XNT, its PMOS pair (1.0 um)
* XPD and XPT, and the kit's loop and output inverters (0.74 um, 1.12 um each) give XNF, XPF and XNQ, XPQ. Every
* width is twice the kit's so that the feedback stays 0.21 um wide or more over the sweep's bracket, and the
* wiring on x and xb is twice the kit's extracted wiring on qint (1.62 fF) and qint_b (2.69 fF). L is the
* kit's 0.13 um. Both phases of GATE are pins.
.subckt JAMB D GP GN Q VDD VSS
* input inverter
XND dn D VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1
XPD dn D VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1
* transmission gate, on while GP = 1 and GN = 0
XNT x GP dn VSS sg13_lv_nmos w=1.48u l=0.13u ng=1
XPT x GN dn VDD sg13_lv_pmos w=2.00u l=0.13u ng=1
* loop inverter
XNF xb x VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1
XPF xb x VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1
* weak feedback inverter, unclocked
XNW x xb VSS VSS sg13_lv_nmos w=${wfn}u l=0.13u ng=1
XPW x xb VDD VDD sg13_lv_pmos w=${wfp}u l=0.13u ng=1
* output inverter
XNQ Q x VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1
XPQ Q x VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=1
* wiring
Cw0 x VSS 3.2f
Cw1 xb VSS 5.4f
.ends JAMB
