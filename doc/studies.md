# Studies

The strike study (`make strikes`) is built. The spacing study is not built yet (`signoff/pending`:
`plan:part:seu`). The write sweep is described with its rule in `doc/rules.md`.

## Strike injection

`seu/strikes.py` finds the critical charge of every storage node of HVDLAT and HVDFFR at
`typ_3p30V_25C` and `slow_3p00V_125C`. It runs the same study on the kit's `sg13g2_dlhq_1` and
`sg13g2_dfrbp_1` at the kit's `typ_1p20V_25C` and `slow_1p08V_125C` (cornerMOSlv `mos_tt` and `mos_ss`;
VDD and temperature are read from the kit's Liberty file of that name). Every run is ngspice 45 on the
netlist that `signoff extract` writes (`build/extracted/CELL.spice`), one thread a run, one folder a
run under `build/seu/work`.

Results go to `build/seu/qcrit.csv` (cell, corner, node, stored value, critical charge in fC, total
node capacitance in fF). `reports/qcrit.md` and its picture `reports/qcrit.svg` are generated from the
same run and compared with the rebuilt copies by `[[rebuilt]]` in `signoff/orvet.toml`.

### Nodes, phases and the judged output

The storage loops come from QA's structure finder (`seu/nodes.tcl` over `qa/structure.tcl`), never
from a hand list. For each loop the finder also gives:

- the clock level at which the loop holds: it is closed at that level, and no stage or pass from off
  the loop writes it;
- the net at which the stored value is judged. This is the output of a stage fed from the loop, or the
  far end of a pass from a loop node. Unclocked stages come first, then pins, then the lesser name.

| cell | loop | holds while | judged at |
|---|---|---|---|
| HVDLAT | x, xb | GATE = 0 | Q |
| HVDFFR | m, mb (master) | CLK = 1 | s, which the master writes through the slave's transmission gate |
| HVDFFR | s, sb (slave) | CLK = 0 | Q |
| sg13g2_dlhq_1 | qint, qint_b | GATE = 0 | Q |
| sg13g2_dfrbp_1 | net4, net6 (master) | CLK = 1 | net5, through the pass to the slave |
| sg13g2_dfrbp_1 | net2, net5 (slave) | CLK = 0 | Q_N |

A master is judged where it writes the slave, not at the flop's Q. A copy of HVTMRDFF can then be
judged before its voter.

### Stimulus

Each run starts with the clock at the holding level. The clock opens the latch from 0.5 ns and
closes it again from 2.0 ns, with 0.15 ns ramps. D is held at 0 or 1 throughout, and RESET_B at VDD.
Every output pin carries 5 fF.

The strike starts 1.0 ns after the mid-swing of the closing edge (3.075 ns). It is an ngspice `EXP`
current with both delays at the strike time, so `I(t) = I2 (exp(-t/tau2) - exp(-t/tau1))` and
`Q = I2 (tau2 - tau1)`. It is drawn out of a node at 1 and pushed into a node at 0. A 0 V source
`Vsense` carries it to ground.

| pulse | tau1 | tau2 | time step | simulated after the strike | bracket |
|---|---|---|---|---|---|
| study | 20 ps | 500 ps | 10 ps | 3.5 ns | 0.5 fC to 1000 fC |
| cross-check | 1 ps | 5 ps | 1 ps | 1.5 ns | 1 fC to 200 fC |

The study's tau1 and tau2 are the defaults of ngspice 45's single event effect generator, the XSPICE
code model `seegen` (`trise` 20 ps, `tfall` 500 ps, as `showmod` prints them for a `seegen` model
with no parameters). A long tail lets the loop's restoring current fight the strike, so these
critical charges are well above C times the swing.

For each corner, loop and value of D, one run without a strike gives the level of every storage node
at the strike time. Each node must be within 10% of VDD of a rail. The judged output must keep its
level to the end. The two values of D give each node both stored values.

### Critical charge

A strike has upset the latch when its judged output ends more than 10% of VDD away from its old
level. This is the characteriser's band for a stored value. The output is judged 0.05 ns before the
end of the run.

The search simulates both bracket ends first. An upset at the lower end stops the run as an error. No
upset at the upper end prints `> Qmax` and stops the run. Then 10 bisection steps on the charge's
logarithm follow. The critical charge is the largest charge that held. The least charge that flipped
is 0.75% above it. Any failure of ngspice, a missing measure or a node near neither rail also stops
the run, and no result file is written.

### Cross-checks

Every strike run integrates the current through `Vsense` (`.meas tran integ`). The result must equal
Q within 1%, with the sign of the strike's sense.

The short pulse is compared with a hand figure on HVDLAT's `x` at `typ_3p30V_25C`, at both stored
values. The hand figure is `C * |V_flip - V_old|`:

- C is the node's total capacitance at the held state, `Im(Y) / omega` of a 1 A AC current into the
  node at 100 MHz (`seu/cap.sp`). The clock is held at the holding level, and `.nodeset` gives the
  stored state. The `C` lines of the netlist hold only the wiring, about a quarter of this (DR-21).
- V_flip is the start voltage of the struck node at which the loop flips (`seu/vflip.sp`). The node is
  set by `.ic` without `uic`, so the rest of the cell starts solved. The other loop node is held at
  its old value. Five starts spread from the stored level to the other rail must give a monotonic
  outcome. Then 12 bisection steps follow.

The short-strike critical charge must lie within 25% of the hand figure. C times VM would be wrong
here by up to a factor of 2: a short strike moves the struck node before the other node of the loop
can move. From there the loop returns to its stored state unless the struck node passes the flip
voltage. In a symmetric latch that takes most of the swing, not VM (DR-18).
`tests/cases/review2/cvm_crosscheck.sp` shows this on two cross-coupled inverters of HVINV_X1's
devices, at schematic level (`make cases`, run of 2026-12-19). It gives `vm = 1.545 V`,
`c_x = 11.2 fF` and `qcrit = 31.1 fC`, which is 1.81 times C * VM and 0.85 times C * VDD.

### Results

From `make strikes` in `.ci/run` on a clean clone of 07c963a, 2026-12-20 (706 ngspice runs, 9.47 CPU
minutes); its `build/seu/qcrit.md` equals the committed `reports/qcrit.md`, which has the full tables.

| cell | least critical charge | node, stored value | corner |
|---|---|---|---|
| HVDLAT | 65.1 fC | x, 1 | slow_3p00V_125C |
| HVDFFR | 53.3 fC | m, 0 | slow_3p00V_125C |
| sg13g2_dlhq_1 | 18.9 fC | qint, 1 | slow_1p08V_125C |
| sg13g2_dfrbp_1 | 20.3 fC | net6, 1 | slow_1p08V_125C |

HVDFFR's least critical charge is 2.6 times that of `sg13g2_dfrbp_1`. HVDLAT's is 3.4 times that of
`sg13g2_dlhq_1`. These ratios compare a 3.3 V cell with a 1.2 V cell at their own corners.

The injected charge is within 0.21% of Q at the library's corners and within 0.30% at the kit's. The
shortfall is the tail of the pulse that lies past the end of the run.

| x holding | C | V_flip | C * abs(V_flip - V_old) | short-strike Qcrit | ratio |
|---|---|---|---|---|---|
| 0 | 9.42 fF | 2.477 V | 23.3 fC | 29.9 fC | 1.283 |
| 1 | 9.67 fF | 0.785 V | 24.3 fC | 29.9 fC | 1.232 |

The node holding 1 is within 25%. The node holding 0 is not, and is a listed miss
(`tests/cases/seu/misses.tsv`, `signoff/pending`: `plan:case:crosscheck_x_holding_0`). As x rises, the
clocked feedback's PMOS (XPC in the schematic) turns on and charges its stack node `pf` from x. In a
run at the short-strike critical charge, `pf` went from 0.87 V to 2.35 V while x peaked at 2.70 V. At
the held state x = 0 V, that PMOS is off, so the AC run does not count `pf`. The same holds for `nf`
and the NMOS XNC when x falls from 1: at that critical charge `nf` went from 2.74 V to 0.66 V while x
fell to 0.58 V, which is why that ratio is also high. The listed miss is printed
by `make strikes` and does not fail it. If it comes within 25%, `make strikes` fails until the line is
removed.

### Fault and tests

The `[[fault]]` `strike_cannot_flip` patches `seu/strikes.py` so that the clock leaves the struck latch
transparent at the strike. `make strike-check` (HVDLAT at `typ_3p30V_25C`) must then fail with
`> Qmax` (DR-2). signoff's faults check caught it in the CI run above.

`seu/tests/test_strikes.py` (pytest) covers the bisection with a stand-in flip function, the least
critical charge over nodes and corners in both orders, the 1% and 25% limits just inside and past, the
flip-voltage search, the reading of `seu/nodes.tcl`'s lines and of the misses file, and runs that must
fail: a missing netlist, a node not in the netlist, an ngspice failure, an input pin without a drive
and a search whose output is not at its held level. `seu/tests/nodes.test` (tcltest) covers the loops,
holding levels and judged outputs on small netlists.
