# Characterisation

Every Liberty figure of orvet_hv comes from our own ngspice runs on the netlist that signoff
simulates: `build/extracted/CELL.spice`, written by `signoff extract` from the cell's GDS. The
devices are the kit's `cornerMOShv.lib` sections; the corners are those of the locked limits file.

| corner | models | VDD | temperature | Liberty |
|---|---|---|---|---|
| typ_3p30V_25C | `mos_tt` | 3.3 V | 25 C | `lib/orvet_hv_typ_3p30V_25C.lib` |
| slow_3p00V_125C | `mos_ss` | 3.0 V | 125 C | `lib/orvet_hv_slow_3p00V_125C.lib` |

`make lib` runs `char/characterise.py` for every corner in one pool of `nproc` workers. The runs and
tables come from `char/arcs.py` (arcs and pin capacitance), `char/constraints.py` (constraint searches)
and `char/power.py` (leakage and pin-level power), on the definitions of `char/common.py`. Each run is
one `ngspice -b` with one thread, in its own folder under `build/char/CORNER/CELL/`. A deck is a
template of `char/templates/` filled for a cell, corner and table point. `char/cells.toml` says what
each cell is simulated for: its inputs, its output functions in Liberty syntax, and the grid.

## Tables

| index | values |
|---|---|
| input slew, 10-90% (`input_net_transition`) | 0.04, 0.15, 0.5, 1.5, 4.0 ns |
| load (`total_output_net_capacitance`) | 0.002, 0.008, 0.03, 0.08, 0.2 pF |

Thresholds are 50% for delay and 10% to 90% for slew. The input is a straight ramp from rail to
rail, lasting the slew divided by 0.8, as signoff's arcs check drives it. Each arc run ramps the
related input up, waits, and ramps it down, so one run gives both output edges. The wait is the ramp
plus 2 ns plus 150 ns per pF of load. At the end of each wait the output must lie within 1% of its
rail, or the run fails.

Arcs and their side states follow from the functions: an input has an arc to an output for every
state of the other inputs in which the output depends on it. Where several side states sensitise one
arc, each is simulated, and at each table point the table takes the delay and the slew of the side
state with the slowest delay, and the mean energy. The slew is that state's own, not the slowest slew
of any state: signoff's arcs check simulates the slowest state and compares both figures with it
(HVMAJ3's B to Y rise slew at 0.5 ns and 2 fF was 8% off when the slews were taken apart).

## Latches

A cell of `char/cells.toml` with a `latch` entry (`enable`, `data_in`) gets a `latch ("IQ", "IQN")`
group, and its output the function `IQ`:

- The arc from `data_in` is the combinational arc above, with the enable held at 1.
- The arc from the enable (`rising_edge`, `non_unate`) has its own deck, `char/templates/enable_arc.sp`:
  the latch first stores the opposite value, the data input moves while the enable is low, and the
  enable then rises. A run whose output does not sit at the stored value before the edge fails.
  The enable's pin capacitance comes from these runs.
- Leakage is by state over the inputs and the stored value (`!D&!GATE&Q`, ...): six states, as an
  enabled latch stores D. Each run stores its value first. The stack nodes of the clocked feedback
  charge through off devices for microseconds, and 20 ns after a change they still draw about 1000
  times the leakage, so latch states are averaged from 0.4 to 0.8 ms.
- `setup_falling` and `hold_falling` of the data input against the enable, with rise and fall
  constraints, on 3 x 3 tables over the enable's and the data input's transition (0.04, 0.5 and
  4.0 ns; `[constraint]` in `char/cells.toml`), and a `min_pulse_width` of the enable's high time
  over its transition. The definitions are in `doc/cells.md` (HVDLAT).

## Flip-flops

A cell of `char/cells.toml` with a `flop` entry (`clocked_on`, `next_state`, and `clear` as `!PIN`)
gets an `ff (IQ, IQN)` group with `next_state`, `clocked_on` and `clear`; its outputs have the
functions `IQ` and `IQN`. HVDFFR is the one so far. Every run first stores a value through a clock
pulse (1 ns high) on the first slew of the grid, 0.04 ns, and waits 1 ns after it, and an arc run
150 ns per pF of load more, before its first measured edge. Recovery and removal runs start with
the clear asserted instead.

### Arcs

| arc | `timing_type`, sense | tables | side states |
|---|---|---|---|
| CLK to Q, CLK to Q_N | `rising_edge`, `non_unate` | `cell_rise`, `cell_fall`, both transitions | RESET_B = 1 |
| RESET_B to Q | `clear`, `positive_unate` | `cell_fall`, `fall_transition` | CLK = 0, CLK = 1, both with D = 1 |
| RESET_B to Q_N | `preset`, `negative_unate` | `cell_rise`, `rise_transition` | same |

- Clock arcs (`char/templates/clock_arc.sp`): 0 is stored, D rises with CLK low, and CLK rises (Q
  rises); CLK falls, D falls, and CLK rises again (Q falls). As in the latch's enable arc, a run
  whose output does not sit at the stored value before an edge fails. D moves on 0.04 ns.
- Clear arcs (`clear_arc.sp`): 1 is stored with D = 1, CLK takes its side level, RESET_B falls
  (the measured edge) and rises again, which must leave the output where the clear put it. At each
  table point the table takes the delay of the slowest side state with that state's own slew, as
  for combinational arcs. With CLK = 1 the clear goes through the master and the slave's open
  transmission gate, and this is the slower state at all 25 points of both tables at both corners.
- The load is on the output of the arc; the other output is not loaded. The window of the
  clear's release has no time for the load, since no output moves.
- Q and Q_N switch together at every edge, so each run's internal energy is shared equally
  between them. A power tool that adds the internal power of both outputs then counts the edge
  once.
- Arc runs cap the time step (`tmax`) at a tenth of an output edge at the load, from 5 to 50 ps
  (`arc_tmax()` in `char/arcs.py`). Against a cap of 1 ps this moved delays by under 0.1 ps and slews by under 1%.
  With the default cap (tstep), a run at 0.04 ns and 0.2 pF took 17 times longer for a change
  under 0.1%.

### Input pins

| pin | capacitance from | internal power |
|---|---|---|
| CLK | clock arcs, rise and fall of CLK | rises that switch Q: in the arcs to Q and Q_N; edges that move no output: pin-level `rise_power`, `fall_power` over CLK's transition, by state |
| D | data runs, D rising and falling | pin-level `rise_power`, `fall_power` over D's transition, one group for each clock level |
| RESET_B | clear arcs, fall and rise of RESET_B | fall: in the clear and preset arcs; rise: pin-level `rise_power` over RESET_B's transition |

- D has no output arc. Its own runs (`quiet_edges.sp`, 5 slews x 2 side states) store 0, set CLK
  to 0 or 1, and move D up and back with Q loaded by 2 fF; Q must stay within 1% of 0 throughout.
  The pin-level energy has a group for each clock level (`when` `!CLK` and `CLK`, template
  `energy_5`), because D's edge drives the whole open master while CLK = 0 and only the input NAND2
  while CLK = 1 (about 100 times less at 0.04 ns, as signoff's energy item of D shows).
- RESET_B's rise moves no output either. Its energy is the second edge of the clear runs at the
  load of `capacitance_point` (2 fF), the mean of both outputs' runs and both clock levels.
- Capacitance is taken at 0.15 ns (and 2 fF), the greatest of the runs that give it.
- CLK's edges that move no output have their own runs (`quiet_edges.sp`, 5 slews x 4 states): a
  clock pulse stores D, then CLK rises and falls with D and RESET_B held, and Q must stay within 1%
  of its level. The states are D = Q = 1 and D = Q = 0 with RESET_B = 1, and D = 1 and D = 0 with
  RESET_B = 0; each is a pin-level `internal_power` of CLK with its `when` (`D&RESET_B&Q`,
  `!D&RESET_B&!Q`, `!D&!RESET_B`, `D&!RESET_B`). A CLK rise with D unlike Q matches none of them,
  and its energy is in the arcs to Q and Q_N, so a power tool counts every edge once. A CLK fall
  always finds D = Q or RESET_B = 0 unless D moved while CLK was high. HVDLAT's GATE has no such
  power yet (`plan:part:latch_pin_power`).

### Leakage

12 states over CLK, D, RESET_B and the stored value, whose `when` names Q (`!CLK&D&RESET_B&!Q`,
...). RESET_B = 0 forces Q = 0, which removes four of the sixteen. Each run stores its value
through a clock edge at 1 ns with RESET_B = 1, then takes CLK at 2 ns, D at 3 ns and RESET_B at
4 ns, and is averaged from 0.4 to 0.8 ms as the latch's states are.

### Constraints

Each is a search as in the next section, on `char/templates/flop_constraint.sp`, at every point of
the 3 x 3 table (related slew x constrained slew) or for each slew of the pulsed pin. Times are
between 50% points. "Ends at" means Q within 10% of VDD of that level from 2 to 4 ns after the
last edge (`settle_ns`).

| check | Liberty | the run passes when |
|---|---|---|
| setup | D, `setup_rising` against CLK, `rise_constraint` (D rises) and `fall_constraint` | Q holds the old level, D moves to the new one `value` ns before CLK rises, and Q ends at the new level |
| hold | D, `hold_rising` | Q holds the new level, D moves to the old one with CLK low, CLK rises, and D moves back to the new level `value` ns after CLK rises; Q ends at the old level, so the edge captured it |
| recovery | RESET_B, `recovery_rising` against CLK, `rise_constraint` | Q = 0 held by RESET_B = 0 from the start, D = 1, RESET_B rises `value` ns before CLK rises, and Q ends at 1 |
| removal | RESET_B, `removal_rising`, `rise_constraint` | the same, RESET_B rising `value` ns after CLK rises, and Q stays within 10% of 0 from before the edges to the end (the edge did not capture) |
| CLK high pulse | CLK, `min_pulse_width`, `rise_constraint` | Q holds the old level, D moves to the new one with CLK low, CLK is high for `value` ns, and Q ends at the new level |
| CLK low pulse | CLK, `min_pulse_width`, `fall_constraint` | Q holds the old level with CLK high, D moves to the new one while the master is opaque, CLK is low for `value` ns and rises, and Q ends at the new level |
| RESET_B low pulse | RESET_B, `min_pulse_width`, `fall_constraint` | Q holds 1 with D = 1 and CLK at 0 or 1, RESET_B is low for `value` ns, and Q ends at 0 |

- Setup and hold are searched for D rising and D falling, each point of a 3 x 3 table over CLK's
  and D's transition; recovery and removal over CLK's and RESET_B's transition.
- Each pulse width is searched for both cases, new level 1 and 0 (RESET_B: CLK = 0 and CLK = 1),
  and the table takes the greater. For RESET_B, CLK = 0 needs the longer pulse at every slew and
  corner (typ, 0.04 ns: 284.9 ps against 193.5 ps with CLK = 1), although CLK = 1 gives the
  slower clear delay.
- A hold and a setup of the same D edge judge the same captured level from the two sides, so
  hold is about the negative of setup (setup 81.1 ps, hold -80.6 ps at the first point of D
  rising at typ). The same holds for recovery and removal. The window in which D must be stable
  is one search step wide by these definitions, and push-out of the clock-to-Q delay near the
  limit is not counted.
- Constraint runs cap the time step at 50 ps. At the first point of five of the searches this
  moved the answer by at most 0.3 ps against the latch's 10 ps, in half the time; at 4 ns slews it
  moved the hold of D falling by 4 ps.

### Run counts

| runs per corner | count |
|---|---|
| clock arcs | 2 outputs x 25 |
| clear arcs | 2 outputs x 2 side states x 25 |
| data runs | 2 side states x 5 |
| clock runs that move no output | 4 states x 5 |
| leakage | 12 |
| setup, hold | 2 checks x 2 edges x 9 points |
| recovery, removal | 2 x 9 points |
| pulse widths | 3 pins' pulses x 2 cases x 3 slews |

Each search point takes 14 runs without widening, so the searches are about 1000 runs of the
roughly 1220.

## Constraint searches

Each point is found by bisection on one deck, `char/templates/constraint.sp` (flip-flops:
`flop_constraint.sp`), which passes or fails by the definition:

- The first bracket is centred on the result of the neighbouring point (the first point of a table
  on 0.1 ns) with a half-width of 0.2048 ns, and the points of a table are taken in an order where
  each neighbours the one before.
- Both ends are simulated first. If they do not bracket the answer, the bracket is moved past its
  end and doubled, at most 6 times. A search that still has no passing and failing end, or that
  passes below and fails above, stops the whole characterisation, and no Liberty is written.
- Then 12 bisections. Without widening, the final bracket is 0.1 ps wide, well under the 30% margin
  at which signoff's arcs check expects the cell to be disturbed. The passing end is written, as
  Liberty prints it, and is the value that was simulated.
- A deck stops (`stop when`) once Q leaves its band after the judging time, because that outcome is
  final. A deck that ends early with Q still in its band is an error.

`char/tests/test_constraint.py` tests the search on a stand-in function (answer within one step, a
fixed number of steps, no bracket, a non-monotonic outcome) and on decks that never store or stick
at half VDD. `char/tests/test_latch.py` runs ngspice at one grid point on the extracted netlist: at
the committed setup, hold and pulse width the cell passes by the definition, and one search step
shorter it fails. That test builds its decks with the characteriser's own code, so
`char/tests/test_latch_deck.py` checks the same first entry (GATE and D at 0.04 ns, typ) with a deck
written apart from it, `tests/cases/char/hvdlat_setup_hold.sp`: D's move 2 ps longer than each setup
and hold keeps the latch's value as the definition says, and 2 ps shorter does not (pytest in
`make unit`, run of 2026-12-19). At that entry setup is -13.5 ps (D rising) and 69.6 ps (D falling),
hold 32.2 and 13.3 ps, so a swapped edge or a factor of 2 fails it. `char/tests/test_flop.py` does
the same for HVDFFR at its first entry (CLK and the constrained pin at 0.04 ns): setup and hold of
D rising and falling, recovery, removal, and the three pulse widths, on the committed Liberty in
`make unit`. `make check-constraints` runs the searches of HVDLAT at typ afresh into `build/check/`
and `test_latch.py` on what they give. The `[[fault]]` `char_search_failing_end` plants a search
that answers with the failing end of its bracket, one step short, and must be caught by that
target. HVDFFR's searches go through the same `search()` of `char/constraints.py`, and are left out of that target because
they would add about 11 CPU minutes to each run of the fault.

## Energy, capacitance, leakage

- Internal energy of an edge: the energy from VDD over the edge's window, less the leakage of the
  state after the edge over that window, less C_load x VDD^2 when the output rises. When the input
  rises, the charge it put on the PMOS gate flows back into VDD, so `fall_power` of HVINV_X1 is
  negative at short slews. Only `rise_power + fall_power` is the energy of a cycle.
- Pin capacitance: the charge the input source delivers over each edge, divided by VDD, at slew
  0.15 ns and load 2 fF (`capacitance_point`). `capacitance` is the mean of rise and fall.
- Leakage: each input state is held for 20 ns and the supply current averaged from 10 to 20 ns.
  Each output must sit within 10% of the rail its function gives. `cell_leakage_power` is the worst
  state, not the mean that the kit's Liberty gives, so a block's leakage sum is an upper bound.
- HVTAP and HVFILL have no signal pin and no device. Their entries give area, power pins,
  `dont_use` and `dont_touch`, and no leakage.
- HVTIE has outputs and no input, so it has no arc and one leakage state. Every one of its devices
  sits with VDS = 0, so its leakage is only what the junctions give (2.7e-5 pW at slow_3p00V_125C).

## Failures

A run that ngspice ends with an error, a measure that is missing, failed or not a number, an output
that does not settle, and an output at the wrong level all fail the whole characterisation, and no
Liberty file is written for any corner. The same netlists give the same Liberty, byte for byte.

Each constraint table is one task of the same pool, which runs its decks in sequence, each step from
the last.

## Verilog timing

`char/specify.py` writes the `specify` block of each cell's model in `cells/CELL/CELL.v` from
`lib/orvet_hv_typ_3p30V_25C.lib`: the `cell_rise` and `cell_fall` entry at 0.15 ns and 8 fF
(`specify_point`), stated in the block. A cell without arcs gets no block.

A flip-flop's block takes the forms of the kit's `sg13g2_dfrbp_1`:

| Liberty | Verilog |
|---|---|
| `rising_edge` of CLK to Q, Q_N | `(posedge CLK => (Q +: D))`, `(posedge CLK => (Q_N -: D))` |
| `clear` to Q, `preset` to Q_N | `(negedge RESET_B => (Q +: 1'b0))`, `(negedge RESET_B => (Q_N -: 1'b0))`, one delay, of the arc's one table |
| `setup_rising`, `hold_rising` of D | `$setuphold(posedge CLK, posedge D, ...)`, `$setuphold(posedge CLK, negedge D, ...)` |
| `recovery_rising`, `removal_rising` of RESET_B | `$recrem(posedge RESET_B, posedge CLK, recovery, removal, notifier)` |
| `min_pulse_width` of CLK and RESET_B | `$width(posedge CLK, ...)`, `$width(negedge CLK, ...)`, `$width(negedge RESET_B, ...)` |

The constraints are entries at the related and constrained slew of `[constraint]`'s
`specify_point` (0.5 ns, 0.5 ns). Every `$width` line sets the notifier, as the models say that a
pulse-width violation does.

The sequential models store through a UDP (`orvet_latch` in HVDLAT.v, `orvet_dff_r` in HVDFFR.v)
driven by `delayed_D`, `delayed_GATE` or `delayed_CLK`, and `delayed_RESET_B`, the signals that each
`$setuphold` and `$recrem` names after the notifier. A simulator that runs timing checks shifts
these signals so that a negative setup or hold (HVDLAT's setup of D rising is -58.1 ps) is
honoured, and any change of the notifier makes the stored value x. HVDFFR's clear is a level row of
its UDP, so Q stays 0 while RESET_B = 0 even when the notifier changes.

`char/tests/test_verilog_model.py` compiles both models with Icarus Verilog 13 (`iverilog
-gspecify`). A capture with D changed exactly the Liberty's setup before the edge gives D (HVDFFR,
D rising and falling; HVDLAT, D falling), and a change of the notifier gives x. Icarus 13 runs no
timing checks ("Timing checks are not supported. Delayed reference and data signals become copies
of the original reference and data signals"), so that test changes the notifier itself, as a check
would on a violation, and no test here shows that a violation raises it. For the same reason
HVDLAT's capture at its negative setup fails there; it stays in the suite as an expected failure
(`xfail`, strict) and stands in `signoff/pending` as `plan:case:verilog_timing_checks`. Yosys
`read_verilog` rejects the UDP and any timing check with a notifier (as it rejects the kit's
`sg13g2_stdcell.v`); nothing in the flow reads the models with Yosys.

## Cross-checks

signoff's arcs check simulates delays, slews, pin capacitance, leakage and the sum of rise and fall
energy again, at one point of each table. Energy and leakage to our own definition are checked by
`char/tests/test_crosscheck.py` at the typical corner (pytest in `make unit`, run of 2026-12-19):

| figure of HVINV_X1 | Liberty | check | bound |
|---|---|---|---|
| `rise_power + fall_power`, 0.04 ns, 2 fF | 27.53 fJ | whole input cycle in one hand-written deck (`tests/cases/char/inv_cycle_energy.sp`): 27.54 fJ | 5% |
| same | 27.53 fJ | hand calculation: 34.4 fJ | 0.67 to 1.5 times |
| leakage, `!A` | 0.3305 pW | DC operating point (`tests/cases/char/inv_leakage_op.sp`): 0.3305 pW | 20% |
| leakage, `A` | 0.7637 pW | DC operating point: 0.7637 pW | 20% |

The hand calculation counts what VDD charges over a cycle when Y rises with A low: wiring from Y to
VSS and to A (0.51 fF, from the extracted netlist), the NMOS drain junction at zero bias (0.30 fF),
the drain overlaps of both devices (0.42 fF), and half the channel charge of each device,
W L Cox (VDD - Vt) / 2 with Vt taken as 0.8 V (6.37 fC in all). Oxide, overlap and junction values are those of
`sg13g2_moshv_parm.lib`, `mos_tt`. Capacitance from Y to VDD draws no charge from VDD. The two
leakage states differ by 2.3 times, so a swapped state fails the check.

## CPU time

`.ci/run` on a clean clone of 2026-12-19, 8 cores (ngspice CPU seconds as `char/characterise.py`
prints them):

| corner | cell | runs | CPU s |
|---|---|---|---|
| typ_3p30V_25C | HVINV_X1 | 27 | 5.1 |
| typ_3p30V_25C | HVTIE | 1 | 0.1 |
| slow_3p00V_125C | HVINV_X1 | 27 | 5.3 |
| slow_3p00V_125C | HVTIE | 1 | 0.1 |

With the Python driver, `make lib` took 0.20 CPU minutes, against the ceiling of 60 for the
whole library in architecture section 9.

HVDLAT, HVMAJ3 and HVDFFR came later. `.ci/run` on a clean clone of 2026-12-20, 8 cores, shared
with the blocks' ORFS runs:

| corner | cell | runs | CPU s |
|---|---|---|---|
| typ_3p30V_25C | HVINV_X1 | 27 | 8.3 |
| typ_3p30V_25C | HVDLAT | 654 | 386.6 |
| typ_3p30V_25C | HVMAJ3 | 158 | 181.4 |
| typ_3p30V_25C | HVDFFR | 1216 | 892.1 |
| typ_3p30V_25C | HVTIE | 1 | 0.1 |
| slow_3p00V_125C | HVINV_X1 | 27 | 7.8 |
| slow_3p00V_125C | HVDLAT | 659 | 370.6 |
| slow_3p00V_125C | HVMAJ3 | 158 | 176.9 |
| slow_3p00V_125C | HVDFFR | 1229 | 877.4 |
| slow_3p00V_125C | HVTIE | 1 | 0.1 |

`make lib` took 48.6 CPU minutes in all (user and system time, Python included), of which HVDFFR's
ngspice runs are 29.5. Of HVDFFR's time at typ, a sample of one run in six from an earlier run put
about 560 s in the 1026 search runs (0.4 to 0.7 s each) and the rest mostly in the 150 arc runs.
The cells of the first set leave 11 CPU minutes of the ceiling of 60 (architecture section 9) for
the cells still to come. HVTMRDFF, characterised as HVDFFR is, would not fit in them.
