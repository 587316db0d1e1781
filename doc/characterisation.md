# Characterisation

Every Liberty figure of orvet_hv comes from our own ngspice runs on the netlist that signoff
simulates: `build/extracted/CELL.spice`, written by `signoff extract` from the cell's GDS. The
devices are the kit's `cornerMOShv.lib` sections; the corners are those of the locked limits file.

| corner | models | VDD | temperature | Liberty |
|---|---|---|---|---|
| typ_3p30V_25C | `mos_tt` | 3.3 V | 25 C | `lib/orvet_hv_typ_3p30V_25C.lib` |
| slow_3p00V_125C | `mos_ss` | 3.0 V | 125 C | `lib/orvet_hv_slow_3p00V_125C.lib` |

`make lib` runs `char/characterise.py` for every corner in one pool of `nproc` workers. Each run is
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

## Constraint searches

Each point is found by bisection on one deck, `char/templates/constraint.sp`, which passes or fails
by the definition:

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
hold 32.2 and 13.3 ps, so a swapped edge or a factor of 2 fails it. `make check-constraints` runs the searches of HVDLAT at typ afresh into
`build/check/` and the same test on what they give. The `[[fault]]` `char_search_failing_end`
plants a search that answers with the failing end of its bracket, one step short, and must be caught
by that target.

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
