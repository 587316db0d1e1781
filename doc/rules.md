# Orvet rules

The QA rules judge how a sequential cell is built, from the netlist that `signoff extract` writes
for it. The kit's DRC and LVS say that a cell is clean and matches its schematic. These rules say
whether its latches are staticised, clocked the right way round and kept off its pins. QA.STACK,
QA.STATIC and QA.ISOLATE are built; QA.RATIO, QA.VOTER and the DRC additions are not yet
(`signoff/pending`).

| command | does |
|---|---|
| `tclsh qa/qa.tcl build/extracted/CELL.spice [CELL]` | one cell: structure, findings, counts; exit 0 clean, 1 findings, 2 could not run |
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

## Faults and results

`make qa` gives 0 findings on every own cell, and `make qa-kit` 0 findings on the kit's 16
sequential cells (`reports/qa-sg13g2-stdcell.md`). Each fault below patches a cell's schematic and
layout together (the kit's DRC, LVS and abutment pass on the patched cell) and is a `[[fault]]` of
`signoff/orvet.toml` with `build = "make cell-check CELL=..."` and `fails = "spec:qa_clean"`. From
`signoff run --only faults` of 2026-12-20 on a configuration holding these four:

| fault | change | QA's findings |
|---|---|---|
| `hvdlat_feedback_swapped` | data devices on x, clock devices on the rails | QA.STACK x, NMOS and PMOS sides |
| `hvdlat_feedback_removed` | the clocked feedback gone | QA.STATIC x, while GATE = 0 (no loop left) |
| `hvdlat_feedback_phases` | feedback on while GATE = 1, with the transmission gate | QA.STATIC x, while GATE = 0 |
| `hvdffr_master_nand2_swapped` | data devices on m in the master's clocked NAND2 | QA.STACK m, NMOS and PMOS sides |

## ORV.a

Source/drain Activ of a device of one copy to source/drain Activ of a device of another copy
>= `copy_spacing_um`, leaving out well and substrate ties.

Why: the spacing study derives `copy_spacing_um` between a struck node and a neighbouring copy's
node, and those nodes are drain diffusions. Measured from Activ under a gate (the channel), a copy
whose drain reaches 0.60 um past its last gate passes at a drain-to-drain distance 0.60 um under the
limit (DR-17). Case kept as `plan:case:orv_a_drain`; its fault case: two copies
whose drains are one grid step inside the limit while their channels are outside it.
