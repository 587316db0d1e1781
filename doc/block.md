# The routed block

Two blocks show that the orvet_hv row cells place and route in OpenROAD-flow-scripts (ORFS) and
give a layout that is clean in the kit's DRC and matches in LVS. `block/core` uses every row cell of
`signoff/orvet_core.toml` that is drawn, and `block/full` every row cell of `signoff/orvet.toml`.
Both are made from one recipe by `make block`, and signoff's `routed` check judges
`build/block/core/6_final.*` and `build/block/full/6_final.*`.

![block/core after routing](block_core.png)

`block_core.png` is `build/png/core.png` of `make png` (`block/render_png.py`, KLayout's
`LayoutView` in the kit's layer colours, cell outlines hidden), from the run of 2026-12-19 whose
figures are below. The TopMetal1 power stripes are the two hatched columns at the left.

## The platform overlay

`make platform` copies the kit's ORFS platform (`$FLOW_HOME/platforms/ihp-sg13g2`) to
`build/platform/orvet_hv` and changes it as follows.

| file | what it holds |
|---|---|
| `config.mk` | `block/platform/config.mk`, in place of the kit's |
| `orvet_hv.mk` | the include of a user's design: sets `PLATFORM` and `PLATFORM_DIR` |
| `lef/orvet_hv.lef` | the site LEF and every committed row cell LEF, in one file (`block/platform/merge_lef.tcl`) |
| `lib/` | the committed Liberty of both corners; ORFS times with `typ_3p30V_25C` |
| `gds/` | the GDS of every row cell, built by Magic |
| `orvet_make_tracks.tcl` | the committed `tech/make_tracks.tcl` (from `tech/row.tcl`), set as `MAKE_TRACKS` |
| `tapcell.tcl` | HVTAP as tap and endcap, from `tap_pitch` of `tech/row.tcl` |
| `orvet_pdn.tcl` | Metal1 rails of `rail_width`, TopMetal1 stripes that carry the power pins |
| `no_buffer.tcl` | lets ORFS go on where OpenROAD stops for want of a buffer |

The kit's cell views (`sg13g2_stdcell` LEF, Liberty, GDS, CDL and Verilog), its `make_tracks.tcl`,
`pdn.tcl` and `tapcell.tcl` are removed from the copy. The kit's technology LEF, KLayout
technology and layer map, RC settings, extraction rules and metal fill rules stay. ORFS looks for
layer map files only under `$FLOW_HOME/platforms/PLATFORM`, so the overlay gives its own
`sg13g2.map` to the GDS merge as `GDS_LAYER_MAP`. Every path is taken from `PLATFORM_DIR`, so a
copy of the overlay works where it lies. The overlay reads only committed LEF and Liberty and the
GDS of `make views`, so the block does not wait for characterisation.

### Using it in a design

A design's `config.mk` includes the overlay before anything else and gives its netlist of orvet_hv
cells in `SYNTH_NETLIST_FILES`:

```make
include /path/to/orvet/build/platform/orvet_hv/orvet_hv.mk

export DESIGN_NAME = my_controller
export SYNTH_NETLIST_FILES = /path/to/my_controller_cells.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = /path/to/my_controller.sdc
```

The library cannot be synthesised into yet: it has no buffer (`MIN_BUF_CELL_AND_PORTS`,
`ABC_DRIVER_CELL`) and too few logic cells. The overlay's `config.mk` stops with an error when
`SYNTH_NETLIST_FILES` is empty. `DONT_USE_CELLS` adds to the design's own list; `LIB_FILES`, the
fill and tie cells and `SKIP_REPAIR_TIE_FANOUT` (HVTIE drives both levels, and ORFS's tie repair
would split it into one HVTIE per output) are defaults that the design may set.

### No buffer yet

The first set has no buffer (HVBUF_X2 comes later), and OpenROAD's resizer stops with RSZ-0022
("no buffers found") in `repair_design` and `repair_timing`, and CTS with RSZ-0110. The overlay
therefore turns off port buffering, gate cloning, pin swapping, timing-driven global placement and
the repair steps that ORFS lets a platform skip. For the steps that always call the resizer or CTS
(floorplan, resize, CTS), `no_buffer.tcl` wraps the three commands. A command returns, printing
`orvet_hv: COMMAND not run`, only when it stopped with exactly its code and no library read holds
a cell whose Liberty function is a buffer. Any other error, or the same error with a buffer in
the libraries, still stops the flow (`tests/no_buffer.test`). A block is therefore neither
buffered nor timing-repaired, and a clock would be routed as a plain net. The whole NO BUFFER
section of the overlay goes when HVBUF_X2 joins the row.

## The blocks

The netlist is `block/core/slice.v`, a housekeeping slice: an inverted copy of an 8-bit status
word, an alarm through one and two inverters, a 4-bit identifier from two HVTIE cells, a bank of
two HVDLAT that hold status bits 0 and 1 while `capture` is low, an HVMAJ3 that votes three
alarm inputs, and a two-stage alarm register of two HVDFFR on `clk` that takes the voted alarm and
is cleared by the slice's reset `rst_n` on both stages' RESET_B. ORFS's synthesis step only copies
the netlists (`SYNTH_NETLIST_FILES`).

`block/full` has its own top, `orvet_full_block` (`block/full/top.v`). It holds block/core's slice
whole as `u_core`, and one HVTMRDFF, `u_alarm_tmr`, which takes the voted alarm on `clk`, is cleared by `rst_n` and
drives the new output `alarm_tmr`. The SDC is the same file, so `alarm_tmr` gets the output delay
and load of every output.

| setting | value |
|---|---|
| die | block/core 50.40 x 44.10 um, block/full 110.40 x 44.10 um |
| core | from (4.80, 6.30), five rows: block/core 40.80 x 31.50 um (85 sites a row), block/full 100.80 x 31.50 um (210 sites a row) |
| timing | virtual clock of 50 ns, 10 ns input and output delay, inputs driven by HVINV_X1, 10 fF loads; `capture` a clock of the same period, high from 20 to 45 ns; `clk` a clock of the same period, rising at 0 (`block/block.sdc`) |
| taps | HVTAP at both ends of every row and at most 36.00 um apart within it |
| power | Metal1 rails 0.48 um; one VDD and one VSS TopMetal1 stripe, 2.20 um wide, every 37.80 um |
| routing | Metal2 to Metal5 on the tracks of `tech/row.tcl` |
| ORFS | 2 cores (`ORFS_CORES`), one job, one run folder per block (`build/block/NAME/work`) |

### The one-site fill gap

`u_gap_l` and `u_gap_r` are placed FIRM one site apart in the middle row by `block/place_gap.tcl`
after tapcell, which stops the flow if either would overlap a tap. After filler placement
`block/check_gap.tcl` stops the flow unless exactly one HVFILL stands between them (`block/gap.tcl`,
tested by `tests/gap.test`). That slice of row has no device, so its ThickGateOx and pSD come from
HVFILL's own full-width hints. The `[[fault]]` `hvfill_no_thkox_block` removes HVFILL's ThickGateOx
hint and rebuilds the block. Its DRC then fails TGO.e and TGO.f at the gap and at other one-site
fills, and signoff's faults check counts it caught (`make test` of 2026-12-19).

### HVTMRDFF before the taps

HVTMRDFF is 143 sites (68.64 um) wide, more than the tap pitch, so a row can hold it only where the
tap step leaves its span free. In `block/full`, `block/place_tmr.tcl` runs just before tapcell
(`PRE_TAPCELL_TCL`). It places the instance named by `ORVET_TMR_INST` FIRM (FIXED in DEF) at
`ORVET_TMR_SITE` sites into row `ORVET_TMR_ROW`, in that row's orientation. It stops the flow if
the instance does not exist, is not an HVTMRDFF, would run past the end of the row or would overlap
an instance already placed (`block/tmr.tcl`).

| variable | block/full |
|---|---|
| `ORVET_TMR_INST` | `u_alarm_tmr` |
| `ORVET_TMR_ROW` | 2, the middle row (R0) |
| `ORVET_TMR_SITE` | 40: x = 24.00 to 92.64 um |
| `ORVET_TMR_TIES` | HVTMRDFF's ties, um from its left edge: 0.62 to 1.30, 19.34 to 20.02, 46.22 to 46.90, 67.34 to 68.02 |

OpenROAD's `tapcell` leaves fixed instances alone. Its `placeTapcells` (`src/tap/src/tapcell.cpp`
in OpenROAD's public repository, as this machine holds no OpenROAD source) collects
every instance whose status is fixed. A tap that would lie wholly inside one is dropped, and a tap
across its edge is moved to abut it. The OpenROAD 26Q2 installed here does the same. With the
committed LEF and tapcell as the platform calls it, the middle row of block/full's floorplan gets
taps at 22.08, 56.64 and 91.20 um while HVTMRDFF is unplaced, and at 22.08 and 92.64 um once it is
FIRM at site 40 (`tests/tmr.test`). No row is cut and no tap is removed afterwards.
`block/core` sets none of the `ORVET_TMR_*` variables and runs neither script, so its flow is as
before.

After detailed placement, `block/check_tmr.tcl` (`POST_DETAIL_PLACE_TCL`) stops the flow unless
the instance is still at its place, in its orientation and FIRM, no HVTAP overlaps it, and every
row passes the tie rule below. OpenDB itself refuses to move a FIRM instance (ODB-0359).

### Taps

`tapcell -distance` is half the pitch of the taps in one row, and alternate rows are staggered by
it. In `block/core` every row has endcaps at x = 4.80 and 43.68 um. The second and fourth rows have
one tap at 39.36 um, 34.56 um after the left endcap, and the middle row one at 22.08 um. The bottom
and top rows carry taps of both phases (at 22.08 and 39.36 um), as tapcell does for the outer rows
of a checkerboard.

`block/full`'s rows are 100.80 um long, with endcaps at 4.80 and 103.68 um. The bottom and top rows
have taps every 17.28 um from 22.08 to 91.20 um, the second and fourth rows at 39.36 and 73.92 um.
In the middle row, HVTMRDFF at 24.00 um takes the place of the tap at 56.64 um, and the tap at
91.20 um is moved to 92.64 um, where it abuts the cell's right edge.

### Ties within LU.a

`block/check_tmr.tcl` takes every cell but HVTAP and HVFILL to hold Activ anywhere from
`activ_side` (0.12 um) inside its sides, and the ties to be HVTAP's (0.62 to 1.30 um from its
edge, from `tie_inset` and `tap_width`) and HVTMRDFF's own. For each row it finds the Activ
farthest from a tie, and it stops the flow if that distance is over LU.a or LU.b (20.00 um, read
from the kit's rule table). In the row that holds HVTMRDFF the ties are:

| x, um | tie |
|---|---|
| 5.42 to 6.10 | left endcap |
| 22.70 to 23.38 | tap |
| 24.62 to 25.30 | HVTMRDFF, left end |
| 43.34 to 44.02 | HVTMRDFF, between copy 1 and the voter |
| 70.22 to 70.90 | HVTMRDFF, between copies 2 and 3 |
| 91.34 to 92.02 | HVTMRDFF, right end |
| 93.26 to 93.94 | tap |
| 104.30 to 104.98 | right endcap |

The widest space between two ties is inside HVTMRDFF, from 44.02 to 70.22 um, over the voter and
copy 2. Its middle, x = 57.12 um, lies in copy 2, 13.10 um from both ties. Outside the cell the
widest spaces are 6.10 to 22.70 um (8.30 um at the middle) and 93.94 to 104.30 um (5.18 um). The
greatest distance from Activ to a tie in that row is therefore 13.10 um, 6.90 um inside LU.a. This
is reached, not only a bound: in the drawn `build/gds/HVTMRDFF.gds`, read in KLayout on 2026-12-21,
the tie Activ lies at exactly the four spans above, and NMOS and PMOS Activ of copy 2 cross
x = 33.12 um from the cell's left edge (57.12 um in the block). The
rows without HVTMRDFF keep taps 34.56 um apart, 16.94 um at most. In the run below the check
printed 6.26, 16.94, 13.10, 16.94 and 8.30 um from the bottom row up.

### Timing

After the final report `block/check_timing.tcl` stops the flow unless the routed block, with the
parasitics of OpenRCX, meets its SDC at `typ_3p30V_25C`: setup and hold slack at least 0, and no
max slew, capacitance or fanout violation and no antenna violation (`block/timing.tcl`, tested by
`tests/timing.test`). A block with no constrained path fails too. The latches are timed as OpenSTA times
level-sensitive latches: the inputs settle at 10 ns, before `capture` opens the latches at 20 ns,
so no time is borrowed, and Q is checked at the outputs against the virtual clock. `capture`
reaches both GATE pins as a plain net, with no clock tree. The alarm register is timed on `clk`,
which also reaches both CLK pins as a plain net: setup and hold between its two stages, and
OpenSTA's recovery and removal checks of `rst_n` at both RESET_B pins (asynchronous group, slack
39.80 and 10.20 ns without parasitics, run of 2026-12-20). The flow repairs nothing, so
this is the only place where the block's timing is judged: signoff's `routed` check reads DRC and
LVS alone.

ORFS's own Makefile is not safe to run in parallel, so `make block` runs it with one job even
under `make -j`. The two blocks may still build side by side.

## Results

From ORFS's final report (`6_report.json`) and the route log of `make block`, run of 2026-12-20,
and signoff's `routed` check in `signoff run signoff/orvet_core.toml` of the same day. The table
gives `block/core`; `block/full` with HVTMRDFF is below.

| figure | block/core |
|---|---|
| core area | 1285.20 um2 |
| cells | 34: 10 HVINV_X1, 2 HVDLAT, 2 HVDFFR, 1 HVMAJ3, 2 HVTIE, 17 HVTAP; and 201 HVFILL |
| utilisation | 52.7% (cell area 677.38 um2 over the core, fill excluded) |
| logic cell area | 471.74 um2, 36.7% of the core |
| wire | 502 um (274 um Metal2, 227 um Metal3), 82 vias |
| detailed routing | no violation after the first iteration |
| pin access | every one of 43 cell pins reached by a via access point (142 in all), none planar, none without access |
| slack at typ | setup 9.98 ns (an input to a latch, 10 ns before `capture` opens), hold 0.24 ns (the flip-flop to flip-flop path of the alarm register, `clk` reaching both CLK pins as a plain net); no slew, capacitance, fanout or antenna violation |
| signoff routed | DRC: no violation; LVS: 140 devices match |
| ORFS wall time | 51 s (core) and 44 s (full), one after the other, 2 cores each; 109 s and 105 s in `.ci/run` of the same day, beside the characterisation |

The router gave no warning about pin access or off-track pins. Its only warnings are DRT-0349 (the
kit's technology LEF has `LEF58_ENCLOSURE` without a cut class) and GRT-0246 (no antenna diode
cell). Elsewhere in the flow, STA-0450 says that the virtual clock cannot be propagated, and
FLW-0010 that ORFS leaves the SDC's clock periods as written because there are two clocks; both are
expected of this SDC.

The block GDS differs from run to run only in the dates of its library and structure records; the
DEF and the database are the same.

### block/full with HVTMRDFF, run of 2026-12-21

`make -j2 build/block/full/6_final.odb` on 2026-12-21 (2 cores for ORFS), with the committed LEF
and Liberty, and `signoff run signoff/orvet.toml --only routed` on its result:

| figure | block/full |
|---|---|
| core area | 3175.20 um2 |
| cells | 44: 10 HVINV_X1, 2 HVDLAT, 2 HVDFFR, 1 HVTMRDFF, 1 HVMAJ3, 2 HVTIE, 26 HVTAP; and 647 HVFILL |
| utilisation | 38.4% (cell area 1218.67 um2 over the core, taps included, fill excluded) |
| HVTMRDFF | FIRM at (24.00, 18.90) um, R0, after detailed placement; taps abut it at 22.08 and 92.64 um |
| farthest Activ from a tie | 13.10 um in HVTMRDFF's row; at most 16.94 um in any row (`block/check_tmr.tcl`) |
| wire | 613 um (294 um Metal2, 319 um Metal3), 89 vias |
| detailed routing | no violation; no antenna violation |
| slack at typ | setup 9.98 ns, hold 0.23 ns; no slew, capacitance or fanout violation (`block/check_timing.tcl`) |
| fill gap | one HVFILL between `u_gap_l` and `u_gap_r` (`block/check_gap.tcl`) |
| signoff routed | DRC (the kit's KLayout deck, its extra rules with LU.a, LU.c and LU.d included; its log names no LU.b): no violation; LVS: 291 devices match uniquely (netgen); every drawn cell used, HVTMRDFF included. The three items of HVBUF_X2, HVINV_X4 and HVSETF fail, as they are not drawn yet |
| ORFS wall time | 64 s, 2 cores (62.7 s user and 10.9 s system CPU); 79 s before the slice was folded into the top, with the same cells, wire and slack |

#### HVTMRDFF's pin access

HVTMRDFF's inputs join the three copies through Metal2 risers and a Metal3 track
(`doc/cells.md`, HVTMRDFF). With those shapes in the LEF PORT of CLK, D and RESET_B, the first
runs of 2026-12-21 (a trial with a stand-in Liberty, then `make -j2 build/block/full/6_final.odb`
with the real one) stayed in OpenROAD's pin access during global routing (DRT-0165, after
"Complete 49 pins") and were stopped after 30 min 55 s and 29 min 39 s wall, all on one thread.
OpenROAD's `pin_access` alone (one thread), on one HVTMRDFF and one HVINV_X1 on this floorplan,
with the shapes of CLK, D and RESET_B split between PORT and OBS in several ways:

| shapes left in the PORT of CLK, D and RESET_B | pin access |
|---|---|
| GatPoly, Metal1, Metal2, Metal3 | not ended after 240 s |
| Metal3 alone (a LEF written with `-toplayer`) | not ended after 240 s |
| Metal1, Metal2, Metal3 | not ended after 90 s |
| GatPoly, Metal1, Metal2 | not ended after 90 s |
| Metal1, Metal2 | not ended after 120 s |
| GatPoly, Metal1 | 8.5 s |
| Metal1 | 12 s |

The committed LEF therefore keeps GatPoly and Metal1 in those PORTs and puts the risers and tracks
in OBS (`port_layers` in `tech/draw.tcl`, `tests/lef_ports.test`), as the run above used.
