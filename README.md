# Orvet

Orvet (Open Redundancy Verification Tests) is two things:

- **orvet_hv**, a 3.3 V row library for IHP SG13G2, drawn in Magic Tcl from the kit's thick-oxide
  devices `sg13_hv_nmos` and `sg13_hv_pmos` on its own site, `HvSite`;
- **the Orvet checks**, which judge how a sequential cell is built where the kit's DRC and LVS only
  say that it is clean and matches: Tcl QA over Magic-extracted netlists, KLayout DRC additions for
  triplicated flip-flops, and the ngspice studies that set their limits.

Row: 6.30 um high (15 Metal1 tracks of 0.42 um), site `HvSite` 0.48 um, Metal1 rails 0.48 um,
tap pitch at most 36.00 um; checked by `make test` of 2026-12-19: `tests/row.test` against the kit's
rules, and the drc and abutment checks of `signoff run signoff/orvet_core.toml` (every drawn row
cell between taps, and every pair of them in every flip). The reasons are in `doc/row.md`.

Built so far, with Liberty at `typ_3p30V_25C` and `slow_3p00V_125C` in `lib/`:

| cell | sites | area (um2) | function | typ delay rise / fall, 0.15 ns slew, 8 fF |
|---|---|---|---|---|
| HVINV_X1 | 3 | 9.07 | `Y = !A` | A to Y: 85.6 / 73.7 ps |
| HVDLAT | 17 | 51.41 | latch, `Q = D` while `GATE = 1` | GATE to Q: 322.3 / 267.3 ps; D to Q: 196.4 / 200.5 ps |
| HVMAJ3 | 12 | 36.29 | `Y = AB + BC + CA` | slowest input to Y: 188.0 / 209.9 ps |
| HVDFFR | 35 | 105.84 | flip-flop, `Q = D` at CLK rising, `Q = 0` while `RESET_B = 0` | CLK to Q: 306.1 / 263.6 ps; CLK to Q_N: 387.3 / 420.2 ps |
| HVTMRDFF | 143 | 432.43 | triplicated flip-flop: three copies of HVDFFR's circuit, `Q` their majority; `Q = 0` while `RESET_B = 0` | CLK to Q: 434.3 / 401.2 ps |
| HVTIE | 5 | 15.12 | `L_HI = 1`, `L_LO = 0` | |
| HVTAP | 4 | 12.10 | NWell and substrate ties | |
| HVFILL | 1 | 3.02 | row slice, no device | |

HVDLAT at typ, D and GATE both at 0.15 ns: setup of D against GATE falling -14.2 ps (D rising) and
77.5 ps (D falling), hold 47.2 and 16.2 ps; least GATE high pulse 0.25 ns at 0.5 ns GATE
transition. HVDFFR at typ, each pin at 0.15 ns: setup of D against CLK rising 113.8 ps (D rising)
and 139.4 ps (D falling), hold -80.2 and 11.2 ps, recovery of RESET_B 113.9 ps, removal -86.9 ps;
least CLK high and low pulses 0.24 and 0.30 ns, RESET_B low 0.40 ns, at 0.5 ns. Definitions are in
`doc/cells.md` (HVDLAT) and `doc/characterisation.md` (flip-flops): a constraint holds where the
value is kept and the output's delay is at most 10% over that of a run with the edges far apart;
where no output moves (a latch's hold, a flip-flop's removal), where the value is kept.

HVTMRDFF at typ, each pin at 0.15 ns: setup of D 107.9 ps (D rising) and 112.8 ps (D falling), hold
-81.7 and 10.4 ps, recovery 107.1 ps, removal -87.9 ps. Against three HVDFFR and one HVMAJ3 placed
apart it takes 1.22 times the area (ties and copy gaps) and 1.02 times the internal energy of a CLK
cycle that switches Q; against one HVDFFR, 4.09 times the area and 3.52 times that energy, and
128 / 138 ps more CLK to Q (the vote). Its layout and why no node is shared between its copies are in
`doc/cells.md` (HVTMRDFF). With CLK and D each driven by HVINV_X1, its hold of D falling is 13.73 ps
at typ and 22.77 ps at slow, against 13.95 and 20.90 ps in its Liberty at the pin slews, where 2 ps
under is allowed: the `tmr_driven_hold` bench (`doc/characterisation.md`, Holds under a driving cell).

Hold and removal tables have nine clock transitions from 0.04 to 4.0 ns, so that a timer reading
them midway between neighbouring points stays within 5% or 2 ps of the cell's hold; inside a table's
cells five tables read up to 1.16 ps further under, which stands in `signoff/pending`. Setup and
recovery keep 0.04, 0.5 and 4.0 ns. The `hvdffr_hold_between` and `hvdlat_hold_between` benches
hold HVDFFR's and HVDLAT's holds at a clock transition of 1.5 ns to this, and
`reports/between-points.md` gives every hold table between its points (`doc/characterisation.md`,
Tables between their points).

Figures are from `lib/orvet_hv_typ_3p30V_25C.lib` (`make lib`, run of 2026-12-21), interpolated by
`char/kit_compare.py`; the comparison with the kit's `sg13g2_inv_1`, `sg13g2_dlhq_1` and `sg13g2_dfrbp_1` is in
`reports/kit-compare.md`. Every other cell, check, study and fault of the plan stands in
`signoff/pending`.

## The routed block

`make block` places and routes two blocks with OpenROAD-flow-scripts and a platform overlay of the
kit's ihp-sg13g2 platform (`build/platform/orvet_hv`, made by `make platform`): `block/core` for
`signoff/orvet_core.toml` and `block/full` for `signoff/orvet.toml`. Both use every row cell of the
first set, HVDFFR included, and signoff's `routed` check judges their DRC and LVS. The library has no
buffer yet, so the blocks are not buffered or timing-repaired; the flow stops unless the routed
block meets its SDC. `doc/block.md` describes the overlay, the blocks, the one-site fill gap and
the timing check, and gives the blocks' figures (cells, utilisation, slack, LVS) with the run that
made them.

![block/core](doc/block_core.png)

A design of your own uses the overlay with one include at the top of its ORFS `config.mk`. Until
the library has a buffer, the design is given as a netlist of orvet_hv cells:

```make
include /path/to/orvet/build/platform/orvet_hv/orvet_hv.mk

export DESIGN_NAME = my_controller
export SYNTH_NETLIST_FILES = /path/to/my_controller_cells.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = /path/to/my_controller.sdc
```

## Orvet QA

`qa/` reads the netlist that `signoff extract` writes for a cell, finds its clock nets, stages and
storage loops, and judges them by QA.STACK, QA.STATIC, QA.ISOLATE, QA.RATIO and QA.VOTER (`doc/rules.md`).
QA.RATIO judges a feedback only where it conducts together with the path that writes its node, by
the limit of its device family: 0.888 for sg13_hv and 0.774 for sg13_lv, from our own write sweep
(`make limits`: ngspice runs of an hv jamb latch at the library's corners and of an lv one at the
kit's, into `qa/limits.tcl`). A cell whose storage loops are written through gated stages, but
which has none of the clock pins that QA traces, is exit 2. `make qa` runs QA on every own cell and
fails on any finding; `make qa-kit` runs it on the kit's 16 sequential cells into
`reports/qa-sg13g2-stdcell.md`. The spec row `qa_clean` of `signoff/orvet.toml` (at most 0
findings) is judged by the bench `qa_own`, and six `[[fault]]` entries patch HVDLAT, HVDFFR and
HVTMRDFF in schematic and layout so that only QA can catch them. QA.VOTER finds a majority stage by
its devices, traces each of its three positions back through inverters to a storage loop, and
flags two positions on one copy (a master and the slave it writes are one copy) or a position on no
loop. On HVTMRDFF it prints three copies, `x1_*`, `x2_*` and `x3_*`, each voted on once; the user's
voter fault (input B moved to copy X1's Q, `tmr_voter_input`) is caught by it.

## Strike study

`make strikes` (`seu/strikes.py`) injects double-exponential currents (tau1 20 ps, tau2 500 ps) at every
storage node that QA finds in HVDLAT and HVDFFR, at both corners and both stored values, while the
node's latch holds, and finds each node's critical charge by bisection. It runs the same study on the
kit's `sg13g2_dlhq_1` and `sg13g2_dfrbp_1` at the kit's 1.2 V and 1.08 V corners. The least critical
charges from the run of 2026-12-20 (the run of 2026-12-21 gave the same report):

| cell | least critical charge | where |
|---|---|---|
| HVDLAT | 65.1 fC | x holding 1, slow_3p00V_125C |
| HVDFFR | 53.3 fC | m holding 0, slow_3p00V_125C |
| sg13g2_dlhq_1 | 18.9 fC | qint holding 1, slow_1p08V_125C |
| sg13g2_dfrbp_1 | 20.3 fC | net6 holding 1, slow_1p08V_125C |

Every node's figure and capacitance is in `reports/qcrit.md`. The method and its cross-checks are in
`doc/studies.md`. One cross-check point (HVDLAT's x holding 0) misses its 25% and stands in
`signoff/pending`.

HVTMRDFF's copies are HVDFFR's circuit, so one node is searched inside it at each corner: copy X2's
`x2_m` holding 0, judged at the copy's own `x2_s`, gave 79.0 fC at typ and 54.1 fC at slow against
HVDFFR's `m`, 79.0 and 53.3 fC (`make strikes` of 2026-12-21). The `tmr_strike` bench of
`signoff/orvet.toml` strikes every storage node of each copy, in each stored value, with the design
charge of 250 fC (above every critical charge of the study, the greatest 198.3 fC): 24 strikes a
corner, each of which flipped its own copy and neither of the others, and Q moved at most 12 mV
(`signoff sim signoff/orvet.toml tmr_strike` of 2026-12-21, 3.3 CPU min for both corners).

## Set-up

The machine needs Magic, KLayout, ngspice, OpenROAD, Tcl with tcllib, GNU Make and GNU time, the
IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (its ihp-sg13g2
platform is the base of the overlay), and the sign-off tool `signoff`, which the project needs and
does not ship. `.ci/run` installs the Debian packages (`make`, `time`, `tcl8.6`, `tcllib`), and
`make venv` installs the characteriser's Python packages (`char/requirements.txt`: liberty-parser
with numpy, sympy and lark, and pytest) from PyPI into `build/venv`.

    make          # every view (GDS, LEF, site LEF, ORFS tracks file, Liberty, Verilog, kit comparison),
                  # the write sweep, the strike study, QA of own and kit cells, the routed blocks, their picture,
                  # and the test circuits behind doc/ figures
    make test     # unit tests (tcltest, pytest), characterisation, the write sweep, the strike study, the blocks,
                  # then make qa and signoff run signoff/orvet_core.toml and signoff/orvet.toml

`make test` runs `make qa` and both sign-off configurations whole, and fails if any of them fails. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed stands in
`signoff/pending`, and nothing is released while a row stands there.

`make lib-cells CELLS="HVINV_X1 ..."` characterises only the cells named and writes them into copies
of the committed Liberty in `build/lib/`, every other cell as committed.

## Layout of the repository

| folder | holds |
|---|---|
| `tech/` | `row.tcl` (every row number), `rowcheck.tcl` (the numbers against the kit's rules), `draw.tcl` (Magic drawing helpers), `build_cell.tcl`, and the generators of the site LEF and the tracks file |
| `cells/CELL/` | `CELL.tcl` layout, `CELL.spice` schematic written by hand, `CELL.v` model |
| `lef/` | LEF written by Magic, committed and compared with the rebuilt one by signoff's `[[rebuilt]]` |
| `block/` | the routed blocks: `platform/` (the ORFS overlay), `core/` (`config.mk`, Verilog) and `full/` (`config.mk`), shared `block.mk` and SDC, the one-site gap (`gap.tcl`), the timing check (`timing.tcl`), `render_png.py` |
| `char/` | characterisation: `characterise.py` (the command line, Liberty), `arcs.py` (delay, slew, energy and capacitance of every arc), `constraints.py` (the constraint searches), `power.py` (leakage and the power of edges that move no output), `common.py` (corners, cells, states, waveforms, the run pool), `templates/` (decks), `cells.toml` (what each cell is simulated for), `specify.py` (Verilog `specify` blocks), `kit_compare.py`; pytest in `char/tests/` |
| `lib/` | Liberty of `char/characterise.py`, committed and compared by `[[rebuilt]]` |
| `qa/` | Orvet QA: `netlist.tcl` (reader), `structure.tcl` (structure finder), `strength.tcl` (QA.RATIO's strength of a loop's stages), `rules/` (one file a rule), `limits.tcl` (QA.RATIO's limit), `qa.tcl` (one cell), `own.tcl` (the `qa_own` bench), `kit_report.tcl`; tcltest in `qa/tests/` |
| `benches/` | `dffr_clear.sp` (a signoff bench); `driven_hold.py` and `driven_hold.sp`, the `tmr_driven_hold` bench (a flip-flop's hold with CLK and D driven by a cell); `between_points.py`, the between-points benches (a constraint between the Liberty's table points), and `between_report.py` (`reports/between-points.md`); `liberty_constraint.py` (a Liberty constraint read as a timer reads it); the write sweep: `write_sweep.py` (driver), `write_sweep.sp` and `mos_strength.sp` (decks); pytest in `benches/tests/` |
| `seu/` | the strike study: `strikes.py` (driver, and the design charge), `tmr_strike.py` (the `tmr_strike` bench), `nodes.tcl` (loops, holding levels, judged outputs and voted copies from QA's structure finder), `strike.sp`, `cap.sp` and `vflip.sp` (decks); pytest and tcltest in `seu/tests/` |
| `reports/` | `kit-compare.md`, generated by `char/kit_compare.py` from `lib/` and the kit's Liberty; `qa-sg13g2-stdcell.md`, generated by `qa/kit_report.tcl`; `qcrit.md` and `qcrit.svg`, generated by `seu/strikes.py`; `between-points.md`, generated by `benches/between_report.py` (`make between-report`, not run in CI) |
| `signoff/` | `orvet_core.toml`, `orvet.toml`, their locked limits files, `pending` |
| `tests/` | tcltest files; `tests/cases/`: inputs written here, fault patches (`faults/`), test circuits behind figures in `doc/` (`row/`, `review2/`), the characteriser's test netlists and decks (`char/`), QA's test netlists and the storage nodes of every cell QA reads (`qa/`), the write sweep's jamb latches (`write_sweep/`), the strike study's test netlists and listed misses (`seu/`) |
| `doc/` | notes on the row (`row.md`), the cells, characterisation, the block, the rules and studies as planned; `design_review.rst`, the review table |

Generated and committed: `lef/*.lef` (Magic, from `cells/`), `lef/orvet_hv_site.lef`
(`tech/site_lef.tcl`), `tech/make_tracks.tcl` (`tech/tracks.tcl`), `lib/*.lib`
(`char/characterise.py`), the `specify` block of each `cells/CELL/CELL.v` (`char/specify.py`),
`reports/kit-compare.md` (`char/kit_compare.py`), `reports/qa-sg13g2-stdcell.md`
(`qa/kit_report.tcl`), `qa/limits.tcl` with `doc/write_sweep.svg` and `doc/write_sweep_lv.svg`
(`benches/write_sweep.py`), and
`reports/qcrit.md` with `reports/qcrit.svg` (`seu/strikes.py`). Each is rebuilt by `make` into `build/` and
compared with the committed copy by `[[rebuilt]]`; after a change, copy the rebuilt file over the
committed one. `doc/block_core.png` is generated too (`block/render_png.py`, `make png` writes
`build/png/core.png`) and copied by hand, without a comparison. GDS, extraction output, run folders
and logs stay in `build/`.
