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

`make lib-cells CELLS="..."` characterises the cells named into the committed Liberty of `lib/`
(`--into lib`) and writes the result to `build/lib/`. Each cell made replaces its own group. A cell
that `lib/` lacks goes before the first of its cells that follows it in `char/cells.toml` (after
its last cell if none does), which is where `make lib` puts it. Every other group is kept byte for
byte, and a template that the cells made need must already be in `lib/` as it is.

`lib/` holds every cell of `signoff/orvet.toml`. The liberty check of `signoff/orvet_core.toml`
judges every cell of the Liberty it is given and fails on a cell outside its list, so that
configuration reads `build/lib_core/`, made by `make core-lib` (`char/subset.py`): `lib/` less the
cells of `orvet.toml` alone (HVTMRDFF). On 2026-12-21 both files were byte-identical to `lib/` as
committed before HVTMRDFF (1a0a4d4).

## Tables

| index | values |
|---|---|
| input slew, 10-90% (`input_net_transition`) | 0.04, 0.15, 0.5, 1.5, 4.0 ns |
| load (`total_output_net_capacitance`) | 0.002, 0.008, 0.03, 0.08, 0.2 pF |

Constraint tables (`[constraint]` in `char/cells.toml`):

| table | related-pin transition | constrained-pin transition |
|---|---|---|
| setup, recovery (`constraint_3x3`) | 0.04, 0.5, 4.0 ns | 0.04, 0.5, 4.0 ns |
| hold, removal (`hold_9x3`) | 0.04, 0.25, 0.5, 0.75, 1.0, 1.25, 2.0, 3.0, 4.0 ns | 0.04, 0.5, 4.0 ns |
| pulse width (`width_3`) | | 0.04, 0.5, 4.0 ns (the pulsed pin's) |

Hold and removal have more related-pin points because a timer reads a table between its points on
a straight line, and these checks bend against the clock's transition (below, Tables between their
points).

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
  constraints, and a `min_pulse_width` of the enable's high time over its transition. The tables
  are those of the constraint grid below. The definitions are in `doc/cells.md` (HVDLAT). Setup and the pulse width
  are judged on the output's delay (D to Q, and GATE to Q) as well as on the stored value.
- Pin-level power of the edges that move no output, from `quiet_edges.sp` as for the flip-flop
  below (5 slews x 4 states): D rises and falls with GATE = 0 and either stored value (`when`
  `!GATE&!Q`, `!GATE&Q`), and GATE rises and falls with D equal to the stored value (`D&Q`,
  `!D&!Q`). A GATE rise with D unlike Q matches neither and its energy is in the arc from GATE, and
  a D edge with GATE = 1 is in the arc from D, so a power tool counts every edge once. Each run
  first stores its value with a GATE pulse; where 1 is stored, D then falls before its measured
  edges.

## Flip-flops

A cell of `char/cells.toml` with a `flop` entry (`clocked_on`, `next_state`, and `clear` as `!PIN`)
gets an `ff (IQ, IQN)` group with `next_state`, `clocked_on` and `clear`; its outputs have the
functions `IQ` and `IQN`, or `IQ` alone. HVDFFR has Q and Q_N, and HVTMRDFF (three copies of
HVDFFR's circuit and HVMAJ3's majority stage driving Q) has Q alone, so every run, table and state
below that names Q_N is not made for it. Every run first stores a value through a clock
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
  once. HVTMRDFF's Q takes the whole energy of its runs.
- Arc runs cap the time step (`tmax`) at a tenth of an output edge at the load, from 5 to 50 ps
  (`arc_tmax()` in `char/arcs.py`). Against a cap of 1 ps this moved delays by under 0.1 ps and slews by under 1%.
  With the default cap (tstep), a run at 0.04 ns and 0.2 pF took 17 times longer for a change
  under 0.1%.
- The cap follows HVDFFR's output inverter. HVTMRDFF's Q is driven by HVMAJ3's output stage, whose
  edges at 0.04 ns and 2 fF are 47 ps (rise) and 42 ps (fall) against HVDFFR's 64 ps and 60 ps, so
  its cap of 5.5 ps there is 12% and 13% of the edge. Against a cap of 1 ps it moved HVTMRDFF's
  delays by 0.19 ps (rise) and 0.08 ps (fall), its slews by 0.8% and 1.3%, and its energy by under
  0.03% (its clock-arc deck at that point at typ, run twice in `build/trial_char`, 2026-12-21).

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
  load of `capacitance_point` (2 fF), the mean of the runs of every output and both clock levels.
- Capacitance is taken at 0.15 ns (and 2 fF), the greatest of the runs that give it.
- CLK's edges that move no output have their own runs (`quiet_edges.sp`, 5 slews x 4 states): a
  clock pulse stores D, then CLK rises and falls with D and RESET_B held, and Q must stay within 1%
  of its level. The states are D = Q = 1 and D = Q = 0 with RESET_B = 1, and D = 1 and D = 0 with
  RESET_B = 0; each is a pin-level `internal_power` of CLK with its `when` (`D&RESET_B&Q`,
  `!D&RESET_B&!Q`, `!D&!RESET_B`, `D&!RESET_B`). A CLK rise with D unlike Q matches none of them,
  and its energy is in the arcs to Q and Q_N, so a power tool counts every edge once. A CLK fall
  always finds D = Q or RESET_B = 0 unless D moved while CLK was high.

### Leakage

12 states over CLK, D, RESET_B and the stored value, whose `when` names Q (`!CLK&D&RESET_B&!Q`,
...). RESET_B = 0 forces Q = 0, which removes four of the sixteen. Each run stores its value
through a clock edge at 1 ns with RESET_B = 1, then takes CLK at 2 ns, D at 3 ns and RESET_B at
4 ns, and is averaged from 0.4 to 0.8 ms as the latch's states are.

### Constraints

Each is a search as in the next section, on `char/templates/flop_constraint.sp`, at every point of
its table (related slew x constrained slew) or for each slew of the pulsed pin. Times are
between 50% points. "Ends at" means Q within 10% of VDD of that level from 2 to 4 ns after the
last edge (`settle_ns`). "In time" means that Q's first 50% crossing toward that level comes at most
10% later after the edge named than in the point's reference run: the same run with 2 ns from the
end of one edge to the start of the other, or a pulse whose top lasts 2 ns.

| check | Liberty | the run passes when |
|---|---|---|
| setup | D, `setup_rising` against CLK, `rise_constraint` (D rises) and `fall_constraint` | Q holds the old level, D moves to the new one `value` ns before CLK rises, and Q ends at the new level, in time after CLK's rise |
| hold | D, `hold_rising` | Q holds the new level, D moves to the old one with CLK low, CLK rises, and D moves back to the new level `value` ns after CLK rises; Q ends at the old level, in time after CLK's rise |
| recovery | RESET_B, `recovery_rising` against CLK, `rise_constraint` | Q = 0 held by RESET_B = 0 from the start, D = 1, RESET_B rises `value` ns before CLK rises, and Q ends at 1, in time after CLK's rise |
| removal | RESET_B, `removal_rising`, `rise_constraint` | the same, RESET_B rising `value` ns after CLK rises, and Q stays within 10% of 0 from before the edges to the end (the edge did not capture) |
| CLK high pulse | CLK, `min_pulse_width`, `rise_constraint` | Q holds the old level, D moves to the new one with CLK low, CLK is high for `value` ns, and Q ends at the new level, in time after CLK's rise |
| CLK low pulse | CLK, `min_pulse_width`, `fall_constraint` | Q holds the old level with CLK high, D moves to the new one while the master is opaque, CLK is low for `value` ns and rises, and Q ends at the new level, in time after that rise |
| RESET_B low pulse | RESET_B, `min_pulse_width`, `fall_constraint` | Q holds 1 with D = 1 and CLK at 0 or 1, RESET_B is low for `value` ns, and Q ends at 0, in time after RESET_B's fall |

- Setup and hold are searched for D rising and D falling over CLK's and D's transitions, setup on
  3 x 3 points and hold on 9 x 3; recovery (3 x 3) and removal (9 x 3) over CLK's and RESET_B's
  transitions.
- Each pulse width is searched for both cases, new level 1 and 0 (RESET_B: CLK = 0 and CLK = 1),
  and the table takes the greater.
- Removal moves no output, so it is judged on Q's level alone.
- Near the captured edge the clock-to-Q delay grows steeply. A table of the captured edge alone
  made hold about the negative of setup (setup 81.1 ps, hold -80.6 ps at the first point of D rising
  at typ), so a block timed with it met setup where the flop's delay was up to 200 ps longer (the
  review table, C-5). With the 10% bound, CLK to Q at the setup is at most 10% over its reference,
  and the setup and hold of one D edge leave a window in which D must be still.
- Constraint runs cap the time step at 50 ps. At the first point of five of the searches this
  moved the answer by at most 0.3 ps against the latch's 10 ps, in half the time; at 4 ns slews it
  moved the hold of D falling by 4 ps.

### Holds under a driving cell

Characterisation drives every pin from an ideal source, which no neighbouring net can move and whose
edge is a straight ramp. In a block every input is driven by a cell (`block/block.sdc` sets HVINV_X1
as the driving cell). The `tmr_driven_hold` bench of `signoff/orvet.toml` (`benches/driven_hold.py`,
`make driven-hold`) measures HVTMRDFF's hold of D falling that way at both corners, on the netlist
that signoff gives:

- CLK and D are each driven by HVINV_X1 (`build/extracted/HVINV_X1.spice`), whose input is a
  0.04 ns ramp. RESET_B is at VDD and Q carries 2 fF.
- The hold is the one defined above, with times between the pins' 50% points. The search of
  `char/constraints.py` moves the D driver's input edge to a 0.1 ps bracket.
- The pin slews (10% to 90%) are those of the reference run, with D falling 2 ns after CLK.
- The Liberty's `hold_rising` `fall_constraint` of D is read at those slews by bilinear
  interpolation, as a timer reads it. The row `tmr_driven_hold_fall` needs the Liberty's hold plus
  the larger of 5% and 2 ps to reach the simulated hold (`cover_ps` at least 0).
- The time step is capped at 5 ps. At the 50 ps of the constraint runs the driven edges' tails
  moved the hold by 1.1 ps at typ.

From `signoff sim signoff/orvet.toml tmr_driven_hold` of 2026-12-21, with the Liberty of `make lib`
of the same day:

| corner | CLK slew (ns) | D slew (ns) | hold (ps) | Liberty (ps) | cover (ps) |
|---|---|---|---|---|---|
| typ_3p30V_25C | 0.183 | 0.165 | 13.73 | 13.95 | 2.23 |
| slow_3p00V_125C | 0.285 | 0.237 | 22.77 | 20.90 | 0.13 |

The row passes at both corners, at slow by 0.13 ps. The Liberty meets the driven hold because the
hold tables have a clock point at 0.25 ns (Tables between their points, below). On 3 x 3 tables it
read 9.44 and 18.52 ps at these slews, and the row failed by 2.29 and 2.25 ps.

The driven hold itself is 3.9 (typ) and 5.6 ps (slow) longer than with CLK on a straight ramp. The
fan-out holds 0.17 fF between CLK and D (`doc/cells.md`, HVTMRDFF), so the rest comes from the shape
of the driven clock edge. HVINV_X1's edge into CLK rises from 10% to 50% in about a third of its 10%
to 90% slew, and the copies' clock buffers switch while the slower top half is still rising. Each
buffer's output `cn` falls while CLK rises and pulls CLK back through the capacitance between them,
which an ideal source does not feel. Runs of 2026-12-21 on copies of the bench or of the netlist
show it, against the Liberty of 3 x 3 hold tables:

| run | typ hold / Liberty (ps) | slow hold / Liberty (ps) |
|---|---|---|
| the bench | 13.73 / 9.44 | 22.77 / 18.52 |
| CLK on a straight ramp of the measured slew, D driven | 9.78 / 9.43 | 17.16 / 18.51 |
| CLK's wiring cut to that of three HVDFFR (2.0 fF), both driven | 6.48 / 2.50 | 9.90 / 3.97 |
| the wiring between CLK and the copies' `cn` (0.85 fF) taken out, both driven | 7.94 / 6.40 | 13.57 / 11.83 |
| HVDFFR alone, both driven (`benches/driven_hold.py --cell HVDFFR`) | 14.35 / 12.56 | 15.44 / 13.07 |

Without the wiring between CLK and `cn`, which lies inside HVDFFR's drawing (0.25 fF a copy), the
driven hold falls by 5.8 and 9.2 ps. A copy drawn with less of that coupling, or characterisation
with the driver's waveform, would widen the 0.13 ps left at slow.

`benches/tests/test_driven_hold.py` replaces both drivers with 0.15 ns ramps: the bench's search
finds HVDFFR's hold of D falling at typ 7.10 ps, and the characteriser's search at that point
7.12 ps (both at the 50 ps step cap).

### Run counts

| runs per corner | HVDFFR | HVTMRDFF |
|---|---|---|
| clock arcs | 2 outputs x 25 | 25 |
| clear arcs | 2 outputs x 2 side states x 25 | 2 side states x 25 |
| data runs | 2 side states x 5 | same |
| clock runs that move no output | 4 states x 5 | same |
| leakage | 12 | 12 |
| runs besides the searches | 192 | 117 |
| setup | 2 edges x 9 points | same |
| hold | 2 edges x 27 points | same |
| recovery, removal | 9 and 27 points | same |
| pulse widths | 3 pins' pulses x 2 cases x 3 slews | same |
| search points | 126 | 126 |

`test_plan_of_a_flop_with_q_alone` in `char/tests/test_flop.py` counts HVTMRDFF's from the
characteriser's own plan.

Each search point takes one reference run where the check moves Q, the bracket's two ends, and at
most 13 more runs without widening (9 from a predicted centre). The counts of the last run are under
CPU time below.

## Constraint searches

Each point is found by a search on one deck, `char/templates/constraint.sp` (flip-flops:
`flop_constraint.sp`), which passes or fails by the definition. Where the check moves Q, the deck
also prints the time of Q's first 50% crossing toward the level it must reach (`t_cross`, or -1
where Q never crosses), and the point's reference run sets its limit: 1.1 times the reference's
delay. A reference run that does not reach its level stops the characterisation.

- The first bracket is centred on the result of the neighbouring point (the first point of a table
  on 0.1 ns) with a half-width of 0.2048 ns, and the points of a table are taken in an order where
  each neighbours the one before. Where three points found lie around one corner of the point (four
  of the nine of a 3 x 3 table, 16 of the 27 of a 9 x 3 table), the bracket is centred instead on the value they predict as if the
  two slews acted apart (a + b - c), with a half-width of 12.8 ps. Over the 80 such points of
  `make lib` of 2026-12-20, the prediction from the final values missed by a median of 9.6 ps and
  by under 36 ps at 90% of them, while neighbouring points differ by a median of 100 ps.
- Both ends are simulated first. If they do not bracket the answer, the bracket is moved past its
  end and doubled, at most 6 times. A search that still has no passing and failing end, or that
  passes below and fails above, stops the whole characterisation, and no Liberty is written.
- Then runs narrow the bracket to 0.1 ps (2 x 0.2048 ns over 2^12), each widening costing one run
  more. Each run is placed by the ITP method (An Enhancement of the Bisection Method Average
  Performance Preserving Minmax Optimality, Oliveira and Takahashi, section 2) with its n0 at 1: a
  regula falsi point moved toward the middle and kept within a radius of it that shrinks with each
  run. That takes at most one run more than bisection (13 from a bracket of 0.4096 ns, 9 from one of
  25.6 ps). The regula falsi point is taken on the margin of each end, the
  logarithm of its push-out (delay less the reference) over the push-out allowed, which falls about
  in a straight line with the value near the limit (HVDFFR, setup of D rising at typ, 0.04 ns: the
  push-out falls 1.26 to 1.35 times for each 5 ps from 10 to 50 ps past the captured edge, in
  `tests/cases/char/hvdffr_pushout.sp` of `make cases`, run of 2026-12-20). Where an end has no
  margin (Q lost its value, or its delay is no longer than the reference's, or the check moves no
  output), the run is the middle, as in bisection.
- The passing end is written, as Liberty prints it, and is the value that was simulated. It lies
  at most 0.1 ps above the failing end, well under the 30% margin at which signoff's arcs check
  expects the cell to be disturbed.
- A deck stops (`stop when`) once Q leaves its band after the judging time, because that outcome is
  final. A deck that ends early with Q still in its band is an error, unless Q sits on the band's
  edge (within 1 uV per volt of VDD), where ngspice stops as Q crosses it: that run has lost its level.
- Where the check moves Q, a run also pauses at its deadline, the edge named plus the point's limit,
  when that comes before the judging time. If Q has not crossed 50% toward its level by then, the run
  has failed: it goes on only until Q crosses, so that its delay still gives the margin, and prints
  `late = 1` with no level measures. Otherwise it goes on to the end as before.

Where the stored value fails before the delay does, the bound changes nothing: HVDLAT's D falling
and HVDFFR's RESET_B low pulse with CLK = 0 reach Q's 50% point on time and then lose the value.

`char/tests/test_constraint.py` tests the search on stand-in functions (answer within one step, a
fixed number of steps without margins, fewer with an exponential push-out, no more than one run past
bisection with margins that mislead, no bracket, a non-monotonic outcome), the judgement of a run
just inside and past its limit, and decks that never store or stick at half VDD.
`char/tests/test_latch.py` runs ngspice at one grid point on the extracted netlist: at the committed
setup, hold and pulse width the cell passes by the definition, with the point's own reference run,
and one search step shorter it fails. `char/tests/test_flop.py` does the same for HVDFFR at its
first entry (CLK and the constrained pin at 0.04 ns): setup and hold of D rising and falling,
recovery, removal, and the three pulse widths, on the committed Liberty in `make unit`. Those tests
build their decks with the characteriser's own code, so two checks use decks written apart from it:

- `char/tests/test_pushout_deck.py` (`tests/cases/char/hvdffr_setup_pushout.sp`,
  `hvdlat_setup_pushout.sp`): the setup of D rising at the first entry of the slow Liberty, HVDFFR
  on CLK to Q and HVDLAT on D to Q. At the setup the delay is within 10% of the deck's own
  reference, with 1 ps allowed for model noise, and 2 ps shorter it is past 10% or the value is
  lost. Run of 2026-12-21 (the test's own functions on the committed Liberty), slow_3p00V_125C:

  | cell | setup in Liberty | reference | at the setup | 2 ps shorter | 1.1 x reference |
  |---|---|---|---|---|---|
  | HVDFFR, CLK to Q | 179.900 ps | 373.98 ps | 411.93 ps | 414.22 ps | 411.38 ps |
  | HVDLAT, D to Q | -9.086 ps | 206.99 ps | 227.52 ps | 229.00 ps | 227.69 ps |

  HVDFFR is within its limit only by the 1 ps allowed, because the characteriser caps the
  flip-flop's time step at 50 ps (the review table, C-7). A swapped edge or a factor of 2 in the
  push-out fails both rows.
- `char/tests/test_latch_deck.py` (`tests/cases/char/hvdlat_setup_hold.sp`): HVDLAT's hold of D
  rising and falling and its setup of D falling, which the stored value limits, at the first entry
  at typ. D's move 2 ps longer keeps the latch's value as the definition says, and 2 ps shorter
  does not. At that entry the setup of D falling is 69.7 ps and the holds are 32.2 ps (D rising)
  and 13.3 ps (D falling), so a swapped edge or a factor of 2 fails it (pytest in `make unit`, run
  of 2026-12-21).

`make check-constraints` searches HVDLAT and HVDFFR afresh at typ on their first grid point
(`tests/cases/char/one_point.toml`) into `build/check/`, and runs the one-point tests of
`test_latch.py` and `test_flop.py` on what it gives. The `[[fault]]` `char_search_failing_end`
plants a search that answers with the failing end of its bracket, up to one step short, and must be
caught by that target. The target took 3.55 CPU min, and with the fault planted all 14 of its tests
failed (runs of 2026-12-21).

## Tables between their points

A timer reads a constraint table between its points on a straight line in both transitions. Hold
and removal bend against the clock's transition: they rise steeply up to about 1 ns and flatten
toward 4 ns, and at typ the hold of D rising turns over between 1.5 and 2 ns. On the clock points
0.04, 0.5 and 4.0 ns the line lay up to 43 ps under the cell's hold between 0.5 and 4.0 ns, so a
timer passed holds that fail at the clock slews of an unbuffered clock net. HVDFFR's setup of D
falling and recovery bend the other way, and the line between their three points lies above the
cell's (the safe side), so setup and recovery keep three points. The setups of HVDLAT and HVTMRDFF
and HVDFFR's setup of D rising were not searched between the points.

The nine clock points of hold and removal come from searches with the characteriser's own decks at
20 clock transitions from 0.04 to 4.0 ns, with D (RESET_B) at 0.04 ns, of every hold and removal
table of HVDLAT, HVDFFR and HVTMRDFF at both corners (a scratch script in `build/`, not in the
repository, 2026-12-21). The delay tables' 0.15 and 1.5 ns are not among them: a grid that holds
them needed more points for the same margin.

`benches/between_points.py` searches a constraint at any pair of transitions with the
characteriser's decks and search, on the models of signoff's corner header, and reads the Liberty
there by bilinear interpolation. Its cover is the Liberty plus the larger of 5% and 2 ps, less the
simulated constraint; under 0, the Liberty lies further under the cell's. Two benches of
`signoff/orvet.toml` hold the cover to at least 0 between the clock points 1.25 and 2.0 ns
(`signoff sim`, 2026-12-21):

| bench (row) | point | corner | simulated (ps) | Liberty (ps) | cover (ps) |
|---|---|---|---|---|---|
| `hvdffr_hold_between` (`hvdffr_hold_fall_between`) | D falling, CLK 1.5 ns, D 0.04 ns | typ | 149.09 | 147.35 | 5.71 |
| | | slow | 216.09 | 213.86 | 8.57 |
| `hvdlat_hold_between` (`hvdlat_hold_rise_between`) | D rising, GATE 1.5 ns, D 0.04 ns | typ | 265.11 | 263.40 | 11.54 |
| | | slow | 300.05 | 297.97 | 12.92 |

The `[[fault]]` `hvdffr_hold_table_coarse` puts the 1.0, 1.25 and 2.0 ns rows of HVDFFR's slow table
on the line between the 0.75 and 3.0 ns rows. The bench then reads 196.2 ps against 216.1 ps (cover
-9.1 ps), and the row fails.

`make between-report` (`benches/between_report.py`, not run in CI) searches every hold and removal
table at both corners midway between its clock points with the constrained pin at each of its points,
midway between the constrained points (0.27 and 2.25 ns) with the clock at 0.5, 2.0 and 4.0 ns, and
at the clock midpoints with the constrained pin at 0.11 ns, inside the table's cells. Its run of
2026-12-21 (`reports/between-points.md`, 608 searches, 100.4 CPU minutes) found:

- Every midpoint on a table line, along either transition, within the bound. The least covers are
  0.01 ps (HVDLAT's hold of D falling at slow, GATE 0.375 ns, D 0.5 ns) and 0.19 and 0.21 ps
  (HVDFFR's hold of D falling at CLK 0.375 ns, D 0.5 ns), where the hold is near 0 and 2 ps is
  allowed.
- Inside the cells, with the constrained pin at 0.11 ns, five tables read further under than
  allowed, by up to 1.16 ps (HVTMRDFF's removal at slow, CLK 2.5 ns: -25.5 ps simulated, -28.6 ps in
  the Liberty). The hold of D rising and the removal bend along the constrained transition too,
  between 0.04 and 0.5 ns, and there the errors of both transitions add. This stands in
  `signoff/pending` (`plan:case:hold_table_inside`).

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

HVTMRDFF.v stores through the same `orvet_dff_r`, defined in both files under the guard
`ORVET_DFF_R`, so the two models compile together. One flop stands for the three copies and the
vote, so the model shows no upset of a copy. Note that the delayed signals are driven only through
the timing checks: a model without its generated block leaves the UDP's inputs undriven, and Q is x.
HVTMRDFF's block is made from its Liberty like the others.

`char/tests/test_verilog_model.py` compiles the models with Icarus Verilog 13 (`iverilog
-gspecify`). A capture with D changed exactly the Liberty's setup before the edge gives D (HVDFFR
and HVTMRDFF, D rising and falling; HVDLAT, D falling), the stored value is there before a change
of the notifier, and that change gives x. With RESET_B low, a clock edge with D = 1 leaves Q at 0
(HVDFFR, HVTMRDFF). HVDFFR.v and HVTMRDFF.v compile together without a second definition of
`orvet_dff_r`. Icarus 13 runs no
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

`make lib` on 8 cores, 2026-12-21, the code of this page, with only short unit tests beside it (ngspice
CPU minutes as `char/characterise.py` prints them; CI prints the same table):

| corner | cell | runs | CPU min | search points | search runs | a point |
|---|---|---|---|---|---|---|
| typ_3p30V_25C | HVINV_X1 | 27 | 0.12 |  |  |  |
| typ_3p30V_25C | HVDLAT | 1020 | 8.73 | 78 | 944 | 12.1 |
| typ_3p30V_25C | HVMAJ3 | 158 | 2.67 |  |  |  |
| typ_3p30V_25C | HVDFFR | 1657 | 18.17 | 126 | 1465 | 11.6 |
| typ_3p30V_25C | HVTMRDFF | 1579 | 53.22 | 126 | 1462 | 11.6 |
| typ_3p30V_25C | HVTIE | 1 | 0.00 |  |  |  |
| slow_3p00V_125C | HVINV_X1 | 27 | 0.11 |  |  |  |
| slow_3p00V_125C | HVDLAT | 1013 | 8.28 | 78 | 937 | 12.0 |
| slow_3p00V_125C | HVMAJ3 | 158 | 2.75 |  |  |  |
| slow_3p00V_125C | HVDFFR | 1654 | 16.22 | 126 | 1462 | 11.6 |
| slow_3p00V_125C | HVTMRDFF | 1531 | 44.49 | 126 | 1414 | 11.2 |
| slow_3p00V_125C | HVTIE | 1 | 0.00 |  |  |  |

It took 155.2 CPU minutes in all (9109 s user, 205 s system, Python included) in 19.6 minutes wall.
`.ci/run` on a clean clone of 473bd04 printed the same runs, with 155.12 CPU minutes in all (HVTMRDFF 53.50
and 44.69), and ended in 2438 s.
With hold and removal on 3 x 3 tables and without HVTMRDFF, the same command took 48.35 CPU minutes,
with these runs for HVDLAT and HVDFFR:

| corner | cell | runs | CPU min | search points | search runs | a point |
|---|---|---|---|---|---|---|
| typ_3p30V_25C | HVDLAT | 620 | 6.88 | 42 | 544 | 13.0 |
| typ_3p30V_25C | HVDFFR | 1074 | 14.31 | 72 | 882 | 12.2 |
| slow_3p00V_125C | HVDLAT | 615 | 6.42 | 42 | 539 | 12.8 |
| slow_3p00V_125C | HVDFFR | 1083 | 13.53 | 72 | 891 | 12.4 |

Search runs count the reference runs. Before the 10% bound, each search point took 14.2 runs (HVDFFR at typ:
1024 runs for its 72 points, CI on a clean clone of c7093b3). On the same machine and also alone,
the first version of the 10% bound, with every bracket centred on the point before and every run
to its end, took 52.3 CPU minutes and 13.5 to 14.2 runs a point; the split characteriser of
d472f80, whose Liberty is byte-identical to that of c7093b3, took 54.2 with a test run beside it
at the start. A search whose value the delay limits takes as few as 8 runs with its reference;
where the ends' margins mislead the regula falsi point it takes up to one run more than bisection,
and a search limited by the stored value is a bisection (HVDLAT's hold, HVDFFR's removal: 14 runs
from an unpredicted centre). The same work took 40.5 CPU minutes in CI on c7093b3, and this page's
first version 55.6 in CI on c45ab55, where the unchanged arcs of HVMAJ3 took 18% longer than on
c7093b3. The machine is shared among all of `make test`'s jobs there, so CPU minutes are only
compared within one kind of run.

`.ci/run` on a clean clone of 07b3516 printed the same table with 50.34 CPU minutes in all, past
the 48 measured on 854c54a; HVMAJ3's arcs, which did not change, took 16% longer there than in CI on
c7093b3. Of one constraint run of HVDFFR (0.43 CPU s), 0.19 s is ngspice's set-up before the analysis
(the review table, C-10).

The characterisation ceiling of architecture section 9 is 90 CPU minutes for eleven cells, about 40
of them HVTMRDFF's at both corners.

### HVTMRDFF's budget

HVTMRDFF must stay within 45 CPU minutes at both corners together, and every cell together within
the ceiling of 90 (the other cells took 41.7 in the last CI). We counted its runs from the
characteriser's plan and measured the time of a run before its full characterisation.

Runs per corner, on the 3 x 3 hold and removal tables of then: 117 besides the searches and 72
search points. At HVDFFR's
12.2 (typ) and 12.4 (slow) runs a point of `make lib` of 2026-12-21, the searches take 882 and
891 runs, so 999 and 1008 runs in all.

Time per run: the characteriser's own decks of both cells (`flop_runs()`, `quiet_runs()`,
`leakage_runs()`, and `Search.trial()` with the limit of the point's reference run), each run 3
times with one thread, two at a time, on 2026-12-21, by a scratch script in `build/trial_char`
that is not in the repository. The machine was shared with other work. The decks are the clock
arc at slew and load indices (0, 0), (2, 2) and (4, 4), the clear arc with CLK = 1 at (2, 2),
CLK's idle edges at 0.04 ns and 0.5 ns, D with CLK = 0 at 0.5 ns, one leakage state, and 10
constraint runs: the reference and 20 ps either side of HVDFFR's typical value for the setup of D
rising at (0, 0) and the hold of D falling at (1, 1), and the reference and HVDFFR's value for the
CLK high pulse at 0.5 ns and the recovery at (2, 2). A kind's time is the mean over its decks of
the median of the three runs.

| kind | runs per corner | typ: HVDFFR, HVTMRDFF (CPU s) | ratio | slow: HVDFFR, HVTMRDFF (CPU s) | ratio |
|---|---|---|---|---|---|
| clock arc | 25 | 1.99, 6.32 | 3.17 | 1.88, 6.45 | 3.43 |
| clear arc | 50 | 0.92, 2.98 | 3.26 | 0.65, 2.65 | 4.09 |
| quiet edges | 30 | 1.63, 5.05 | 3.10 | 1.55, 5.92 | 3.82 |
| leakage | 12 | 0.97, 2.55 | 2.64 | 0.99, 3.56 | 3.62 |
| constraint | 882, 891 | 0.56, 1.70 | 3.06 | 0.52, 1.54 | 2.99 |

On HVTMRDFF's mix of runs a run takes 3.08 (typ) and 3.16 (slow) times HVDFFR's, against the 2.8
the plan expected. The budget, runs x measured time per run:

| corner | runs | CPU s a run | CPU min |
|---|---|---|---|
| typ_3p30V_25C | 999 | 1.99 | 33.2 |
| slow_3p00V_125C | 1008 | 1.87 | 31.5 |
| both | 2007 | | 64.7 |

The same measurement gives HVDFFR 12.4 and 11.3 CPU minutes against the 14.31 and 13.53 of
`make lib` on 2026-12-21, so it reads low. Scaled by that ratio (27.84 / 23.65), HVTMRDFF's budget
is 76 CPU minutes. Either figure is past 45, and with the other cells' 41.7 past the ceiling of 90.
No cut that we found brings it under 45 (below), so HVTMRDFF was characterised as it is and the
excess stands in `signoff/pending` (`plan:budget:characterisation`).

The full run, `make lib-cells CELLS=HVTMRDFF JOBS=6` on 2026-12-21 (8 cores, other ngspice
runs and a signoff run beside it), took 78.0 CPU minutes (4613 s user, 68 s system) in 13.4 minutes wall,
and the other cells of both Liberty files came out byte for byte as committed:

| corner | cell | runs | CPU min | search points | search runs | a point |
|---|---|---|---|---|---|---|
| typ_3p30V_25C | HVTMRDFF | 993 | 38.93 | 72 | 876 | 12.2 |
| slow_3p00V_125C | HVTMRDFF | 991 | 38.93 | 72 | 874 | 12.1 |

That is 2.80 times HVDFFR's 27.84 CPU minutes of `make lib` alone, and with the other cells the
library comes to about 120 CPU minutes. `.ci/run` on clean clones printed:

| CI on | HVTMRDFF typ | HVTMRDFF slow | HVDFFR, both corners | characterisation in all | CI wall |
|---|---|---|---|---|---|
| da1228f | 39.65 | 37.76 | 27.08 | 123.53 | 2397 s |
| ce8d66c | 30.50 | 32.52 | 20.62 | 99.66 | 1750 s |

The two runs did the same work (the same runs a cell). One-fault signoff runs in the working tree
shared the machine with the first; the second ran alone, and every cell took about a quarter less.

A trial at typ on one grid point (0.04 ns, 2 fF, and a `[constraint]` table of that slew), with
`char/characterise.py --jobs 2` on a cells file like `tests/cases/char/one_point.toml` holding
HVTMRDFF, on 2026-12-21, ran every part of the characteriser for a flip-flop with Q alone:
174 runs in 5.20 CPU minutes (2.6 minutes wall), and 153 runs for its 12 search points, 12.8 a
point from unpredicted centres. Its Liberty read back, and `char/specify.py` made a block from it.
Its first entries beside HVDFFR's committed ones:

| figure at 0.04 ns, 2 fF, typ | HVDFFR | HVTMRDFF (trial) |
|---|---|---|
| CLK to Q rise / fall | 252.2 / 208.7 ps | 409.4 / 379.6 ps |
| setup of D rising / falling | 108.0 / 130.7 ps | 98.8 / 101.2 ps |
| hold of D rising / falling | -74.8 / 11.3 ps | -75.7 / 10.6 ps |
| recovery / removal | 114.9 / -87.1 ps | 104.9 / -87.8 ps |
| CLK high / low pulse | 161.5 / 224.7 ps | 165.9 / 196.9 ps |
| RESET_B low pulse | 284.9 ps | 399.6 ps (CLK = 0) |
| worst leakage state | 6.70 pW | 21.25 pW |

Of one constraint reference run of HVTMRDFF (1.46 CPU s at typ), 0.56 s is ngspice's set-up and
operating point (the same deck stopped after one time step, 2 decks x 3 runs, 2026-12-21), against
0.20 s of HVDFFR's 0.51 s. One ngspice process for a whole search saves less than that, because
each `tran` sets up the devices and solves the operating point again: on HVTMRDFF's setup deck
(typ, D rising at 0.04 ns, run to its end) five `alter`-and-`tran` passes in one process took 5.35
and 5.48 CPU s against 1.23 s for one pass, about 15% a run (2026-12-21, the review table, C-10).
Half of that deck's transient is the first clock pulse, which stores the flip-flop's value: 394 of
its 815 Newton iterations come before 2.2 ns (`rusage all`). What could bring the budget down,
estimated from the measured times (scaled by 1.18 in brackets), at both corners:

| change | CPU min |
|---|---|
| none | 64.7 (76); measured 76.7 |
| HVTMRDFF's searches ended on a 0.8 ps bracket (`steps` 9), 3 runs a point fewer | 53.0 (62) |
| each search in one ngspice process, the sources altered between runs (15% of a search run) | about 58 (68) |
| the stored value set by the operating point (`.nodeset` on the storage nodes) in place of the first clock pulse, in constraint runs (about a third of each) | about 48 (57) |

HVDFFR's final values as the centres of HVTMRDFF's brackets, with the predicted half-width, would
save runs at the 5 of every 9 points that no three neighbours predict and at every pulse width;
that saving was not measured. A looser `reltol` (1e-3) ran HVTMRDFF's setup deck in 1.18 CPU s
against 1.73 s, but Q at the deadline moved by 0.13 V, several ps of its edge, so it was not
taken. Only the three changes together come near 45. None of them has been made: each changes the
runs of every sequential cell and its committed Liberty.

These estimates were made on 3 x 3 hold and removal tables. On 9 x 3 tables HVTMRDFF has 126 search
points a corner and took 53.22 (typ) and 44.49 (slow) CPU minutes in `make lib` of 2026-12-21 (CPU
time, above). Scaled in proportion (48 of 64.7), all three cuts together would bring that to about 72,
still past 45.
