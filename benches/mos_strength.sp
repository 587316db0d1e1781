* MOS strength at ${corner}: ${nmos} (W 1 um, L ${ln} um) and ${pmos} (W 1 um, L ${lp} um) at |VGS| = ${vdd} V
* Prints idsat_n, idsat_p (A) at |VDS| = ${vdd} V, idhalf_n, idhalf_p (A), vth_n, vth_p (V, magnitudes) at |VDS| = ${half} V,
* and idlin_n, idlin_p (A) at |VDS| = ${linear} V.
.lib ${models} ${section}
.temp ${temp}
Vgn gn 0 ${vdd}
Vdn dn 0 ${vdd}
XN dn gn 0 0 ${nmos} w=1u l=${ln}u ng=1
Vdn2 dn2 0 ${half}
XN2 dn2 gn 0 0 ${nmos} w=1u l=${ln}u ng=1
Vdn3 dn3 0 ${linear}
XN3 dn3 gn 0 0 ${nmos} w=1u l=${ln}u ng=1
Vsp sp 0 ${vdd}
Vgp gp 0 0
Vdp dp 0 0
XP dp gp sp sp ${pmos} w=1u l=${lp}u ng=1
Vdp2 dp2 0 ${half}
XP2 dp2 gp sp sp ${pmos} w=1u l=${lp}u ng=1
Vdp3 dp3 0 ${pmos_linear}
XP3 dp3 gp sp sp ${pmos} w=1u l=${lp}u ng=1
.control
set num_threads=1
op
let idsat_n = -i(Vdn)
let idsat_p = i(Vdp)
let vth_n = @n.xn2.n${nmos}[vth]
let vth_p = @n.xp2.n${pmos}[vth]
let idhalf_n = -i(Vdn2)
let idhalf_p = i(Vdp2)
let idlin_n = -i(Vdn3)
let idlin_p = i(Vdp3)
print idsat_n idsat_p vth_n vth_p idhalf_n idhalf_p idlin_n idlin_p
quit
.endc
.end
