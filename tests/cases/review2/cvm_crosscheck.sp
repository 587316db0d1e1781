* DR-18 of the second review of the plan: critical charge of a short strike against C * VM and C * VDD.
* A symmetric latch of two inverters with HVINV_X1's devices, schematic level, typical corner,
* 3.3 V, 25 C. Node x stores 0, xb stores 3.3 V. A double-exponential current (tau1 1 ps,
* tau2 5 ps, both starting at 1 ns) flows into x, as at a PMOS drain strike; its charge is
* iamp * (tau2 - tau1). Prints c_x (F, from the peak step of a 0.5 fC strike), vm (V, from a DC
* sweep of one inverter), qcrit (C, bisection over 20 steps between 1 fC and 200 fC after both ends
* were simulated) and the ratios qcrit / (c_x * vm) and qcrit / (c_x * vdd).
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 tau1=1p tau2=5p iamp=1u
.temp 25
.subckt inv a y vdd vss
XN y a vss vss sg13_hv_nmos w=0.84u l=0.45u ng=1
XP y a vdd vdd sg13_hv_pmos w=1.68u l=0.40u ng=1
.ends
Vdd vdd 0 {vdd}
X1 x xb vdd 0 inv
X2 xb x vdd 0 inv
Istr 0 x EXP(0 {iamp} 1n {tau1} 1n {tau2})
.ic v(x)=0 v(xb)={vdd}
* One inverter alone for VM.
Vin vin 0 0
X3 vin vout vdd 0 inv

.control
set num_threads=1
* Results are kept in shell variables: each analysis starts a new plot, where vectors of the
* last one are not seen.
* VM: where the inverter's output equals its input.
dc vin 0 3.3 0.001
meas dc vm find v(vin) when v(vout)=v(vin)
set vm_v = "$&vm"
* Node capacitance: a 0.5 fC strike, far faster than the latch; C = q / peak step.
alterparam iamp = 125u
reset
tran 0.1p 1.2n uic
meas tran vpeak max v(x) from=1n to=1.1n
let cx = 0.5e-15 / vpeak
set c_x = "$&cx"
* Both ends of the bracket first: 1 fC must not flip, 200 fC must.
alterparam iamp = 2.5e-4
reset
tran 0.1p 3n uic
meas tran xend find v(x) at=3n
if xend > 1.65
  echo "error: the latch flips at the lower end, 1 fC"
  quit 1
end
alterparam iamp = 5e-2
reset
tran 0.1p 3n uic
meas tran xend find v(x) at=3n
if xend < 1.65
  echo "error: no flip at the upper end: qcrit > 200 fC"
  quit 1
end
* Bisection, 20 steps; flipped when x ends above VDD/2.
set qlo = 1e-15
set qhi = 200e-15
let n = 0
set steps = 0
while $steps < 20
  let qmid = ($qlo + $qhi) / 2
  let amp = qmid / 4e-12
  set q = "$&qmid"
  set a = "$&amp"
  alterparam iamp = $a
  reset
  tran 0.1p 3n uic
  meas tran xend find v(x) at=3n
  if xend > 1.65
    set qhi = $q
  else
    set qlo = $q
  end
  let st = $steps + 1
  set steps = "$&st"
end
let qcrit = ($qlo + $qhi) / 2
let ratio_vm = qcrit / ($c_x * $vm_v)
let ratio_vdd = qcrit / ($c_x * 3.3)
echo "vm = $vm_v"
echo "c_x = $c_x"
print qcrit ratio_vm ratio_vdd
.endc
.end
