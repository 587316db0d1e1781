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
| HVDLAT | | positive latch: input inverter, transmission gate, storage node, output inverter, clocked-inverter feedback (clock devices next to the storage node) | planned |
| HVDFFR | | master-slave of two such latches; asynchronous active-low clear, see below | planned |
| HVMAJ3 | | Y = AB + BC + CA: inverting majority stage and output inverter | planned |
| HVTMRDFF | | three copies of HVDFFR's circuit, ties between them, one majority stage on Q | planned |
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

## HVDFFR's clear

RESET_B = 0 must hold Q at 0 whatever the clock does. A clear that acts only through the clocked
NAND2 in each latch's feedback does not: while the master is transparent its feedback is off, the
master follows D, and at each rising edge the slave's transmission gate opens onto the master's 1
before the clear has come through the master's NAND2, its output inverter and the slave's input
stage (DR-15).

Rule for HVDFFR (and the copy in HVTMRDFF): the master's input stage is a NAND2 of D and RESET_B,
so that the transparent master also holds the cleared value; both feedbacks keep their clocked
NAND2 with RESET_B. Its bench: clock running, RESET_B = 0, D = 1; Q stays at VSS.

Shown on the schematic level by `tests/cases/review2/dffr_clear_pulse.sp` (typical corner, 3.3 V,
25 C, hv devices of HVINV_X1's sizes, 50 MHz clock, 5 fF on Q; ngspice 45 by `make cases`, run of 2026-12-19):
the planned circuit gives `qmax_planned = 2.96 V` with a pulse 0.16 ns wide at VDD/2 after the
first rising edge; the circuit with the input NAND2 gives `qmax_fixed = 0.009 V`, and with
RESET_B = 1 it still stores D = 1 (`q_after_edge_fixed = 3.30 V`). HVDFFR is not drawn, so the case
stands in `signoff/pending` as `plan:case:dffr_clear_pulse` until its bench runs on the layout.
