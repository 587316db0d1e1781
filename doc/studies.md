# Studies

The strike study (`make strikes`) and the `tmr_strike` bench are built. The spacing study is not
built yet (`signoff/pending`: `plan:part:seu`). The write sweep is described with its rule in
`doc/rules.md`.

## Strike injection

`seu/strikes.py` finds the critical charge of every storage node of HVDLAT and HVDFFR at
`typ_3p30V_25C` and `slow_3p00V_125C`. It runs the same study on the kit's `sg13g2_dlhq_1` and
`sg13g2_dfrbp_1` at the kit's `typ_1p20V_25C` and `slow_1p08V_125C` (cornerMOSlv `mos_tt` and `mos_ss`;
VDD and temperature are read from the kit's Liberty file of that name). Every run is ngspice 45 on the
netlist that `signoff extract` writes (`build/extracted/CELL.spice`), one thread a run, one folder a
run under `build/seu/work`.

Results go to `build/seu/qcrit.csv` (cell, corner, node, stored value, critical charge and least
charge that flipped in fC, total node capacitance in fF). `reports/qcrit.md` and its picture `reports/qcrit.svg` are generated from the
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

### One node inside HVTMRDFF

HVTMRDFF's copies are HVDFFR's circuit, drawn as HVDFFR is, so their critical charges are HVDFFR's,
and HVTMRDFF is not searched node by node (DR-13, DR-34). `make strikes` searches one node inside it
at each library corner to show this (`--inside HVTMRDFF:x2_m:0=HVDFFR:m`): copy X2's `x2_m` holding
0, the node of HVDFFR's least critical charge, in the copy whose bars carry the cell's pins. The
upset is judged at the copy's own `x2_s`, before the vote, never at Q, where one copy's upset is
outvoted (DR-23). The search is the study's: same pulse, bracket and 10 steps, after two runs
without a strike that find the value of D giving `x2_m` 0. It must lie within 5% of HVDFFR's `m`
holding 0 at the same corner, or `make strikes` fails. From `make strikes` of 2026-12-21:

| corner | HVTMRDFF x2_m | C | HVDFFR m | C | ratio |
|---|---|---|---|---|---|
| typ_3p30V_25C | 78.98 fC | 5.67 fF | 78.98 fC | 5.60 fF | 1.000 |
| slow_3p00V_125C | 54.09 fC | 5.72 fF | 53.29 fC | 5.66 fF | 1.015 |

The slow figure is two bracket steps (1.5%) above HVDFFR's; the node carries about 1% more
capacitance inside HVTMRDFF, the Metal3 fan-out that passes over the copy. 15 runs a corner, 0.72
and 0.80 CPU min.

### Design charge

The `tmr_strike` bench and the spacing study strike with one charge, 250 fC (`DESIGN_CHARGE_FC` in
`seu/strikes.py`). It must lie above every critical charge that the study finds, so that a strike of
it flips any storage node it lands on; `make strikes` fails where the least charge that flipped any
node of any cell at any corner reaches it, and the bench fails where that holds of
`build/seu/qcrit.csv`. The greatest of `make strikes` of 2026-12-21 is 198.3 fC, at
`sg13g2_dfrbp_1`'s net4 holding 0 at typ_1p20V_25C, and HVDFFR's greatest 162.3 fC (sb holding 0,
typ), so 250 fC is 1.26 and 1.54 times them. The figure is a margin over the study, not a particle's
deposited charge: none of the project's references gives one for SG13G2.

## TMR strike bench

`seu/tmr_strike.py`, the `tmr_strike` `[[bench]]` of `signoff/orvet.toml` (`make tmr-strike`), runs
at both corners on the netlist and corner header that signoff gives (`$SIGNOFF_NETLIST`,
`$SIGNOFF_HEADER`), one thread a run, one folder a run under `$SIGNOFF_DIR/runs`.

The copies and each copy's output before the vote come from `seu/nodes.tcl`: QA's finder gives the
copies (loops joined by a clocked stage or transmission gate) and the voter's three positions traced
back to them (`q1`, `q2`, `q3`). The bench stops where there are not three copies, where the copies
do not hold every storage node, or where QA.VOTER has a finding (`seu/nodes.tcl` runs the rule).

For each clock level at which loops hold (CLK = 1 for the masters, 0 for the slaves) and each value of
D, a run without a strike gives every node's level and checks that the three copies' outputs and Q
hold one level from the strike time to the end. Then each node of each loop that holds at that
level is struck with the design charge, by the study's deck and pulse, 1 ns after the edge that
closes the loop: 12 nodes, both stored values, 24 strikes and 4 runs without a strike a corner,
counted, not timed. A strike is judged:

- the struck copy's output must end within 10% of VDD of the other level (else
  `copies_not_flipped`);
- every other copy's output must end within 10% of VDD of its level (else `others_flipped`, one
  count a strike);
- Q must stay within 10% of VDD of its level from the strike to 0.05 ns before the end (else
  `voted_flips`);
- the injected charge by `.meas integ` within 1% of Q, as in the study.

From `signoff sim signoff/orvet.toml tmr_strike` of 2026-12-21: at both corners every strike flipped
its copy's output and no other copy's, and `voted_flips`, `copies_not_flipped` and `others_flipped`
are 0 (the spec rows `tmr_voted_flips`, `tmr_strikes_landed`, `tmr_others_held`). Q moved at most
10 mV at typ and 12 mV at slow. The injected charge was within 0.21% of 250 fC. CPU: 1.66 and 1.62 min
for the two corners, 28 runs each (`build/cpu.tsv`, `tmr-strike`), about 26 s wall each on 8 workers.
In CI on a clean clone of 8647e60 the bench took 3.38 CPU min at both corners inside `signoff run
signoff/orvet.toml`, where all three rows passed, and the studies (write sweep 3.02, strike study
7.59, bench 3.38) 13.99 CPU min against the ceiling of 30; CI's wall time was 1715 s against 2700.

What the bench does not strike: the voter's own nodes (`xv_yb`, Q), which hold no state, and the
pins' drivers (C-12). It judges the other copies at the end of the run only (V-3).

### Fault and tests

The `[[fault]]` `strike_cannot_flip` patches `seu/strikes.py` so that the clock leaves the struck latch
transparent at the strike. `make strike-check` (HVDLAT at `typ_3p30V_25C`) must then fail with
`> Qmax` (DR-2). signoff's faults check caught it in the CI run above. The same patch is the
`[[fault]]` `tmr_strike_cannot_flip`, since the `tmr_strike` bench shares the deck: the row
`tmr_strikes_landed` must fail. In `signoff run --only faults` of 2026-12-21 on a configuration
holding that fault alone it was caught with 24 strikes that did not flip their copy at each corner
(59 s wall).

`seu/tests/test_strikes.py` (pytest) covers the bisection with a stand-in flip function, the least
critical charge over nodes and corners in both orders, the 1% and 25% limits just inside and past, the
flip-voltage search, the reading of `seu/nodes.tcl`'s lines and of the misses file, and runs that must
fail: a missing netlist, a node not in the netlist, an ngspice failure, an input pin without a drive
and a search whose output is not at its held level. `seu/tests/nodes.test` (tcltest) covers the loops,
holding levels and judged outputs on small netlists, and the copy lines of a triplicated flip-flop
(`tests/cases/qa/tmr_flop.spice`), which stop with exit 2 where two positions read one copy.
`seu/tests/test_tmr_strike.py` (pytest) covers the bench's counts, the voted output's band just
inside and past, a plan of two copies or with a node in no copy, a cell of two outputs, the design
charge just under and at the greatest least-flipping charge and its greatest in both orders, the
reading of `qcrit.csv` (missing, old header, garbled row), the inside search's 5% just inside and
past in both senses and garbled `--inside` arguments, a missing netlist or header, and two ngspice
strikes on HVTMRDFF's `x1_m` holding 0 at typ: the design charge flips copy 1 alone with Q held, and
5 fC flips nothing and is counted in `copies_not_flipped`.
