# orvet_hv cells

All cells run at VDD = 3.3 V with thick-oxide devices only (`sg13_hv_nmos`, L 0.45 um;
`sg13_hv_pmos`, L 0.40 um) on the 6.30 um row of `doc/row.md`. Pins follow the kit's names.

| cell | sites | circuit | state |
|---|---|---|---|
| HVINV_X1 | 3 (1.44 um) | inverter, NMOS W 0.84 um, PMOS W 1.68 um | drawn |
| HVTAP | 4 (1.92 um) | NWell tie to VDD, substrate tie to VSS | drawn |
| HVFILL | 1 (0.48 um) | rails, NWell, ThickGateOx and pSD hints | drawn |
| HVTIE | 5 (2.40 um) | `L_HI`, `L_LO` through gate-tied devices: two NMOS and two PMOS, each W 0.30 um | drawn |
| HVINV_X4, HVBUF_X2 | | 4x inverter; two inverters | planned |
| HVDLAT | 17 (8.16 um) | positive latch: input inverter, transmission gate, storage node, output inverter, clocked-inverter feedback (clock devices next to the storage node), GATE buffered inside | drawn |
| HVDFFR | 35 (16.80 um) | rising-edge master-slave of two such latches with clocked-NAND2 feedbacks; asynchronous active-low clear, see below | drawn |
| HVMAJ3 | 12 (5.76 um) | Y = AB + BC + CA: inverting mirror majority stage and output inverter, NMOS W 0.84 um, PMOS W 1.68 um | drawn |
| HVTMRDFF | 143 (68.64 um) | three copies of HVDFFR's circuit, ties at both ends and between them, one majority stage on Q, see below | drawn |
| HVSETF | | delay element and guard gate | planned |

## HVTIE

Circuit (`cells/HVTIE/HVTIE.spice`); every device is W 0.30 um, the NMOS L 0.45 um, the PMOS
L 0.40 um:

| device | drain | gate | source | holds |
|---|---|---|---|---|
| XN0, `sg13_hv_nmos` | `nlo` | `nlo` | VSS | `nlo` at VSS |
| XP1, `sg13_hv_pmos` | `L_HI` | `nlo` | VDD | `L_HI` at VDD |
| XP0, `sg13_hv_pmos` | `nhi` | `nhi` | VDD | `nhi` at VDD |
| XN1, `sg13_hv_nmos` | `L_LO` | `nhi` | VSS | `L_LO` at VSS |

How the outputs are held: XN0 is diode-connected, so it conducts while `nlo` is above VSS, and
`nlo` has no other DC path; it settles at VSS. XP1 then sees VGS = -VDD, is fully on, and joins
`L_HI` to VDD through its channel. In the same way XP0 holds `nhi` at VDD, and XN1, fully on,
joins `L_LO` to VSS. No rail is wired onto an output or a gate: each output reaches its rail only
through a channel.

Sizing: a tie output drives gates, which draw no DC current, so any device that is on holds the
level; its width only sets how fast the output recovers from a pulse coupled onto it. Each device
therefore has the least width that takes a diffusion contact, Cnt.a + 2 x Cnt.c = 0.16 + 2 x 0.07
= 0.30 um, and the gate lengths of HVINV_X1 (Gat.a3 0.45 um, Gat.a4 0.40 um). A wider device
would not make the cell narrower and would not change the level.

Width: the two columns share their source contact, so along x the diffusion holds three contacts
and two gates: 3 x Cnt.a + 4 x Cnt.f + 2 x Gat.a3 + 2 x Cnt.c = 1.96 um. With `activ_side`
(0.12 um) on each side that is 2.20 um, more than four sites (1.92 um), so HVTIE is five sites
(2.40 um). The source contact is centred on the cell, which leaves 0.22 um from each side to Activ.

Pins: `L_HI` lies on Metal1 track y = 3.36 over Metal2 tracks x = 0.24 and 0.72, `L_LO` on
y = 0.84 over x = 1.68 and 2.16, each with Via1 room. Each diffusion is centred on its pin's Metal1
track, so the drain contact lies inside the pin. `nlo` reaches column 1's gate on gap track 2.10,
`nhi` column 2's on 2.94.

Checked by `signoff run signoff/orvet_core.toml --only drc,abutment,lvs,pex,lef,original,logic`
on 2026-12-19: HVTIE passes drc, lvs, pex, lef and original, and logic at both corners; abutment
passes on its 36 side-by-side junctions, every pair of HVINV_X1, HVTAP, HVFILL and HVTIE in every
flip.

## HVDLAT

A positive latch: Q follows D while GATE = 1 and holds while GATE = 0. The circuit is the
transmission-gate latch with a clocked-inverter feedback of CMOS Latch and flipflop Design (slides
00:16 and 17:55), with both clock phases made inside the cell (`cells/HVDLAT/HVDLAT.spice`):

| part | devices | NMOS / PMOS W (um) | nets |
|---|---|---|---|
| GATE buffers | XNGN, XPGN; XNGP, XPGP | 0.42 / 0.84 | `gn` = !GATE, `gp` = GATE |
| input inverter | XND, XPD | 0.84 / 1.68 | D to `dn` |
| transmission gate | XNT (gate `gp`), XPT (gate `gn`) | 0.84 / 1.68 | `dn` to `x`, on while GATE = 1 |
| feedback inverter | XNF, XPF | 0.42 / 0.84 | `x` to `xb` |
| clocked feedback | XNC (`gn`) over XNH (`xb`); XPC (`gp`) over XPH (`xb`) | 0.42 / 0.84 | `xb` to `x`, on while GATE = 0 |
| output inverter | XNQ, XPQ | 0.84 / 1.68 | `x` to Q |

All NMOS are L 0.45 um and all PMOS L 0.40 um. The storage nodes are `x` and `xb`:

- `x` is driven in both phases of GATE, by the transmission gate while GATE = 1 and by the clocked
  feedback while GATE = 0. `xb` is driven by its inverter all the time, so no node of the loop is
  left floating in either phase.
- In the clocked feedback the clock devices (XNC, XPC) sit next to `x` and the data devices (XNH,
  XPH) on the rails. While the latch is transparent the feedback is off and its data input `xb`
  changes with every write; only the internal stack nodes `nf` and `pf` follow it, and `x` shares no
  charge with them through an off data device (slide 17:55; slide 20:44 shows the other order).
- Q is driven from `x` through the output inverter and lies on no loop, so a load or a glitch on Q
  cannot reach the stored value. The layout runs no wire of Q along `x`.
- GATE drives only the first buffer, so the clock pin is one small gate load (3.2 fF at typ, against
  4.7 fF for HVINV_X1's input). The block's latch enables are unbuffered nets until the library has a
  buffer, which is why the clock load is kept small.

### Sizing

The sizes come from a sketch of drive strengths, with the hv PMOS carrying 0.47 times the NMOS
current per um (`doc/row.md`), so that a PMOS twice as wide as its NMOS gives equal rise and fall:

- Output inverter at HVINV_X1's sizes (0.84 / 1.68 um). Q then drives a load as HVINV_X1 does, and
  its tables compare directly with the inverter's and with `sg13g2_dlhq_1`'s.
- Input inverter and transmission gate at the same sizes. The write path is two devices in series
  to a rail (inverter device, then the gate's device of the same type), with the gate's other device
  in parallel, so it drives `x` with about half the strength of HVINV_X1's output.
- Feedback inverter and clocked feedback at half those widths (0.42 / 0.84 um). The feedback only
  has to hold `x` against leakage, and it fights the write path only while both phases overlap at a
  GATE edge. In that overlap, a write of 0 meets the feedback's PMOS pair (two 0.84 um in series,
  about 0.42 um of PMOS, or 0.2 um of NMOS equivalent) against the write path's NMOS pair (about
  0.42 um of NMOS), a ratio of about 2. A write of 1 meets the feedback's NMOS pair (about 0.21 um)
  against the PMOS pair of the write path (about 0.84 um of PMOS, or 0.4 um of NMOS equivalent),
  again about 2. The feedback inverter drives only the two data gates of the clocked feedback.
- GATE buffers at half width. `gn` drives the second buffer, XPT and XNC (3.4 um of gate width, a
  fan-out of about 2.7), `gp` drives XNT and XPC (1.7 um, a fan-out of about 1.3). The GATE edge
  reaches the transmission gate after one or two small inverter delays, which is part of GATE to Q.

QA.RATIO reads the same ratios the other way up, feedback over write path, with W/L and the
PMOS weighted per square (`doc/rules.md`): 0.472 for the write of 0 and 0.529 for the write of 1
at typ (0.428 and 0.584 at slow), that is 2.12 and 1.89 as write path over feedback, within 6% of
the sketch. The feedback is off whenever the transmission gate writes, so QA.RATIO prints these
ratios and does not judge them (DR-24). They lie under the sg13_hv limit of 0.888 (`qa/limits.tcl`)
all the same, so `x` would be written with room at both corners even against an unclocked feedback
of these sizes.

### Layout

Three diffusion strips side by side, each with its NMOS at the foot of the NMOS band and its PMOS
at the top of the PMOS band, so that Metal1 runs between them:

| strip | NMOS columns, left to right |
|---|---|
| buffers | `gn` [GATE] VSS [`gn`] `gp` |
| core | VSS [D] `dn` [`gp`] `x` [`gn`] `nf` [`xb`] VSS [`x`] `xb` |
| output | VSS [`x`] Q |

The PMOS strips are the same with VDD and `pf`, and with the two middle columns of the core
swapped (`gn` under `gp`): those columns are split in the gap. `gn` runs in poly on the middle gap
track into both split gates, and `gp` in Metal1. `x` runs over the NMOS of the core to the feedback
inverter's gate and on in poly to the output inverter's gate. The three strips take
1.96 + 4.32 + 1.13 um, with Act.b (0.21 um) between them and `activ_side` (0.12 um) at both ends:
8.07 um, so 17 sites. No order of two strips that was tried could reach both gates of `x` and keep
the buffers next to the gates they drive.

| pin | Metal1 track y (um) | Metal2 tracks x (um) |
|---|---|---|
| GATE | 2.10 | 0.72, 1.20 |
| D | 2.10 | 2.16, 2.64 |
| Q | 2.10 | 7.44, 7.92 |

Extracted wiring capacitance (`signoff extract`): 11.1 fF in all, 3.0 fF of it on `x` and 1.7 fF on
`xb`.

### Setup, hold and pulse width

Our definitions, which `char/constraints.py` searches for and `char/tests/test_latch.py` checks
at one grid point with ngspice:

- **setup_falling** of D against GATE: the least time from D's 50% crossing to GATE's falling 50%
  crossing at which the latch, holding the opposite value, stores the new D, and D to Q is at most
  10% longer than with D's edge far from GATE's (ending 2 ns before GATE starts to fall), at the same
  slews and load. Stored means that Q lies within 10% of VDD of the new level from 2 ns to 4 ns after
  the end of the later of the two edges. D to Q runs from D's 50% crossing to Q's first 50% crossing
  after it.
- **hold_falling**: the least time from GATE's falling 50% crossing to D's 50% crossing (negative
  when D may move first) at which the old value is kept: Q never leaves 10% of VDD of the old level,
  from the first edge until 4 ns after the last. No output moves, so no delay is judged.
- **Pulse width** (`min_pulse_width` on GATE): the least high time of GATE, 50% to 50%, that stores a
  D set 1 ns before GATE rises, judged as for setup on GATE to Q against a pulse whose top lasts
  2 ns; the greater of storing 1 and storing 0.

Where D rises, D to Q binds before the stored value does: at GATE and D 0.04 ns, typ, the value is
still stored with D 13.5 ps after GATE falls (the Liberty of c7093b3), while D to Q stays within 10%
only up to 4.0 ps after it (`make lib` of 2026-12-21).
Where D falls, Q reaches its 50% point on time and then returns when D is too late, so the stored
value binds.

The 10% band also holds above VDD and below VSS, because Q overshoots a rail by up to 0.14 V when GATE
falls. The settle window starts at the end of the later edge, not at GATE's 50% point, because with
a negative setup D's edge may end after GATE's, and a 4 ns GATE ramp ends 2.5 ns after its 50%
point. A GATE pulse shorter than its ramp is a triangle that may not reach the rail (at 4 ns slew
the least pulse, about 0.26 ns, peaks near 53% of VDD); the definition counts it by its 50% width.

The setup tables are 3 x 3 over GATE's and D's transitions (0.04, 0.5 and 4.0 ns), the hold tables
9 x 3 (GATE at 0.04, 0.25, 0.5, 0.75, 1.0, 1.25, 2.0, 3.0 and 4.0 ns); the pulse width is 1 x 3 over
GATE's. The searches, their step and their failure cases are in `doc/characterisation.md`.

## HVMAJ3

The voter of HVTMRDFF and of the block's alarm inputs. An inverting majority stage gives
yb = !(A B + C (A + B)) and an output inverter gives Y. The stage is the mirror form: its pull-up
and pull-down have the same series-parallel shape, and no path to a rail has more than two devices
in series (`cells/HVMAJ3/HVMAJ3.spice`):

| devices | pull-down (to VSS) | pull-up (to VDD) |
|---|---|---|
| XNA1, XNB1 / XPA1, XPB1 | A or B to `n1` / `p1` | the same |
| XNC1 / XPC1 | C from `n1` / `p1` to `yb` | the same |
| XNA2, XNB2 / XPA2, XPB2 | A then B in series to `yb` | the same |
| XNY / XPY | output inverter, `yb` to Y | |

Sizing: every NMOS is W 0.84 um and every PMOS W 1.68 um, HVINV_X1's sizes. A stack of two then
drives like half an HVINV_X1, which is enough for the one gate load of the output inverter, and the
output inverter drives Y as HVINV_X1 drives its output, so the voter does not need a buffer after it
in a block. The hv PMOS carries 0.47 times the NMOS current per um (`doc/row.md`), so twice the
width balances rise and fall.

Layout: one NMOS and one PMOS diffusion with the gate columns A B C B A of the stage and the output
inverter's column last. The shared regions between series gates (`n2`, `p2`) have no contact. A and
B join their two gates on gap tracks of their own (2.10 and 2.94), C sits on the middle one (2.52).
Twelve sites are the fewest that hold the diffusion with `activ_side` at both ends.

| pin | Metal1 track y (um) | Metal2 tracks x (um) |
|---|---|---|
| A | 2.10 | 0.72, 1.20 |
| C | 2.52 | 2.16, 2.64 |
| B | 2.94 | 3.12, 3.60 |
| Y | 2.52 | 5.04, 5.52 |

## HVDFFR

A rising-edge master-slave flip-flop with asynchronous active-low clear, with the pins of the kit's
`sg13g2_dfrbp_1` (CLK, D, RESET_B, Q, Q_N). It is two latches of HVDLAT's kind, the master
transparent while CLK = 0 and the slave while CLK = 1, with one pair of clock buffers for both
(`cells/HVDFFR/HVDFFR.spice`, 34 devices):

| part | devices | NMOS / PMOS W (um) | nets |
|---|---|---|---|
| clock buffers | XNCN, XPCN; XNCP, XPCP | 0.84 / 1.68 | `cn` = !CLK, `cp` = CLK |
| master input NAND2 | XNDD over XNDR; XPDD, XPDR in parallel | 0.84 / 1.68 | `dn` = !(D & RESET_B) |
| master transmission gate | XNMT (gate `cn`), XPMT (gate `cp`) | 0.84 / 1.68 | `dn` to `m`, on while CLK = 0 |
| master forward inverter | XNMF, XPMF | 0.42 / 0.84 | `m` to `mb` |
| master clocked NAND2 | XNMC (`cp`) over XNMH (`mb`) over XNMR (RESET_B); XPMC (`cn`) over XPMH (`mb`) and XPMR (RESET_B) in parallel | 0.42 / 0.84 | `mb`, RESET_B to `m`, on while CLK = 1 |
| slave input inverter | XNSD, XPSD | 0.84 / 1.68 | `mb` to `sd` |
| slave transmission gate | XNST (gate `cp`), XPST (gate `cn`) | 0.84 / 1.68 | `sd` to `s`, on while CLK = 1 |
| slave forward inverter | XNSF, XPSF | 0.42 / 0.84 | `s` to `sb` |
| slave clocked NAND2 | XNSC (`cn`) over XNSH (`sb`) over XNSR (RESET_B); XPSC (`cp`) over XPSH (`sb`) and XPSR (RESET_B) in parallel | 0.42 / 0.84 | `sb`, RESET_B to `s`, on while CLK = 0 |
| outputs | XNQ, XPQ; XNQN, XPQN | 0.84 / 1.68 | Q = !`s`, Q_N = !`sb` |

With RESET_B = 1 the NAND2 stages act as inverters: `m` = !D while the master is open, the slave
takes `sd` = `m` at the rising edge, and Q = !`s` = D. The storage nodes are `m` and `mb` in the
master, `s` and `sb` in the slave. Each loop is closed only in its latch's opaque phase, through a
clocked NAND2 whose clock devices sit next to the storage node and whose data devices (the loop's
other node, then RESET_B) sit on the rails, as in HVDLAT. Q and Q_N are driven through inverters
from `s` and `sb` and lie on no loop. The slave's transmission gate is driven by its own input
inverter, not by the master's storage node, so opening the slave shares no charge with `m`.

### Sizing

As in HVDLAT, from a sketch of drive strengths with the hv PMOS at 0.47 times the NMOS current per um:

- Q and Q_N inverters at HVINV_X1's sizes (0.84 / 1.68 um), so both outputs drive as HVINV_X1 does.
- Both transmission gates, the master's input NAND2 and the slave's input inverter at the same
  sizes. D sees one HVINV_X1 load. The NAND2's two NMOS in series pull down like 0.42 um.
- Forward inverters and clocked NAND2s at 0.42 / 0.84 um. They hold their node against leakage and
  fight a write only while both clock phases overlap at an edge. The clocked NAND2 pulls down through
  three 0.42 um NMOS in series (about 0.14 um) and up through two 0.84 um PMOS in series (about
  0.42 um of PMOS, 0.2 um of NMOS equivalent).
- In that overlap, the ratio of write path to feedback is about 2 for the slave's write of 0 (its
  input inverter's NMOS and the gate's NMOS in series, about 0.42 um, against 0.2 um), about 3 for a
  write of 1 in either latch (0.84 um of PMOS, 0.4 um NMOS equivalent, against 0.14 um), and about
  1.4 for the master's write of 0, whose path has the NAND2's series pair in it (about 0.28 um
  against 0.2 um). The last is the weakest in the cell. QA.RATIO gives, as feedback over write
  path at typ, 0.708 for the master's write of 0, 0.472 for the slave's and 0.353 for a write of 1
  (1.41, 2.12 and 2.83 the other way up), under the sg13_hv limit of 0.888 (`doc/rules.md`); at
  slow the master's write of 0 is 0.642. Both feedbacks are clocked opposite to their transmission
  gates, so QA.RATIO prints these ratios and does not judge them (DR-24). Setup and the least low pulse of CLK, which `char/` measures on
  the layout, include this write.
- Clock buffers at HVINV_X1's sizes, larger than HVDLAT's, because each phase drives two
  transmission gates and two clocked stages. `cn` drives the second buffer, XNMT, XPST, XPMC and XNSC
  (6.3 um of gate width, a fan-out of about 2.5), `cp` drives XPMT, XNST, XNMC and XPSC (3.8 um, about
  1.5). CLK is one HVINV_X1 load.

### Layout

Five diffusion strips, with each strip's NMOS at the top of the NMOS band and its PMOS at the foot of
the PMOS band (the reverse of HVDLAT), which leaves a poly lane below the NMOS and two above the PMOS.
`|` separates the NMOS net from the PMOS net where they differ; a gate in brackets with two names is
split in the gap, NMOS half first:

| strip | x (um) | columns, left to right |
|---|---|---|
| clock buffers | 0.12 to 2.08 | `cn` [CLK] VSS/VDD [`cn`] `cp` |
| master | 2.29 to 7.60 | VSS\|`dn` [RESET_B] `nd`\|VDD [D] `dn` [`cn`\|`cp`] `m` [`cp`\|`cn`] `mn1`\|`mp` [`mb`] `mn2`\|VDD [RESET_B] VSS\|`mp` |
| master forward inverter and slave | 7.81 to 13.15 | `mb` [`m`] VSS/VDD [`mb`] `sd` [`cp`\|`cn`] `s` [`cn`\|`cp`] `sn1`\|`sp` [`sb`] `sn2`\|VDD [RESET_B] VSS\|`sp` |
| slave forward inverter | 13.36 to 14.49 | VSS/VDD [`s`] `sb` |
| outputs | 14.70 to 16.66 | Q [`s`] VSS/VDD [`sb`] Q_N |

The strips, the four gaps of Act.b between them and `activ_side` at both ends come to 16.78 um, so
35 sites. RESET_B runs in a poly lane below the NMOS band (y 0.21 to 0.36 um) into its three gate
columns, and the clock phases in the two poly lanes above the PMOS band, crossing once in Metal1.
A Metal1 wire along the cell cannot pass the drain columns of `dn`, `m`, `mb`, `sd` and `s`, which
is why these three nets run in poly. `m` and `s` run in Metal1 on the 2.10 um gap track to their
forward inverters, `mb` on 2.94 um to the slave's input inverter, and `sb` on 2.52 um.

| pin | Metal1 track y (um) | Metal2 tracks x (um) |
|---|---|---|
| CLK | 2.10 | 0.72, 1.20 |
| D | 2.10 | 3.12, 3.60 |
| RESET_B | 2.94 | 12.24, 12.72 |
| Q | 2.10 | 15.12, 15.60 |
| Q_N | 2.10 | 16.08, 16.56 |

Extracted wiring capacitance (`signoff extract`): 21.7 fF in all. The master's input NAND2 is one
block at the top of `cells/HVDFFR/HVDFFR.tcl` (`input_stage`), which the fault
`dffr_input_inverter` turns back into an inverter of D.

### Clear

RESET_B = 0 must hold Q at 0 whatever the clock does. A clear that acts only through the clocked
NAND2 in each latch's feedback does not: while the master is transparent its feedback is off, the
master follows D, and at each rising edge the slave's transmission gate opens onto the master's 1
before the clear has come through the master's NAND2, its output inverter and the slave's input
stage (DR-15). The master's input stage is therefore a NAND2 of D and RESET_B, so that the
transparent master also holds the cleared value, and both feedbacks keep their clocked NAND2 with
RESET_B. With RESET_B = 0 every NAND2 output is 1: `m` = 1 in both phases (through the input NAND2
while CLK = 0, through the feedback while CLK = 1), so `mb` = 0 and `sd` = 1; `s` = 1 in both phases
(through the slave's transmission gate while CLK = 1, through its feedback while CLK = 0), so Q = 0.
No node is driven to two values in either phase.

Shown first on the schematic level by `tests/cases/review2/dffr_clear_pulse.sp` (typical corner,
3.3 V, 25 C, hv devices of HVINV_X1's sizes, 50 MHz clock, 5 fF on Q; ngspice 45 by `make cases`,
run of 2026-12-19): the planned circuit gives `qmax_planned = 2.96 V` with a pulse 0.16 ns wide at
VDD/2 after the first rising edge; the circuit with the input NAND2 gives `qmax_fixed = 0.009 V`,
and with RESET_B = 1 it still stores D = 1 (`q_after_edge_fixed = 3.30 V`).

On the layout the clear is judged by `benches/dffr_clear.sp`, a `[[bench]]` of both signoff
configurations that runs on the extracted netlist at both corners: D = 1, RESET_B = 0 over five
rising edges of a 50 MHz CLK (0.2 ns ramps), 5 fF on Q and on Q_N. It prints the highest Q while
RESET_B is low, as a share of VDD (`q_peak_pct`), which the spec row `dffr_clear_q_peak` holds under
10%. RESET_B then rises 5 ns before the next edge, and Q 8 ns after that edge (`q_release_pct`) must
be above 90% of VDD (spec row `dffr_clear_release`), so that a bench whose Q is not driven cannot
pass with a peak of 0. `tests/clear_bench.test` runs the bench's measures on hand-made waveforms of
known peak. The `[[fault]]` `dffr_input_inverter` makes the master's input stage a plain inverter of D
again, in schematic and layout, and must fail `dffr_clear_q_peak`.

| run of 2026-12-20 (`signoff run signoff/orvet_core.toml`) | typ_3p30V_25C | slow_3p00V_125C |
|---|---|---|
| `q_peak_pct`, HVDFFR as drawn | 0.18% | 0.19% |
| `q_release_pct`, HVDFFR as drawn | 100% | 100% |
| `q_peak_pct`, fault `dffr_input_inverter` | 101.18% | 101.29% |

With the plain input inverter, Q reaches the supply (and overshoots it by about 1%) while the clear
is held.

## HVTMRDFF

A triplicated rising-edge flip-flop with asynchronous active-low clear. Three copies of HVDFFR's
circuit hold the state and one majority stage of HVMAJ3's circuit drives Q, so an upset of one copy
does not reach Q. The pins are CLK, D, RESET_B and Q. There is no Q_N, because an inverse taken from
one copy would bypass the vote. The schematic (`cells/HVTMRDFF/HVTMRDFF.spice`) instantiates HVDFFR
three times (X1, X2, X3) and HVMAJ3 once (XV), 114 devices in all:

| instance | circuit | inputs | output |
|---|---|---|---|
| X1, X2, X3 | HVDFFR | CLK, D, RESET_B | `q1`, `q2`, `q3` (each copy's Q); Q_N of each copy (`qn1`, `qn2`, `qn3`) is left unconnected |
| XV | HVMAJ3 | `q1`, `q2`, `q3` on A, B, C | Q |

With RESET_B = 0 every copy holds 0 and Q = 0. With RESET_B = 1 every copy takes D at the rising
edge of CLK, and Q follows the majority of the three.

### No node shared between copies

The copies share only the pins CLK, D and RESET_B and the rails. Each copy buffers CLK into its own
`cn` and `cp` and has its own input NAND2 (`dn`), so a strike on any node inside a copy, clock phases
included, disturbs that copy alone. With one pair of clock buffers for all three, a strike on `cp`
would clock the three copies at once, and with D unlike Q all three would take D and Q would change
though no storage node was struck (DR-26). QA reads the extracted netlist as six separate clock nets
(`x1_cn` to `x3_cp`) and twelve storage nodes, four a copy (`make qa`, `build/qa/HVTMRDFF.txt`;
`tests/cases/qa/nodes.tsv`). Each voter input is a different copy's Q: QA.VOTER traces each of the
voter's three positions back to its copy (`q1` to `x1_s`, `q2` to `x2_s`, `q3` to `x3_s`) and would
flag two on one copy, and the `tmr_strike` bench shows that a strike flipping any one copy leaves Q
(`doc/studies.md`).

The vote does not cover a transient on the pins themselves. A glitch on RESET_B from the cell that
drives it clears all three copies, and a glitch on CLK while D differs from Q loads D into all three.
Inside HVTMRDFF these nets reach gates only, so no strike in the cell can make such a glitch. The
nets that drive them, and the clock tree in particular, are the block's to harden. A strike on the
voter (`xv_yb`, Q) gives a transient on Q while the copies keep the state.

Each copy keeps HVDFFR's Q_N inverter with its output unconnected. The copy is then HVDFFR as drawn,
with the same loads on `sb`, so that HVDFFR's critical charges (`reports/qcrit.md`) hold for it.

### Layout

`cells/HVTMRDFF/HVTMRDFF.tcl` places three instances of one copy subcell, `HVTMRDFF_COPY`, and one
voter subcell, `HVTMRDFF_VOTE`, in one row. The subcells are the drawings of `cells/HVDFFR/HVDFFR.tcl`
and `cells/HVMAJ3/HVMAJ3.tcl` written under these names (`ORVET_AS` in `tech/build_cell.tcl`), so that
HVDFFR's GDS structure does not appear twice in a block. In `build/gds/HVTMRDFF.gds`,
`HVTMRDFF_COPY` equals `HVDFFR` and `HVTMRDFF_VOTE` equals `HVMAJ3` on every layer (a one-off
comparison in KLayout, 2026-12-21). 143 sites, 68.64 um:

| part | sites | x (um) |
|---|---|---|
| tie | 0 to 4 | 0 to 1.92 |
| copy X1 | 4 to 39 | 1.92 to 18.72 |
| tie | 39 to 43 | 18.72 to 20.64 |
| voter XV | 43 to 55 | 20.64 to 26.40 |
| copy X2 | 55 to 90 | 26.40 to 43.20 |
| gap, tie at sites 95 to 99 | 90 to 104 | 43.20 to 49.92 (tie 45.60 to 47.52) |
| copy X3 | 104 to 139 | 49.92 to 66.72 |
| tie | 139 to 143 | 66.72 to 68.64 |

The copy gap is one parameter of the script, `copy_spacing`, the least distance from the Activ of
one copy to the Activ of another: 6.60 um. A copy's Activ lies at least 0.12 um inside its edges
(0.12 at the left, 0.14 at the right), so the copies stand at least 14 sites (6.72 um) apart, which
gives 6.98 um between X2 and X3. The first gap holds a tie and the voter, 16 sites, and gives
7.94 um between X1 and X2. The value 6.60 um is the
plan's figure for `copy_spacing_um` (Orvet architecture, section 4). None of the project's
references gives a charge-collection distance for SG13G2, so the figure is not derived here. The
spacing study (Orvet architecture, section 6.6, not built yet) will derive the limit from a cited
collection model and the least critical charge; the script then takes that value and the gaps follow.

Ties: each tie column is HVTAP's pair, the substrate tie on Activ 0.30 to 0.70 um and the NWell tie
on 5.55 to 5.95 um, x 0.62 to 1.30 um inside its four sites. They stand at both ends and between the
copies, so every Activ of the cell has a tie inside the cell within LU.a and LU.b (20 um). Spans
read from `build/gds/HVTMRDFF.gds` in KLayout (2026-12-21):

| Activ | span (um) | nearest ties (um) | greatest distance to a tie (um) |
|---|---|---|---|
| copy X1 | 2.04 to 18.58 | 0.62 to 1.30, 19.34 to 20.02 | 9.02 |
| voter XV | 20.88 to 26.16 | 19.34 to 20.02 | 6.14 |
| copy X2 | 26.52 to 43.06 | 19.34 to 20.02, 46.22 to 46.90 | 13.10 |
| copy X3 | 50.04 to 66.58 | 46.22 to 46.90, 67.34 to 68.02 | 10.22 |

Fan-out: each net joins its pin bars on a Metal3 track. A bar takes Via1 on the right one of its two
Metal2 tracks and a Metal2 riser to the track, where Via2 lands. The left Metal2 track of every bar
stays free.

| net | Metal3 y (um) | joins |
|---|---|---|
| CLK | 0.42 | CLK of X1, X2, X3 |
| RESET_B | 2.10 | RESET_B of X1, X2, X3 |
| D | 3.78 | D of X1, X2, X3 |
| `q3` | 4.62 | Q of X3, C of XV |
| `q1`, `q2` | 5.46 | Q of X1 and A of XV; B of XV and Q of X2 (no overlap) |

CLK runs alone on the lowest track, and the nearest track, RESET_B's, lies 1.68 um above it. A net
that moves near the clock edge beside CLK pulls the clock through its driver, which an ideal source
in characterisation does not show, so D lies 3.36 um away and RESET_B, which is still at the clock
edges, between them. `signoff extract` holds 0.17 fF between CLK and D, 1.13 fF between CLK and
RESET_B, whose track crosses the CLK bars of X2 and X3, and at most 0.03 fF between CLK and any of
`q1` to `q3`. The `tmr_driven_hold` bench of `signoff/orvet.toml` measures the hold of D falling
with CLK and D each driven by HVINV_X1 (`doc/characterisation.md`, Holds under a driving cell).

Pins are labelled on copy X2's bars and on the voter's Y bar:

| pin | Metal1 track y (um) | Metal2 tracks x (um) |
|---|---|---|
| CLK | 2.10 | 27.12, 27.60 (riser) |
| D | 2.10 | 29.52, 30.00 (riser) |
| RESET_B | 2.94 | 38.64, 39.12 (riser) |
| Q | 2.52 | 25.68, 26.16 |

The LEF PORT of CLK, D and RESET_B holds their gates and Metal1 bars on all three copies, so a
router may join any bar, and their risers and Metal3 tracks are obstructions, as are `q1` to `q3`.
Magic writes the LEF without `-toplayer`, which would leave the Metal3 track alone in the PORT, and
`port_layers` in `tech/draw.tcl` then moves every PORT shape that is not GatPoly or Metal1 into OBS.
With Metal2 or Metal3 in these PORTs, OpenROAD's pin access did not end in block/full
(`doc/block.md`, HVTMRDFF's pin access).

The LEF also obstructs Metal3 over the whole cell from its foot to 1.37 um, the lowest four tracks,
so that a routed wire cannot run beside CLK. Without it the router of block/full ran a signal on
Metal3 at 0.84 um over the cell for 10.3 um, 0.22 um from the CLK track (CI on a clean clone of
42a8e4f, its routed GDS read in KLayout). The obstruction is added to
the LEF text alone (`add_obstructions` in `tech/draw.tcl`): drawn in Magic as `obsm3` it goes into
the GDS, and the extraction takes it for metal that screens what lies under it.

Extracted wiring capacitance (`signoff extract`): 87.4 fF in all, against 71.6 fF for three HVDFFR
and one HVMAJ3 alone (3 x 21.7 + 6.5). The difference lies on the fan-out's nets: 4 to 5 fF each on
CLK, D and RESET_B, and 1 to 4.5 fF each on `q1` to `q3`. `signoff run signoff/orvet.toml --only
drawn` of 2026-12-21 passed HVTMRDFF's drc (between taps), abutment, lvs, pex, lef and original
items.
