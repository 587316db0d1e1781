* DR-15 of the second review of the plan: HVDFFR as planned (RESET_B only in the clocked NAND2 feedbacks) against
* HVDFFR with the master's input inverter made a NAND2 of D and RESET_B. Schematic level, hv devices,
* typical corner, 3.3 V, 25 C. RESET_B = 0 and D = 1 throughout; the clock runs at 50 MHz.
* Prints qmax_planned and qmax_fixed, the highest Q while the clear is held (V),
* pulse_width_planned (s), and q_after_edge_fixed: Q of the fixed one with RESET_B = 1 (V).
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 wnmos=0.84u wpmos=1.68u lnmos=0.45u lpmos=0.40u
.temp 25

.subckt inv a y vdd vss
XN y a vss vss sg13_hv_nmos w={wnmos} l={lnmos} ng=1
XP y a vdd vdd sg13_hv_pmos w={wpmos} l={lpmos} ng=1
.ends
.subckt nand2 a b y vdd vss
XN1 y a m vss sg13_hv_nmos w={wnmos} l={lnmos} ng=1
XN2 m b vss vss sg13_hv_nmos w={wnmos} l={lnmos} ng=1
XP1 y a vdd vdd sg13_hv_pmos w={wpmos} l={lpmos} ng=1
XP2 y b vdd vdd sg13_hv_pmos w={wpmos} l={lpmos} ng=1
.ends
* transmission gate from a to b, on when g = 1 (gb = 0)
.subckt tg a b g gb vdd vss
XN a g b vss sg13_hv_nmos w={wnmos} l={lnmos} ng=1
XP a gb b vdd sg13_hv_pmos w={wpmos} l={lpmos} ng=1
.ends
* clocked NAND2: y = !(a & b) while en = 1 (enb = 0); clock devices next to the output
.subckt cnand2 a b y en enb vdd vss
XNC y en n1 vss sg13_hv_nmos w={wnmos} l={lnmos} ng=1
XNA n1 a n2 vss sg13_hv_nmos w={wnmos} l={lnmos} ng=1
XNB n2 b vss vss sg13_hv_nmos w={wnmos} l={lnmos} ng=1
XPC y enb p1 vdd sg13_hv_pmos w={wpmos} l={lpmos} ng=1
XPA p1 a vdd vdd sg13_hv_pmos w={wpmos} l={lpmos} ng=1
XPB p1 b vdd vdd sg13_hv_pmos w={wpmos} l={lpmos} ng=1
.ends

* A latch as HVDLAT: input stage, transmission gate (on while en = 1), storage node x, output
* inverter to xb, and a clocked NAND2 of xb and RESET_B back onto x (on while en = 0).
* With RESET_B = 0 the feedback forces x = 1, xb = 0.
.subckt latch_inv d en enb rb xb vdd vss
Xin d a vdd vss inv
Xt a x en enb vdd vss tg
Xo x xb vdd vss inv
Xf xb rb x enb en vdd vss cnand2
.ends
* The same with the input stage a NAND2 of d and RESET_B.
.subckt latch_nand d en enb rb xb vdd vss
Xin d rb a vdd vss nand2
Xt a x en enb vdd vss tg
Xo x xb vdd vss inv
Xf xb rb x enb en vdd vss cnand2
.ends

* HVDFFR as planned: master and slave of the latch above; RESET_B only in the feedbacks.
.subckt dffr_planned d clk rb q vdd vss
Xc1 clk cb vdd vss inv
Xc2 cb ci vdd vss inv
Xm d cb ci rb mo vdd vss latch_inv
Xs mo ci cb rb q vdd vss latch_inv
.ends
* HVDFFR with the master's input stage a NAND2 of D and RESET_B (DR-15).
.subckt dffr_fixed d clk rb q vdd vss
Xc1 clk cb vdd vss inv
Xc2 cb ci vdd vss inv
Xm d cb ci rb mo vdd vss latch_nand
Xs mo ci cb rb q vdd vss latch_inv
.ends

Vdd vdd 0 {vdd}
Vd d 0 {vdd}
Vrb rb 0 0
Vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
Xa d clk rb qa vdd 0 dffr_planned
Xb d clk rb qb vdd 0 dffr_fixed
Ca qa 0 5f
Cb qb 0 5f
* The fixed flip-flop still stores: RESET_B = 1, D = 1, Q high after the first rising edge.
Vrb1 rb1 0 {vdd}
Xc d clk rb1 qc vdd 0 dffr_fixed
Cc qc 0 5f

.control
set num_threads=1
tran 5p 60n
meas tran qmax_planned max v(qa) from=5n to=60n
meas tran qmax_fixed max v(qb) from=5n to=60n
meas tran pulse_width_planned trig v(qa) val=1.65 rise=1 targ v(qa) val=1.65 fall=1
meas tran q_after_edge_fixed find v(qc) at=19n
.endc
.end
