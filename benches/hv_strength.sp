* hv MOS strength at ${corner}: sg13_hv_nmos (W 1 um, L ${ln} um) and sg13_hv_pmos (W 1 um, L ${lp} um) at |VGS| = ${vdd} V
* Prints idsat_n, idsat_p (A) at |VDS| = ${vdd} V, and idhalf_n, idhalf_p (A), vth_n, vth_p (V, magnitudes) at |VDS| = ${half} V.
.lib cornerMOShv.lib ${section}
.temp ${temp}
Vgn gn 0 ${vdd}
Vdn dn 0 ${vdd}
XN dn gn 0 0 sg13_hv_nmos w=1u l=${ln}u ng=1
Vdn2 dn2 0 ${half}
XN2 dn2 gn 0 0 sg13_hv_nmos w=1u l=${ln}u ng=1
Vsp sp 0 ${vdd}
Vgp gp 0 0
Vdp dp 0 0
XP dp gp sp sp sg13_hv_pmos w=1u l=${lp}u ng=1
Vdp2 dp2 0 ${half}
XP2 dp2 gp sp sp sg13_hv_pmos w=1u l=${lp}u ng=1
.control
set num_threads=1
op
let idsat_n = -i(Vdn)
let idsat_p = i(Vdp)
let vth_n = @n.xn2.nsg13_hv_nmos[vth]
let vth_p = @n.xp2.nsg13_hv_pmos[vth]
let idhalf_n = -i(Vdn2)
let idhalf_p = i(Vdp2)
print idsat_n idsat_p vth_n vth_p idhalf_n idhalf_p
quit
.endc
.end
