* Row sketch: saturation current of sg13_hv_nmos (W 1 um, L 0.45 um) and sg13_hv_pmos
* (W 1 um, L 0.40 um) at |VGS| = |VDS| = 3.3 V, typical corner, 25 C. Prints idsat_n, idsat_p (A)
* and p_over_n, the ratio that sets the PMOS band's width in doc/row.md.
.lib cornerMOShv.lib mos_tt
.temp 25
Vd dn 0 3.3
Vg gn 0 3.3
XN dn gn 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
Vdp dp 0 0
Vgp gp 0 0
Vs sp 0 3.3
XP dp gp sp sp sg13_hv_pmos w=1u l=0.40u ng=1
.control
set num_threads=1
op
let idsat_n = -i(Vd)
let idsat_p = i(Vdp)
let p_over_n = idsat_p / idsat_n
print idsat_n idsat_p p_over_n
.endc
.end
