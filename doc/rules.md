# Orvet rules

The QA rules judge how a sequential cell is built, from the netlist that `signoff extract` writes
for it. The kit's DRC and LVS say that a cell is clean and matches its schematic. These rules say
whether its latches are staticised, clocked the right way round, kept off its pins and written
against a weak enough feedback, and whether a triplicated cell's vote reads three distinct copies.
QA.STACK, QA.STATIC, QA.ISOLATE, QA.RATIO and QA.VOTER are built, with the write sweep that sets
QA.RATIO's limit; the DRC additions are not yet (`signoff/pending`).

| command | does |
|---|---|
| `tclsh qa/qa.tcl [-limits FILE] build/extracted/CELL.spice [CELL]` | one cell: structure, ratios, findings, counts; exit 0 clean, 1 findings, 2 could not run; limits from `qa/limits.tcl` unless given |
| `make limits` | the write sweep of the sg13_hv latch at the library's corners and of the sg13_lv latch at the kit's, into `build/limits/qa_limits.tcl`, `build/limits/write_sweep.svg` and `build/limits/write_sweep_lv.svg`, committed as `qa/limits.tcl`, `doc/write_sweep.svg` and `doc/write_sweep_lv.svg` |
| `make qa` | every own cell into `build/qa/CELL.txt`; fails on any finding |
| `make cell-check CELL=...` | that cell's layout, extraction and QA report, rebuilt in place |
| `make qa-own` | QA over every own cell's extracted netlist, printing `findings = N` (the `qa_own` bench) |
| `make qa-kit` | the kit's 16 sequential cells into `build/reports/qa-sg13g2-stdcell.md` |
| `make qa-misses` | the cases where QA is known to answer wrongly, each with its reason |

## Netlist reader

`qa/netlist.tcl` reads one `.subckt` of a flat netlist. Devices are `X` (or `M`) lines with four
nodes and one of the models `sg13_hv_nmos`, `sg13_hv_pmos`, `sg13_lv_nmos`, `sg13_lv_pmos`; W, L,
ng and m are kept. `C` lines are kept as wiring capacitance only: a node's total capacitance is
measured by simulation where a study needs it (DR-21). Magic's `R` lines from a floating well or
substrate to node 0 are accepted and not used. Comments, `+` continuations and `.end` are read.
Any other line, an unknown model, a second device of one name, a resistor between two nets, an
`.ends` that names another cell, an empty or missing file, or a file without the `.subckt` asked
for stops QA with exit 2, naming the file and line. A `.subckt` with no device is read (HVFILL and
HVTAP have none).

## Structure finder

`qa/structure.tcl` works at switch level.

1. **Asynchronous controls.** `RESET_B` and `SET_B` are set to their inactive level (1). Devices
   with a constant gate are then removed (off) or shorted (on), again and again until nothing
   changes, so a control carried through an inverter is followed too.
2. **Ties.** A device whose gate is tied to its drain or source, an NMOS whose other terminal is
   VSS or a PMOS whose other terminal is VDD, joins that net to the rail. It is no stage and closes
   no loop, so HVTIE has no storage node (DR-20). A diode-connected device the other way round
   cannot hold its net and is removed.
3. **Clock.** The clock pin is `CLK` where the cell has one (in a clock gate `GATE` is then its
   enable, a data input), else `CLK_N`, `GATE` or `GATE_N`. Clock nets are traced from that pin
   through inverters, each with its polarity, never by name. An inverter is a net whose every
   channel path ends on a rail, through NMOS only to VSS and PMOS only to VDD, all on one gate
   (fingers and stacked devices included).
4. **Data literals.** Every other gate net is followed back through inverters to a root, with its
   parity, so `xb` is `!x`. Roots are independent in the phase analysis below.
5. **Stages.** From each net that is a gate or a pin, every channel path through other nets (a
   stack's inner nodes, or a transmission gate's far side when nothing else reads it) is followed
   to a rail. Paths that share a device or a data root form one stage; paths of clock devices
   alone join the stage of their output. A stage is clocked when, in some clock phase and for
   some value of its data roots, none of its paths conducts, so a keeper with one unclocked side
   is clocked and a static NAND2 of CLK and an enable is not. It is named transmission gate (its
   paths start with an NMOS and a PMOS on complementary clocks), clocked INV, NAND2 or NOR2 (by
   its data roots, and by a series device that an inactive control shorted), or C2MOS forward
   stage (a clocked INV whose input is not on its output's loop). Unclocked stages are inverters,
   majority stages or static gates. Paths that end on another gate net or pin are passes.
   A majority stage is recognised by its devices, whatever nets drive them (DR-30): on each side
   (NMOS paths to VSS, PMOS paths to VDD) the devices fall into three positions, the devices of a
   position on one gate net, such that the side conducts exactly when two or more positions are
   on; both sides give each position the same net. HVMAJ3's mirror circuit (a series pair, and a
   third device in series with a parallel pair) and three series pairs are both found. Parallel
   devices are not merged as fingers, since two positions on one net are parallel devices on one
   gate too; a finger falls into the position of its twin. At most 8 devices a side are tried.
6. **Storage loops.** A loop is a cycle of nets in which each net is a data input of a stage whose
   output is the next net, or drives the next net through a pass. Loops are found in each clock
   phase apart, from the paths and passes whose clock devices conduct in that phase, so that a
   master and a slave, never transparent together, stay two loops. Every net on a loop is a
   storage node, both x and xb of a latch (DR-1). Where two nets are joined (a tie, or a device
   that an inactive control turns on), the joined net keeps the name of a rail, then of a port,
   then of a gate net, then the least name, whatever the order of drain and source.
7. **Dynamic nets.** In each clock phase, and for every value of the data roots, the conducting
   devices join nets. A gate net whose group holds no rail and no input pin is dynamic in that
   phase.
8. **Copies.** A copy is the set of storage loops joined by a clocked stage (transmission gate,
   clocked INV, NAND2, NOR2) whose output is on one loop and whose input, traced back through
   inverters, is on another, or by a pass with a clock-gated device whose two ends, traced back the
   same way, are on two loops: a master and the slave it writes are one copy (DR-27). The report
   prints the copies, and for each majority stage the route of each position back to a storage
   node and the copy it reaches.

The finder stops with exit 2, rather than judge, where a channel path is longer than 8 devices, a
net has more than 5,000 paths, a cell has more than 16 independent data roots, or an inactive
control joins VDD to VSS.

A cell with storage loops and no clock pin of the four is checked for a clock that the finder does
not know. Each input pin, and each data root off the loops (a clock made inside the cell), is
traced as a clock in turn, and where that makes a stage onto a storage node clocked (a transmission
gate or clocked stack) or puts a clock-gated device in a pass with an end on a storage node, QA
stops with exit 2 and names the net and the gated devices. Without it a
flop clocked on an unknown pin has no clock phase, so QA.STACK and QA.STATIC have nothing to judge
and the cell would pass (DR-28). A loop with no gated write, such as a keeper or a set-reset latch
of two NAND2, is judged as before. Clock nets are still traced through inverters only, so a latch
clocked through a NAND2 clock gate in a cell that has a `CLK` pin is judged with data-gated stages
and QA.STACK cannot see a swapped stack in it: a listed miss (`gated_clock_swapped.spice`).

The node count and the copies of every own cell and every kit cell that QA reads are stated in
`tests/cases/qa/nodes.tsv`, read from the cells' schematics, and `qa/tests/nodes.test` compares
them with the finder on the clean build. Every flip-flop and latch there is one copy; HVTMRDFF is
three, `x1_m x1_mb x1_s x1_sb`, and the same for `x2_` and `x3_`. The count is never QA's exit code, because a patched cell
can gain or lose a loop and must still get its findings (DR-19).

## QA.STACK

A clocked stage whose device next to the output is data-gated, with a clock-gated device toward
the rail, on either side. Judged on each path from the output to a rail, so an NMOS side and a
PMOS side are judged apart, and a stack is found as a clocked stage in either order (DR-19). While
the stage is off, the data device still switches, and the inner node's charge is shared with the
output (CMOS Latch and flipflop Design, slides 17:55 and 20:44).

## QA.STATIC

Flags every gate net that is dynamic in some clock phase. A net on a storage loop is not exempt.

A storage loop is found from gate connections alone, whatever the clock phase. HVDLAT with the two
clock phases of its feedback swapped, in schematic and layout alike, has its transmission gate and
its feedback on together while GATE = 1 and both off while GATE = 0. The storage node then floats
in the opaque phase, yet it still lies on a loop, so an exemption for loop nets would pass it. The
stack order is right and LVS matches, so no other rule would see it (DR-16). A correct latch node
is driven in both phases and stays clean (CMOS Latch and flipflop Design, slides 00:16 and 23:24).

Because the data roots are taken as independent, a net that is driven only for combinations that
the logic rules out is reported as dynamic. A DICE latch (four interlocked nodes, each driven in
both legal states) gets a finding on every node: it is kept as a listed miss in
`tests/cases/qa/misses.tsv`, which `make qa-misses` prints. None occurs in the own or the kit
cells (`make qa`, `make qa-kit`).

## QA.ISOLATE

A storage node that is a pin, or that reaches a pin through channels alone, followed on the netlist
as extracted with every device in place and stopped at the rails. A pin's load and noise then reach
the stored value (CMOS Latch and flipflop Design, slides 00:16 and 27:05).

## QA.RATIO

At every storage node that a stage off its loop writes, the feedback that holds the node against
the forward path that writes it: for a write of 0 the feedback's PMOS against the forward path's
NMOS, for a write of 1 its NMOS against the forward PMOS (CMOS Latch and flipflop Design, slides
02:02 and 07:33).

A ratio is judged only where the feedback and the forward path conduct together in one steady clock
state: an unclocked feedback (a weak inverter) against any writer, a clocked feedback against a
writer clocked in the same phase. The phases come from the traced polarity of each clock device's
gate net, so two devices on one net (as in `sg13g2_dlhq_1`) or on two nets of one buffer chain (as
in `sg13g2_dfrbp_1`) are placed by their polarity and never by their names. A feedback clocked
opposite to its writer is off once the clock edge is over. It can slow the write by the length of
the edge but never stop it, so its ratio is printed with "not judged" and the clock states in
which each side conducts, and is no finding (DR-24). A same-phase feedback is judged, and QA.STATIC
flags its node as well, since nothing drives it in the other phase.

A finding is a judged ratio, at some corner, past `ratio_limit` of the node's device family in
`qa/limits.tcl`. It names the feedback devices and the forward devices that fight, and the clock
state in which they do. The family of a node is that of every device in its fight (`sg13_hv` or
`sg13_lv`, from the model name). A fight of devices of two families, or of a family that the
limits file does not hold, stops QA with exit 2, since no limit has been swept for it. The report
prints both ratios of every written node at every corner, judged or not (`# ratio` lines), and
says so where no stage off a loop writes it.

Strength is one definition, used by the rule (`qa/strength.tcl`) and by the sweep that sizes its
test circuit (`benches/write_sweep.py`):

- Each device counts m W/L. A PMOS counts m W/L times the PMOS weight of its family at the corner,
  its saturation current per square over the NMOS's (current per um of width times L), measured on
  the kit's models at |VGS| = |VDS| = VDD. `make limits` writes both families' weights into
  `qa/limits.tcl` (see the write sweep below).
- A side's strength is its conductance between the rail and the node, series devices combined and
  parallel ones added (nodal analysis, so a network that is not series-parallel is handled). It is
  read on the netlist as extracted: a device that an inactive control turns on stays in series, so
  HVDFFR's input NAND2 counts both NMOS.
- The feedback is every driver of the node whose inputs lie on the loop, including an inverter that
  reaches the node through a pass; all its devices of the holding type count at once, the strongest
  it holds.
- The forward path is every other driver of the node, and a stage that reaches it through a pass
  that conducts with it in some clock phase (so a master's node is not taken as written by its
  slave's feedback). Only its devices of the pulling type count, and each way of conducting
  (chains that differ only by parallel fingers are one way) is taken apart.
- In each clock phase, the feedback chains that conduct in it are set against each way of writing
  that conducts in it. The weakest way of the weakest writer, over the phases, gives the ratio.
  Where no phase holds both, every chain and way counts, and the ratio is printed, not judged.

Own cells, `make qa` of 2026-12-20 (`build/qa/CELL.txt`), typ and slow. Every feedback is clocked
opposite to its transmission gate, so none of these is judged. They lie under the sg13_hv limit of
0.888 all the same.

| cell | node | write of 0 | write of 1 | feedback against forward path |
|---|---|---|---|---|
| HVDLAT | x | 0.472, 0.428 | 0.529, 0.584 | clocked INV of xb against the input inverter and transmission gate |
| HVDFFR | m | 0.708, 0.642 | 0.353, 0.389 | clocked NAND2 against the input NAND2 and transmission gate |
| HVDFFR | s | 0.472, 0.428 | 0.353, 0.389 | clocked NAND2 against the slave's input inverter and transmission gate |

The kit's cells are of sg13_lv devices at 1.2 V, and QA weighs their PMOS with the sg13_lv weight at
the kit's corners and holds them to the sg13_lv limit. In every kit latch and flip-flop each
feedback is clocked opposite to the path that writes its node, so none of the 50 ratios is judged
and the kit report has no finding (`reports/qa-sg13g2-stdcell.md`, `make qa-kit` of 2026-12-20).
The printed writes of 1 run from 0.80 (`sg13g2_dlhq_1`) to 1.87 (`sg13g2_sdfbbp_1`), over the lv
limit of 0.774: the kit sizes its feedbacks close to its forward paths and relies on their being
off during the write.

## QA.VOTER

Flags, at a majority stage's output:
- a position that, traced back through inverters (a buffer is two), reaches no storage node: it
  ends on a pin, a static gate's output or a net driven by no stage;
- two or more positions that reach one copy, each position traced on its own, so that two
  positions on one net count as that copy twice.

It also flags, with node `-`, a cell of two or more copies and no majority stage, which is where a
position tied to a rail ends: the devices of that position are reduced away as constants and the
stage is no longer a majority stage. In a cell with no storage loop (HVMAJ3) the majority stage is
found, printed and not judged.

Why: the triplicated flip-flop's claim is that an upset of one copy is outvoted. With two
positions on one copy, MAJ(a, a, c) = a, so an upset of that copy alone sets Q, and no functional
simulation tells the cell from a correct one (DR-30). A copy is a master and its slave together,
since a strike on the master of a transparent slave moves both (DR-27).

Limits of the rule: it judges positions, not whether every copy is voted on, so a cell of four
copies with a vote on three is clean (a listed miss, `tests/cases/qa/tmr_four_copies.spice`); and it follows inverters only, so a position taken through a
clocked stage or a transmission gate from a loop reaches no storage node and is a finding.

Tests (`qa/tests/voter.test`, on `tests/cases/qa/tmr_flop.spice`, three copies of a master-slave
flip-flop and HVMAJ3's mirror circuit, with the voter's gates moved in the test): three distinct
copies (clean); B on copy 1's Q, so two positions on one net, and A on copy 2's Q (the other
order); two positions from copy 1's slave on two nets; Q and Q_N of copy 1; one position from copy
1's master and one from its slave; a position on the pin D; a position on a NAND2 of two copies;
a position through two inverters (clean, traced); a position tied to VDD; HVMAJ3 alone (no finding,
not judged); a voter device split into two fingers; a voter of three series pairs; a NAND3 in place
of the voter; a garbled and a missing netlist (exit 2).

## Write sweep

`make limits` runs `benches/write_sweep.py` once for each device family that QA judges. The sg13_hv
latch is swept at the library's corners `typ_3p30V_25C` and `slow_3p00V_125C` (from
`signoff/orvet.limits.toml`). The sg13_lv latch is swept at the kit's 1.2 V corners `typ_1p20V_25C`
and `slow_1p08V_125C`, whose VDD and temperature are the `nom_voltage` and `nom_temperature` of the
kit's standard-cell Liberty file of that name (1.2 V at 25 C, 1.08 V at 125 C). Each family's PMOS
weight is measured on its own models at each of its corners (`benches/mos_strength.sp`, hv at
L 0.45 um and 0.40 um, lv at L 0.13 um). The window, margin, bracket, steps and rounding are the
same for both families.

The test circuits are jamb latches of one topology (CMOS Latch and flipflop Design, slide 02:02):
an input inverter, a transmission gate, a loop inverter and an output inverter, with an unclocked
weak inverter as the feedback. GATE's two phases are driven as pins, each swinging in 0.1 ns and
crossing at mid-swing.

| family | test circuit | sizes from | forward NMOS, PMOS | loop inverter | wiring x, xb |
|---|---|---|---|---|---|
| sg13_hv | `tests/cases/write_sweep/jamb_latch.spice` | HVDLAT | 1.68 um / 0.45 um, 3.36 um / 0.40 um | 0.84 um, 1.68 um | 6.0 fF, 3.4 fF |
| sg13_lv | `tests/cases/write_sweep/jamb_latch_lv.spice` | `sg13g2_dlhq_1` | 1.48 um / 0.13 um, 2.00 um / 0.13 um | 1.48 um, 2.24 um | 3.2 fF, 5.4 fF |

- **hv.** HVDLAT's input inverter, transmission gate, loop inverter and output inverter, every width
  twice HVDLAT's so that the feedback stays 0.28 um wide or more over the bracket, and twice
  HVDLAT's extracted wiring on x and xb.
- **lv.** Sizes from the kit's own latch, read from its extracted netlist. Its forward path is a
  clocked inverter, whose NMOS pair (0.74 um) gives the input inverter's and transmission gate's
  NMOS and whose PMOS pair (1.0 um) gives their PMOS. Its loop and output inverters (0.74 um and
  1.12 um each) give the latch's. Every width is twice the kit's so that the feedback stays 0.21 um
  wide or more over the bracket, above the kit's least width of 0.15 um, and the wiring on x and xb
  is twice the kit's extracted wiring on `qint` (1.62 fF) and `qint_b` (2.69 fF).

For a ratio r, the weak feedback's PMOS is sized so that its strength over the forward NMOS pair's
is r, and its NMOS likewise against the forward PMOS pair, by the definition above, with the
family's weight. Each run starts from the other stored value, opens GATE for the window and reads x
and xb 3 ns after it closes. For each family, corner and written value, the bracket 0.4 to 4.0 is
simulated at both ends first (the low end must write and the high end must not, or the sweep fails
and writes no limits file), then halved 10 times in the ratio's logarithm, leaving the ends 0.2%
apart. The largest ratio that wrote is the swept ratio. The least of a family's four, divided by the
margin and rounded down to three decimals, is that family's entry in `ratio_limit`. At the swept
ratio xb crosses mid-swing 1.02 to 1.08 ns after GP in the hv latch and 0.94 to 1.03 ns in the lv
latch, as GATE closes: once x is past the loop's switching point the loop finishes the write alone.
Ten more runs per corner and value, GATE open 10 ns, give the write time (GP to xb at mid-swing)
for the pictures.

- **Window: 1 ns.** GATE is open 1 ns from GP's mid-swing rise to its mid-swing fall. The write time
  rises steeply near the ratio at which the write stops (GATE open 10 ns, write of 0 at typ: hv
  0.62 ns at 1.6, 1.63 ns at 1.8, no write at 2.0; lv 0.37 ns at 1.4, no write at 1.6), and 1 ns
  lies on that rise at every corner of both families. A latch at the limit then writes in any GATE
  pulse of 1 ns or more, three times HVDLAT's least GATE high pulse at slow (0.33 ns at 0.5 ns
  transition, `lib/orvet_hv_slow_3p00V_125C.lib`) and a fiftieth of the blocks' 50 ns clock period
  (`block/block.sdc`). A shorter window would put the own latches' speed into a rule about their
  feedback: the hv slow write of 1 passes 0.5 ns between ratios 0.8 and 1.0 (GATE open 10 ns).
- **Margin: 1.5.** The ratio is read from drawn W/L on one kind of forward path, and the margin
  covers what that leaves out: forward paths unlike the test circuit's (a C2MOS stage, such as
  `sg13g2_dlhq_1`'s, has no transmission gate device of the other type helping the write, HVDFFR's
  master has three NMOS in series where the test circuit has two), the corners `sf` and `fs` that
  are planned for the next release and not swept (`plan:part:corners`), and local mismatch.

The figures below are those of `make limits` on the working tree of 2026-12-20, before commit
(ngspice 45, `--jobs 4`, 180 runs, 4.06 CPU minutes by the sweep's own count), which wrote the
committed `qa/limits.tcl`, `doc/write_sweep.svg` and `doc/write_sweep_lv.svg`. The hv figures equal
those of the earlier hv-only run in `.ci/run` on a clean clone of commit b0021a3.

| family | corner | PMOS weight | write of 0 | write of 1 |
|---|---|---|---|---|
| sg13_hv | `typ_3p30V_25C` | 0.4197 | 1.745 | 1.484 |
| sg13_hv | `slow_3p00V_125C` | 0.3807 | 1.535 | 1.332 |
| sg13_lv | `typ_1p20V_25C` | 0.5277 | 1.518 | 1.212 |
| sg13_lv | `slow_1p08V_125C` | 0.5595 | 1.487 | 1.161 |

Both lv bracket ends held at every corner and value, so the bracket is the hv one. In both families
the least is the slow write of 1:

| family | least | `ratio_limit` |
|---|---|---|
| sg13_hv | 1.332 | 0.888 |
| sg13_lv | 1.161 | 0.774 |

The pictures give the ratio against the write time for both corners and written values, the window
and the limit:

![write sweep, sg13_hv](write_sweep.svg)

![write sweep, sg13_lv](write_sweep_lv.svg)

### Cross-checks

- **Hand figure.** Hand currents give the ratio under which the forward path wins at every voltage
  of x. x is held at each level, xb follows it through the loop inverter, and the feedback strength
  that just balances the forward path there is found; the least over x is the ratio at which the old
  state stops existing. Thresholds are the models' at |VGS| = VDD and |VDS| = VDD/2, and the body
  effect is left out. The sweep fails where the figure at the typ write of 0 of either family is
  more than 10% off the swept ratio. Two current models are printed at every point, and each family
  is judged by one:
  - **Square law** (hv). Each type's gain is set so that its current at |VGS| = VDD, |VDS| = VDD/2
    is the model's. At 3.3 V and L 0.40 to 0.45 um that point lies in the linear region.
  - **Unified model** (lv), Rabaey, Digital Integrated Circuits (2nd ed., section 3.3.2):
    I = k' W/L (Vgt Vmin - Vmin^2/2) with Vmin the least of Vgt, |VDS| and Vdsat. k' is fitted to
    the current at |VGS| = VDD and |VDS| = 0.05 V (`idlin`), Vdsat to the current at |VGS| = |VDS| =
    VDD. At 1.2 V and L 0.13 um the lv NMOS is velocity-saturated (Vdsat 0.381 V at typ against a
    Vgt of 0.743 V), and its k' from `idlin` (247.9 uA/V^2) is 44% above the square law's gain
    fitted at VDD/2 (172.4 uA/V^2). The lv PMOS current at |VDS| = VDD is 4% above the square law's
    at Vgt with its k' from `idlin` (its threshold falls as |VDS| rises), so it shows no velocity
    saturation to fit, and its Vdsat is taken as Vgt. The sweep prints each fit
    (`unified fit` lines).

  | family | corner, write | swept | square law | unified model |
  |---|---|---|---|---|
  | sg13_hv | typ, 0 | 1.745 | 1.697, -2.8% (judged) | 1.970, +12.9% |
  | sg13_hv | typ, 1 | 1.484 | 1.651, +11.3% | 1.808, +21.8% |
  | sg13_hv | slow, 0 | 1.535 | 1.609, +4.8% | 1.841, +20.0% |
  | sg13_hv | slow, 1 | 1.332 | 1.664, +24.9% | 1.662, +24.8% |
  | sg13_lv | typ, 0 | 1.518 | 1.284, -15.4% | 1.579, +4.1% (judged) |
  | sg13_lv | typ, 1 | 1.212 | 1.162, -4.1% | 1.135, -6.3% |
  | sg13_lv | slow, 0 | 1.487 | 1.207, -18.8% | 1.475, -0.8% |
  | sg13_lv | slow, 1 | 1.161 | 1.033, -11.0% | 1.026, -11.7% |

  Neither model fits both families: the square law misses the lv point by -15.4%, and the unified
  model misses the hv point by +12.9%. The lv model was chosen after the square law had failed at
  its point, for the reason given above. The slow writes of 1 are also cut short by the window
  (GATE open 10 ns, hv writes up to 1.4 and lv up to 1.2). A factor of 2, or the two written values
  swapped (hv: 1.697 against the typ write of 1's 1.484, 14% apart; lv: 1.579 against 1.212, 30%
  apart), fails the check at either point.
- **One definition.** For each family the sweep sizes its test circuit at ratio 1 at typ and has
  `qa/strength.tcl` read it back, equal to the sweep's own figures within 0.1%, or the sweep fails.
  hv: 1.0000 for both writes at typ, 0.9071 and 1.1024 at slow. lv: 1.0000 and 0.9999 at typ,
  1.0602 and 0.9431 at slow against the sweep's 1.0602 and 0.9432.

## Faults and results

`make qa` gives 0 findings on every own cell. `make qa-kit` gives 0 findings on the kit's 16
sequential cells (`reports/qa-sg13g2-stdcell.md`); before QA.RATIO judged only fights that can
happen (DR-24) it gave 25, all QA.RATIO. Each fault below patches a cell's schematic and
layout together (the kit's DRC, LVS and abutment pass on the patched cell) and is a `[[fault]]` of
`signoff/orvet.toml` with `build = "make cell-check CELL=..."` and `fails = "spec:qa_clean"`. From
`signoff run --only faults` of 2026-12-20 on a configuration holding these five:

| fault | change | QA's findings |
|---|---|---|
| `hvdlat_feedback_swapped` | data devices on x, clock devices on the rails | QA.STACK x, NMOS and PMOS sides |
| `hvdlat_feedback_removed` | the clocked feedback gone | QA.STATIC x, while GATE = 0 (no loop left) |
| `hvdlat_feedback_phases` | feedback on while GATE = 1, with the transmission gate | QA.STATIC x, while GATE = 0 |
| `hvdffr_master_nand2_swapped` | data devices on m in the master's clocked NAND2 | QA.STACK m, NMOS and PMOS sides |
| `hvdlat_feedback_unclocked` | the clock devices of the feedback gone, so an unclocked inverter of xb (0.42 / 0.84 um) holds x | QA.RATIO x, write of 0 at typ (0.944) and write of 1 at slow (1.167) |

The user's voter fault, `tmr_voter_input`, moves HVTMRDFF's voter input B from copy X2's Q to copy
X1's, in schematic and layout (`tests/cases/faults/tmr_voter_input.patch`). On the patched copy the
kit's DRC and LVS of HVTMRDFF pass (`signoff run signoff/orvet.toml --only drc,lvs`, 2026-12-21,
items HVTMRDFF and HVTMRDFF/port_order), and `make cell-check CELL=HVTMRDFF` gives one finding:
`HVTMRDFF QA.VOTER xv_yb positions q1 (at x1_s) and q1 (at x1_s) reach one copy, copy 1 (x1_m x1_mb
x1_s x1_sb)`.

## ORV.a

Source/drain Activ of a device of one copy to source/drain Activ of a device of another copy
>= `copy_spacing_um`, leaving out well and substrate ties.

Why: the spacing study derives `copy_spacing_um` between a struck node and a neighbouring copy's
node, and those nodes are drain diffusions. Measured from Activ under a gate (the channel), a copy
whose drain reaches 0.60 um past its last gate passes at a drain-to-drain distance 0.60 um under the
limit (DR-17). Case kept as `plan:case:orv_a_drain`; its fault case: two copies
whose drains are one grid step inside the limit while their channels are outside it.
