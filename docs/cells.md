# orvet_hv cells

All cells run at VDD = 3.3 V with thick-oxide devices only (`sg13_hv_nmos`, L 0.45 um;
`sg13_hv_pmos`, L 0.40 um) on the 6.30 um row of `docs/row.md`. Pins follow the kit's names.

| cell | sites | circuit | state |
|---|---|---|---|
| HVINV_X1 | 3 (1.44 um) | inverter, NMOS W 0.84 um, PMOS W 1.68 um | drawn |
| HVTAP | 4 (1.92 um) | NWell tie to VDD, substrate tie to VSS | drawn |
| HVFILL | 1 (0.48 um) | rails, NWell, ThickGateOx and pSD hints | drawn |
| HVTIE | | `L_HI`, `L_LO` through gate-tied devices | issue 3 |
| HVINV_X4, HVBUF_X2 | | 4x inverter; two inverters | planned |
| HVDLAT | | positive latch: input inverter, transmission gate, storage node, output inverter, clocked-inverter feedback (clock devices next to the storage node) | planned |
| HVDFFR | | master-slave of two such latches; asynchronous active-low clear, see below | planned |
| HVMAJ3 | | Y = AB + BC + CA: inverting majority stage and output inverter | planned |
| HVTMRDFF | | three copies of HVDFFR's circuit, ties between them, one majority stage on Q | planned |
| HVSETF | | delay element and guard gate | planned |

## HVDFFR's clear

RESET_B = 0 must hold Q at 0 whatever the clock does. A clear that acts only through the clocked
NAND2 in each latch's feedback does not: while the master is transparent its feedback is off, the
master follows D, and at each rising edge the slave's transmission gate opens onto the master's 1
before the clear has come through the master's NAND2, its output inverter and the slave's input
stage (second review of the plan, case 1).

Rule for HVDFFR (and the copy in HVTMRDFF): the master's input stage is a NAND2 of D and RESET_B,
so that the transparent master also holds the cleared value; both feedbacks keep their clocked
NAND2 with RESET_B. Its bench: clock running, RESET_B = 0, D = 1; Q stays at VSS.

Shown on the schematic level by `tests/cases/review2/dffr_clear_pulse.sp` (typical corner, 3.3 V,
25 C, hv devices of HVINV_X1's sizes, 50 MHz clock, 5 fF on Q; ngspice 45 by `make cases`, run of 2026-12-19):
the planned circuit gives `qmax_planned = 2.96 V` with a pulse 0.16 ns wide at VDD/2 after the
first rising edge; the circuit with the input NAND2 gives `qmax_fixed = 0.009 V`, and with
RESET_B = 1 it still stores D = 1 (`q_after_edge_fixed = 3.30 V`). HVDFFR is not drawn, so the case
stands in `signoff/pending` as `plan:case:dffr_clear_pulse` until its bench runs on the layout.
