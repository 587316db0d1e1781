# Orvet rules

The QA rules judge how a sequential cell is built, from the netlist that `signoff extract` writes
for it. The kit's DRC and LVS say that a cell is clean and matches its schematic. These rules say
whether its latches are staticised, clocked the right way round, kept off its pins and written
against a weak enough feedback. QA.STACK, QA.STATIC, QA.ISOLATE and QA.RATIO are built, with the
write sweep that sets QA.RATIO's limit; QA.VOTER and the DRC additions are not yet
(`signoff/pending`).

| command | does |
|---|---|
| `tclsh qa/qa.tcl [-limits FILE] build/extracted/CELL.spice [CELL]` | one cell: structure, ratios, findings, counts; exit 0 clean, 1 findings, 2 could not run; limits from `qa/limits.tcl` unless given |
| `make limits` | the write sweep at both corners into `build/limits/qa_limits.tcl` and `build/limits/write_sweep.svg`, committed as `qa/limits.tcl` and `doc/write_sweep.svg` |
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
   enable, a data input), else `GATE` or `GATE_N`. Clock nets are traced from that pin through
   inverters, each with its polarity, never by name. An inverter is a net whose every channel path
   ends on a rail, through NMOS only to VSS and PMOS only to VDD, all on one gate (fingers and
   stacked devices included).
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
   majority stages (three inputs, two on every path) or static gates. Paths that end on another
   gate net or pin are passes.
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

The finder stops with exit 2, rather than judge, where a channel path is longer than 8 devices, a
net has more than 5,000 paths, a cell has more than 16 independent data roots, or an inactive
control joins VDD to VSS.

The node count of every own cell and every kit cell that QA reads is stated in
`tests/cases/qa/nodes.tsv`, read from the cells' schematics, and `qa/tests/nodes.test` compares it
with the finder on the clean build. The count is never QA's exit code, because a patched cell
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
02:02 and 07:33). A finding where either ratio, at either corner, exceeds `ratio_limit` of
`qa/limits.tcl`. Clocked feedbacks are judged too, because they fight the write while both clock
phases overlap at an edge. The report prints both ratios of every written node at every corner,
flagged or not (`# ratio` lines), and says so where no stage off a loop writes it.

Strength is one definition, used by the rule (`qa/strength.tcl`) and by the sweep that sizes its
test circuit (`benches/write_sweep.py`):

- Each device counts m W/L. A PMOS counts m W/L times the hv PMOS weight of the corner, its saturation
  current per square over the NMOS's (current per um of width times L, L 0.40 um and 0.45 um), from
  `benches/hv_strength.sp` on the kit's models at |VGS| = |VDS| = VDD. `make limits` writes it
  into `qa/limits.tcl`: 0.4197 at `typ_3p30V_25C` and 0.3807 at `slow_3p00V_125C`.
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
  (chains that differ only by parallel fingers are one way) is taken apart. The weakest way of the
  weakest writer gives the ratio.

Own cells, `make qa` of 2026-12-20 (`build/qa/CELL.txt`), typ and slow:

| cell | node | write of 0 | write of 1 | feedback against forward path |
|---|---|---|---|---|
| HVDLAT | x | 0.472, 0.428 | 0.529, 0.584 | clocked INV of xb against the input inverter and transmission gate |
| HVDFFR | m | 0.708, 0.642 | 0.353, 0.389 | clocked NAND2 against the input NAND2 and transmission gate |
| HVDFFR | s | 0.472, 0.428 | 0.353, 0.389 | clocked NAND2 against the slave's input inverter and transmission gate |

The kit's cells are of sg13_lv devices at 1.2 V. QA weighs their PMOS with the hv weight and judges
them against the hv limit, as it would ours, so their ratios (`reports/qa-sg13g2-stdcell.md`)
compare the kit's sizing with our rule and are no verdict on the kit at its own supply. Every kit
latch and flip-flop has a write of 1 over the limit (1.10 in `sg13g2_dlhq_1`, up to 2.59 in
`sg13g2_sdfbbp_1`): the kit's feedbacks are clocked and sized close to its forward paths.

## Write sweep

`make limits` runs `benches/write_sweep.py`. The test circuit is a jamb latch
(`tests/cases/write_sweep/jamb_latch.spice`, CMOS Latch and flipflop Design, slide 02:02): HVDLAT's
input inverter, transmission gate, loop inverter and output inverter, with an unclocked weak
inverter as the feedback, every width twice HVDLAT's so that the feedback stays 0.3 um wide or more
over the bracket, and twice HVDLAT's extracted wiring on x (6.0 fF) and xb (3.4 fF). GATE's two
phases are driven as pins, each swinging in 0.1 ns and crossing at mid-swing.

For a ratio r, the weak feedback's PMOS is sized so that its strength over the forward NMOS pair's
is r, and its NMOS likewise against the forward PMOS pair, by the definition above. Each run starts
from the other stored value, opens GATE for the window and reads x and xb 3 ns after it closes. For
each corner and each written value, the bracket 0.4 to 4.0 is simulated at both ends first (the
low end must write and the high end must not, or the sweep fails and writes no limit), then halved
10 times in the ratio's logarithm, leaving the ends 0.2% apart. The largest ratio that wrote is the
swept ratio; the least of the four, divided by the margin, rounded down to three decimals, is
`ratio_limit`. At the swept ratio xb crosses mid-swing 1.02 to 1.08 ns after GP, as GATE closes:
once x is past the loop's switching point the loop finishes the write alone. Ten more runs per
corner and value, GATE open 10 ns, give the write time (GP to xb at mid-swing) for the picture.

- **Window: 1 ns.** GATE is open 1 ns from GP's mid-swing rise to its mid-swing fall. The write time
  rises steeply near the ratio at which the write stops (at typ, write of 0, GATE open 10 ns:
  0.62 ns at 1.6, 1.63 ns at 1.8, no write at 2.0), and 1 ns lies on that rise at both corners.
  A latch at the limit then writes in any GATE pulse of 1 ns or more, three times HVDLAT's least
  GATE high pulse at slow (0.33 ns at 0.5 ns transition, `lib/orvet_hv_slow_3p00V_125C.lib`) and a
  fiftieth of the blocks' 50 ns clock period (`block/block.sdc`). A shorter window would put the
  own latches' speed into a rule about their feedback: the slow write of 1 passes 0.5 ns between
  ratios 0.8 and 1.0 (GATE open 10 ns).
- **Margin: 1.5.** The ratio is read from drawn W/L on one kind of forward path, and the margin
  covers what that leaves out: forward paths unlike the test circuit's (a C2MOS stage has no
  transmission gate device of the other type helping the write, HVDFFR's master has three NMOS in
  series where the test circuit has two), the corners `sf` and `fs` that are planned for the next
  release and not swept (`plan:part:corners`), and local mismatch.

Run of `make limits` in `.ci/run` on a clean clone of commit b0021a3, 2026-12-20 (ngspice 45, 90
runs, 1.23 CPU minutes by `build/cpu.tsv`; the same figures as the run that wrote the committed
files):

| corner | PMOS weight | write of 0 | write of 1 |
|---|---|---|---|
| `typ_3p30V_25C` | 0.4197 | 1.745 | 1.484 |
| `slow_3p00V_125C` | 0.3807 | 1.535 | 1.332 |

The least is the slow write of 1, 1.332, so `ratio_limit` is 1.332 / 1.5 = 0.888. The picture
(`doc/write_sweep.svg`, written by the same run) gives the ratio against the write time for both
corners and written values, the window and the limit:

![write sweep](write_sweep.svg)

### Cross-checks

- **Hand figure.** Square-law currents give the ratio under which the forward path wins at every
  voltage of x. x is held at each level, xb follows it through the loop inverter, and the feedback
  strength that just balances the forward path there is found; the least over x is the ratio at
  which the old state stops existing. Thresholds are the models' at |VGS| = VDD and |VDS| = VDD/2,
  each type's gain is set so that its current there is the model's, and the body effect is left
  out. The sweep fails where the figure at typ, write of 0, is more than 10% off the swept ratio.
  Same run: 1.697 at typ, write of 0, against 1.745 swept (-2.8%). The other three are printed and
  not judged: +11.3% (typ, write of 1), +4.8% and +24.9% (slow, writes of 0 and 1). The square law
  misses the NMOS's velocity saturation, which strengthens the forward NMOS of a write of 0 and the
  feedback NMOS of a write of 1, and the slow write of 1 is also cut short by the window (it writes
  up to 1.4 with GATE open 10 ns). A factor of 2, or the two written values swapped (1.697 against
  the typ write of 1's 1.484, 14% apart), fails the check at its point.
- **One definition.** The sweep sizes the test circuit at ratio 1 at typ and has `qa/strength.tcl`
  read it back: 1.0000 for both writes at typ, 0.9071 and 1.1024 at slow (the slow weight), equal
  to the sweep's own figures within 0.1%, or the sweep fails.

## Faults and results

`make qa` gives 0 findings on every own cell. `make qa-kit` gives 25 QA.RATIO findings and no other
on the kit's 16 sequential cells (`reports/qa-sg13g2-stdcell.md`). Each fault below patches a cell's schematic and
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

## ORV.a

Source/drain Activ of a device of one copy to source/drain Activ of a device of another copy
>= `copy_spacing_um`, leaving out well and substrate ties.

Why: the spacing study derives `copy_spacing_um` between a struck node and a neighbouring copy's
node, and those nodes are drain diffusions. Measured from Activ under a gate (the channel), a copy
whose drain reaches 0.60 um past its last gate passes at a drain-to-drain distance 0.60 um under the
limit (DR-17). Case kept as `plan:case:orv_a_drain`; its fault case: two copies
whose drains are one grid step inside the limit while their channels are outside it.
