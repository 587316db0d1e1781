Review table
============

One row per case that held. DR-1 to DR-14 are the design review of the plan and DR-15 to DR-18
its second review, numbered as in the plan's review. RB-1 to RB-13 come from one reviewer of the
routed block, who was given the requirements of that issue and sections 3, 8 and 9 of the plan,
worked in a copy of the repository with small ORFS designs of its own (RB-3 and RB-4 used the kit's
1.2 V cells in place of registers that orvet_hv does not have yet) and ran no ``signoff``.

C-1 to C-4 were found while HVDLAT and HVMAJ3 were built and signed off, C-5 and C-6 while HVDFFR
was built, C-7 to C-10 while the constraints were moved to 10% push-out, C-11 to C-13 while HVTMRDFF was built, W-1 to W-5 while QA.RATIO and the write sweep were built, W-6 while the sg13_lv sweep was
built, S-1 to S-4 while the strike
study was built, C-14 and V-1 to V-3 while QA.VOTER and the ``tmr_strike`` bench were built. DR-19 to DR-23 are the plan's
review of the QA and strike work, DR-24 and DR-28 its review of QA run over the kit's cells and over
cells of another library, DR-25, DR-29, DR-33 and DR-34 its review of characterisation and of CI's
budget, DR-26, DR-27, DR-30 and DR-31 its review of the triplicated flip-flop. RQ-1 to RQ-10 come from one reviewer of ``qa/``, who was given the
requirements of that issue, sections 6.1, 6.2 and 6.7 of the plan, the rows DR-1, DR-4, DR-16,
DR-19, DR-20 and DR-22, and ``doc/rules.md``, ran ``qa/qa.tcl`` on small netlists of its own and
did not read the source; its netlists are in ``tests/cases/qa/review/``.

Runs named here are of 2026-12-19, and those of W-1 to W-6, S-1 to S-4, C-7 to C-9 and DR-24 to
DR-34 of 2026-12-20 unless they name their day. A part that is not built
is covered by its ``signoff/pending`` row, named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - DR-1
     - Storage nodes found as "every path to a rail is clock-gated" miss a node with a reset
       pull-up, the X_b net of every loop and a clocked-NAND2 feedback.
     - high
     - Loops traced gate to output; every net on a loop is a storage node; asynchronous controls
       inactive; clocked INV, NAND2 and NOR2 recognised; node counts per cell.
     - ``qa/tests/qa.test`` (nodes-reset-pullup, stack-nand2, stack-nand2-swapped, stack-c2mos);
       ``qa/tests/nodes.test`` against ``tests/cases/qa/nodes.tsv`` (7 own and 16 kit cells,
       ``sg13g2_dfrbp_1`` among them); the ``[[fault]]`` ``hvdffr_master_nand2_swapped``.
   * - DR-2
     - A node struck while its latch is transparent never flips, and the bisection reports its
       upper bound as Qcrit.
     - high
     - Strikes only in the opaque phase, 1 ns after the closing edge; both bracket ends simulated
       first; ``> Qmax`` fails and an upset at Qmin is an error.
     - The ``[[fault]]`` ``strike_cannot_flip`` (``make strike-check`` fails with ``> Qmax``);
       ``seu/tests/test_strikes.py`` (bisect-simulates-both-ends-first, flip-at-qmin,
       no-flip-at-qmax); ``make strikes`` (``doc/studies.md``). The ``tmr_strike`` bench strikes
       each HVTMRDFF node 1 ns after the edge that closes its loop and prints ``voted_flips``,
       ``copies_not_flipped`` and ``others_flipped``: 0, 0 and 0 at both corners in
       ``signoff sim signoff/orvet.toml tmr_strike`` of 2026-12-21. The same patch as the
       ``[[fault]]`` ``tmr_strike_cannot_flip`` fails ``tmr_strikes_landed`` with 24 strikes a corner
       (``signoff run --only faults`` of 2026-12-21, that fault alone).
   * - DR-3
     - The redundancy DRC exits 0 with markers, and Yosys merges a triplicated register written in
       RTL into one flop, which reads as clean.
     - high
     - Non-zero exit on any marker, missing GDS or key, or a copy count other than 3; HVTMRDFF
       instantiated by name.
     - Pending ``plan:part:drc``, ``plan:fault:orv_copy_inside``, ``plan:fault:orv_two_copies``,
       ``plan:fault:orv_missing_key``.
   * - DR-4
     - A campaign case counts as caught when the clean cell already has the finding.
     - high
     - Clean run first, 0 findings; caught means a new finding of the named rule at the named node;
       build errors are misses.
     - The spec row ``qa_clean`` (0 findings on every clean own cell, bench ``qa_own``) and ``make
       qa``, which fails on any finding; each QA ``[[fault]]`` counts only where it turns that
       passing row into a failing one. The campaign is pending: ``plan:fault:campaign_clean_finding``,
       ``plan:fault:campaign_bad_patch``, ``orvet:spec:campaign_*``.
   * - DR-5
     - The write sweep's last corner wins, and QA has already run on the committed limit.
     - high
     - Studies are make targets over all corners before QA and DRC; least ratio and greatest
       spacing; limits files compared by ``[[rebuilt]]``.
     - Write sweep: ``make limits`` runs every corner and both written values in one driver and
       writes nothing unless all of them ran (``benches/tests/test_write_sweep.py``:
       test_least_whatever_the_order, unequal values in both orders; test_main_bracket_failure_writes_nothing);
       ``make test`` runs it beside the unit tests, before ``make qa``; ``[[rebuilt]]`` of
       ``qa/limits.tcl`` and ``doc/write_sweep.svg`` in ``signoff/orvet.toml``. Spacing study and
       ``drc/limits.json``: pending ``plan:part:seu``, ``plan:part:drc``.
   * - DR-6
     - A one-site HVFILL between two hv cells leaves a ThickGateOx gap under TGO.e.
     - high
     - ``MASKHINTS_THKOX`` and ``MASKHINTS_PSD`` across the full width of every row cell.
     - ``tests/row.test`` (row-dr6); signoff abutment; ``block/core`` and ``block/full`` with the
       one-site gap (``tests/gap.test``), routed DRC clean; ``[[fault]]`` ``hvfill_no_thkox_block``
       caught. ``[[fault]]`` ``hvfill_no_thkox`` stands in pending ``orvet*:faults:hvfill_no_thkox``.
   * - DR-7
     - HVTMRDFF's middle copy lies over 20 um from a tie (LU.a, LU.b).
     - high
     - Ties at both ends and between the copies; every Activ lies within 13.10 um of a tie inside the
       cell (``doc/cells.md``, HVTMRDFF).
     - ``signoff run signoff/orvet.toml --only drawn`` of 2026-12-21: HVTMRDFF's drc item (the cell
       between taps) passed.
   * - DR-8
     - With every cell listed, a real DRC error in the first-set block reads SIGNOFF OPEN.
     - high
     - Two configurations with their own locked limits; CI runs both.
     - ``make test`` runs ``orvet_core`` before ``orvet``; ``.ci/run`` prints both verdicts.
   * - DR-9
     - The campaign runs ``make`` in each patched copy: 40 to 100 CPU hours.
     - medium
     - ``make campaign-case`` in a hard-linked copy.
     - Pending ``plan:fault:campaign``.
   * - DR-10
     - A ``[[fault]]`` whose build is ``make`` repeats the whole build.
     - medium
     - Fault entries build only what their patch touches.
     - Pending ``plan:fault:campaign``.
   * - DR-11
     - Kit-like grids and 13-step searches from scratch: near 8 CPU hours a landing.
     - medium
     - 5 x 5 delay and 3 x 3 constraint tables, bisection from the neighbouring point, one thread a
       run.
     - ``make lib``; ``.ci/run`` prints characterisation CPU minutes against 60. HVDLAT's
       setup, hold and pulse width: ``char/tests/test_constraint.py``, ``char/tests/test_latch.py``;
       signoff liberty and arcs pass for HVDLAT at both corners.
   * - DR-12
     - One chain of every stage: about 90 minutes on 8 cores.
     - medium
     - Block and QA read committed views; one job pool; CPU minutes per target printed.
     - ``.ci/run`` prints ``make cpu`` and each block's wall time; QA: pending ``plan:part:qa``.
   * - DR-13
     - HVTMRDFF strikes from scratch, and the survival test run twice.
     - medium
     - Survival only as the ``tmr_strike`` bench (``seu/tmr_strike.py``), 24 strikes a corner and
       4 runs without a strike; no HVTMRDFF search but one node a corner, on HVDFFR's bracket
       (DR-23, DR-34).
     - ``signoff sim signoff/orvet.toml tmr_strike`` of 2026-12-21: 28 ngspice runs a corner, 1.66
       and 1.60 CPU min (``build/cpu.tsv``, ``tmr-strike``); ``make strikes`` of 2026-12-21: 15 runs
       a corner in HVTMRDFF, 0.65 and 0.67 CPU min, the study 9.87 CPU min in all.
   * - DR-14
     - The kit platform's ``make_tracks.tcl`` swaps the Metal1 and Metal2 pitches of the pin grid.
     - high
     - ``MAKE_TRACKS`` of the overlay is generated from ``tech/row.tcl``.
     - ``[[rebuilt]]`` of ``tech/make_tracks.tcl``; ``[[fault]]`` ``tracks_swapped``; ``.ci/run``
       on a clean clone of 509c31f: both blocks routed, no off-track or pin-access warning.
   * - DR-15
     - HVDFFR with RESET_B = 0, D = 1 and the clock running: Q pulses to 2.96 V for 0.16 ns.
     - high
     - The master's input stage is a NAND2 of D and RESET_B (0.009 V on Q in the schematic deck),
       drawn so in HVDFFR.
     - ``tests/cases/review2/dffr_clear_pulse.sp`` (``make cases``); the bench
       ``benches/dffr_clear.sp`` of both signoff configurations, on the extracted netlist at both
       corners, with spec rows ``dffr_clear_q_peak`` (under 10% of VDD) and ``dffr_clear_release``;
       the ``[[fault]]`` ``dffr_input_inverter`` (the plain input inverter restored in schematic and
       layout) must fail ``dffr_clear_q_peak``; ``tests/clear_bench.test`` for the bench's measures.
   * - DR-16
     - HVDLAT with its feedback phases swapped: x floats while GATE = 0, yet lies on a loop, so
       QA.STATIC exempts it.
     - high
     - QA.STATIC flags every net that is dynamic in any phase, loop or not (``doc/rules.md``).
     - ``qa/tests/qa.test`` (static-phases); the ``[[fault]]`` ``hvdlat_feedback_phases``.
   * - DR-17
     - ORV.a measured from the channel passes drains 0.60 um inside the limit.
     - medium
     - ORV.a measures source/drain Activ to source/drain Activ (``doc/rules.md``).
     - Pending ``plan:case:orv_a_drain``.
   * - DR-18
     - The short-strike cross-check against C * VM is off by about 2 (31.1 fC is 1.81 C * VM).
     - medium
     - The cross-check uses each node's flip voltage (``doc/studies.md``).
     - ``make strikes`` prints the cross-check on HVDLAT's ``x`` at both stored values (typ): 1.232
       holds, 1.283 is the listed miss S-1; ``seu/tests/test_strikes.py`` (flip-voltage tests,
       crosscheck-just-inside-and-past); ``tests/cases/review2/cvm_crosscheck.sp``.
   * - DR-19
     - HVDLAT with its feedback removed: a node count unlike the clean one was exit 2, so QA.STATIC's
       finding became a crash; a swapped stack was no clocked stage at all.
     - high
     - Node counts are checked on the clean build only; a clocked stage is any stage that some
       clock phase and data value leave undriven, its stacks judged in either order.
     - ``qa/tests/qa.test`` (static-no-feedback, stack-past, stack-one-side);
       ``qa/tests/nodes.test``; the ``[[fault]]`` entries ``hvdlat_feedback_removed`` and
       ``hvdlat_feedback_swapped``.
   * - DR-20
     - HVTIE's diode-connected devices read as one-net loops and floating nets: 2 findings on a
       clean cell.
     - high
     - A diode-connected device is a DC tie of its net to its rail, and no stage (narrowed by RQ-5).
     - ``qa/tests/qa.test`` (nodes-tie); ``nodes.test`` (HVTIE, 0 nodes); ``make qa`` (HVTIE, 0
       findings).
   * - DR-21
     - The strike cross-check took C from the ``C`` lines, a quarter of the node's capacitance.
     - medium
     - The reader keeps ``C`` lines as wiring only; total C is measured by AC at the held state.
     - ``make strikes``: C of every node in ``reports/qcrit.md`` (``x`` 9.42 fF against 3.0 fF of
       ``C`` lines); V_flip by ``.ic`` without ``uic`` after five monotonic starts; S-1.
   * - DR-22
     - ``make campaign-case`` hard-linked build outputs, and as a ``[[fault]]`` build applied its
       patch a second time.
     - high
     - ``make cell-check CELL=...`` rebuilds one cell's layout, extraction and QA report in place
       and is the build of every QA ``[[fault]]``.
     - The five QA ``[[fault]]`` entries of ``signoff/orvet.toml``; the campaign is pending
       (``plan:fault:campaign``).
   * - DR-23
     - HVTMRDFF's critical charge judged at the voted Q: no upset is ever seen.
     - high
     - An upset is judged at the struck latch's own output.
     - ``seu/nodes.tcl`` judges HVDFFR's master at ``s``, where it writes the slave, and the
       slave at Q (``seu/tests/nodes.test``, flop). ``make strikes`` of 2026-12-21 searches
       HVTMRDFF's ``x2_m`` holding 0, judged at ``x2_s``: 78.98 fC at typ and 54.09 fC at slow against
       HVDFFR's ``m``, 78.98 and 53.29 fC (ratios 1.000 and 1.015, within the 5% of
       ``seu/strikes.py``; ``reports/qcrit.md``); ``seu/tests/test_tmr_strike.py`` (inside just
       inside and past the tolerance).
   * - DR-24
     - ``sg13g2_dlhq_1``, write of 1: QA.RATIO set the forward C2MOS PMOS X1 (gate ``gate_b``)
       against the feedback NMOS X0 (gate ``gate_b``) and flagged 1.103 over 0.888. One net gates
       both, so they are never on together in a steady clock state. The kit report held 25 such
       findings, at least one in each of the 16 cells.
     - high
     - QA.RATIO judges a feedback only against a forward path that conducts with it in one clock
       phase, the phases read from the traced polarity of the clock nets. A feedback clocked
       opposite to its writer has its ratio printed as not judged, with the clock states of both
       sides, and is no finding.
     - ``qa/tests/ratio.test`` (phase-opposite, phase-same, phase-one-net, phase-two-nets,
       ratio0-inside to ratio1-past on an unclocked feedback, ratio-fight-named); the ``[[fault]]``
       ``hvdlat_feedback_unclocked``; ``reports/qa-sg13g2-stdcell.md`` regenerated.
   * - DR-28
     - A negative-edge flop whose clock pin is ``CLK_N``: the finder traced no clock, found the four
       storage nodes, and with no clock phase QA.STACK and QA.STATIC had nothing to judge, so the
       cell passed.
     - high
     - ``CLK_N`` is a clock pin. In a cell with storage loops and none of the four clock pins, each
       input pin and each data root off the loops is traced as a clock in turn, and a stage onto a
       storage node that it clocks, or a pass onto one that it gates, stops QA with exit 2, naming
       the net and the gated devices. A latch clocked through a NAND2 clock gate in a cell with a
       ``CLK`` pin is still judged with data-gated stages, a listed miss.
     - ``qa/tests/qa.test`` (clock-clk-n: HVDFFR's schematic on ``CLK_N`` gives HVDFFR's report;
       clock-untraced, clock-untraced-pass and clock-untraced-internal: exit 2; clock-keeper and
       clock-static-latch: loops with no gated write, no error); ``tests/cases/qa/misses.tsv``
       (``gated_clock_swapped.spice``).
   * - DR-25
     - HVDFFR's setup in Liberty was the captured edge: at setup + 1 ps CLK to Q was 452 ps against
       252 ps (C-5), so a block timed with the Liberty met setup while the flop's delay was 200 ps
       longer.
     - high
     - Setup, hold, recovery and pulse widths are taken where the output's delay is at most 10% over
       its reference, a run with 2 ns between its edges (``char/constraints.py``,
       ``doc/characterisation.md``). HVDFFR's setup of D rising at its first entry went from 81.1 to
       108.0 ps at typ and from 135.4 to 179.9 ps at slow, its hold of D rising from -80.6 to
       -74.8 ps at typ (``make lib`` of 2026-12-21).
     - ``char/tests/test_pushout_deck.py`` (decks written apart from the characteriser, slow corner,
       first entry): HVDFFR 411.93 ps at the setup against 411.38 ps, 1.1 times its 373.98 ps
       reference, within the 1 ps allowed, and 414.22 ps 2 ps shorter (run of 2026-12-21); the
       one-point tests of ``char/tests/test_flop.py``.
   * - DR-29
     - CI on a clean clone of 854c54a took 35.5 min wall: characterisation 48.0 CPU min and signoff
       154 CPU min, most of it two fault copies that each characterised every cell again. HVTMRDFF
       characterised the same way would add two to three times HVDFFR's time in CI and in each copy.
     - high
     - ``char_rise_fall_swapped`` builds with ``make lib-cells CELLS=HVINV_X1``: HVINV_X1 is
       characterised afresh into the committed Liberty (``characterise.py --into lib``) and every other
       cell is kept byte for byte, so ``arcs`` fails on that cell for the swap alone. Its ``fails``
       names ``arcs:HVINV_X1/*``, so the copy runs HVINV_X1's arcs items alone: with the whole
       check, the copy took 564 s of orvet's 679 s faults group in CI on a clean clone of da1228f
       (the arcs of every cell, HVTMRDFF's included, on one thread, 548 s).
       ``make check-constraints`` searches HVDLAT and HVDFFR on their first grid point only. CI
       prints each signoff run's faults group time.
     - ``make lib-cells CELLS=HVINV_X1``: 0.37 CPU min, both Liberty files byte-identical to ``lib/``
       (2026-12-20); ``make check-constraints``: 3.55 CPU min (2026-12-21);
       ``char/tests/test_characterise.py`` (into-tests); CI's printed faults group time and wall
       time; a one-fault run of ``char_rise_fall_swapped`` in ``signoff/orvet.toml`` on 2026-12-21:
       caught, its arcs run 3 s for 18 items.
   * - DR-33
     - Push-out taken on clock-to-output for every constraint: HVDLAT's setup with D far from the
       closing edge has Q following D long before GATE falls, so a GATE-to-Q measure fails; HVDLAT's
       hold and HVDFFR's removal move no output at all.
     - high
     - Each check is judged on the output event it governs (``Trial.event``, ``t_event``): CLK to Q for
       the flop's setup, hold and recovery and its clock pulses, RESET_B to Q for its clear pulse, D
       to Q for the latch's setup, GATE to Q for its pulse. A latch's hold and a flop's removal are
       judged on the level alone (within 10% of VDD). A reference run that does not reach its level
       stops the characterisation.
     - ``char/tests/test_constraint.py`` and ``test_flop.py`` (checks-are-judged-on-the-output-they-move,
       the delay-limit edge, the stuck latch's reference); ``char/tests/test_pushout_deck.py``: HVDLAT
       227.52 ps at its slow setup against 227.69 ps, 1.1 times its 206.99 ps reference, and
       229.00 ps 2 ps shorter (run of 2026-12-21).
   * - DR-34
     - Budgets: HVTMRDFF's runs take about 2.8 times HVDFFR's, about 40 CPU min at both corners,
       past a ceiling of 60 shared with ten other cells. Neighbouring table points differ by 34 to
       280 ps, so a narrow starting bracket rarely holds.
     - medium
     - Each run is placed by the ITP method on the logarithm of the push-out, at most one run past
       bisection. A point with three neighbours found around one corner starts from the value they
       predict with a half-width of 12.8 ps, widening as before (their error: median 9.6 ps, 90% under
       36 ps). A run whose output has not crossed by its deadline stops when it crosses. CI prints
       runs, CPU minutes and search runs a point for each cell. The characterisation ceiling is 90
       CPU min. HVTMRDFF's budget, stated before its first full run: 999 and 1008 runs at 1.99 and
       1.87 CPU s a run (3.08 and 3.16 times HVDFFR's), 64.7 CPU min, 76 scaled to ``make lib``'s
       load. Not met: its run took 76.7 CPU min against the 45 asked, and the library about 118
       against 90 (``plan:budget:characterisation`` in ``signoff/pending``; the cuts weighed are in
       ``doc/characterisation.md``).
     - ``make lib-cells CELLS=HVTMRDFF`` of 2026-12-21: 1012 and 961 runs, 38.97 and 37.59 CPU min,
       12.4 and 11.7 runs a search point. CI on clean clones of da1228f and ce8d66c: HVTMRDFF 77.4
       and 63.0 CPU min, characterisation 123.5 and 99.7, wall 2397 s and 1750 s.
       HVTMRDFF's critical charge: one node a corner (DR-23), 0.65 and 0.67 CPU min in ``make
       strikes``; the ``tmr_strike`` bench 1.66 and 1.60 CPU min. CI prints both (``.ci/run``): on a
       clean clone of 8647e60 the bench 3.38 CPU min, the studies 13.99 of their 30, wall 1715 s.
       CI's printed table (``.ci/run``); ``make lib`` of 2026-12-21 on 8 cores, alone: 48.35 CPU min,
       12.2 to 13.0 runs a search point with the reference runs, against 14.2 before
       (``doc/characterisation.md``, CPU time). CI on a clean clone of 07b3516: 50.34 CPU min, past
       the 48 measured on 854c54a, with HVMAJ3's unchanged arcs 16% slower than in c7093b3's CI;
       22.7 min wall.
   * - DR-26
     - Three copies sharing one pair of clock-phase buffers: a strike on the shared ``cp`` node
       clocks all three at once, and with D unlike Q all three take D, so Q changes though no
       storage node was struck.
     - high
     - Each copy is HVDFFR's circuit whole, with its own clock buffers and input NAND2; the copies
       share only the pins and the rails, and each voter input is a different copy's Q
       (``doc/cells.md``, HVTMRDFF).
     - ``make qa``: ``build/qa/HVTMRDFF.txt`` prints six clock nets, ``x1_cn`` to ``x3_cp``, and
       twelve storage nodes, each copy's four on its own two loops; ``qa/tests/nodes.test`` holds
       them (``tests/cases/qa/nodes.tsv``).
   * - DR-31
     - HVTMRDFF in ``block/full``: the tap step puts an HVTAP every 36.00 um in every row, and three
       copies, two gaps and the voter need about 69 um, so no row has a legal span for it.
     - high
     - HVTMRDFF is self-tied and is placed FIRM before tapcell (``block/place_tmr.tcl``,
       ``PRE_TAPCELL_TCL``); OpenROAD's tapcell leaves the span of a fixed instance free and moves a
       tap across its edge to abut it. ``block/check_tmr.tcl`` stops the flow unless the instance
       is still in place with no HVTAP over it and every row's Activ lies within LU.a of a tie.
     - ``tests/tmr.test``; ``make -j2 build/block/full/6_final.odb`` of 2026-12-21: HVTMRDFF FIRM at
       (24.00, 18.90) um, the farthest Activ 13.10 um from a tie in its row, routed with no
       violation; ``signoff run signoff/orvet.toml --only routed`` of 2026-12-21: DRC (LU.a
       included) and LVS pass, HVTMRDFF used.
   * - DR-27
     - QA.VOTER as "two inputs traced to one storage loop": inputs from copy 1's master (through an
       inverter) and copy 1's slave reach two loops and pass, though a strike on copy 1 moves both.
     - high
     - A copy is the set of loops joined by a clocked stage or clock-gated pass that carries one
       loop's value into another; positions must reach three distinct copies
       (``qa/structure.tcl``, ``copies_of``; ``doc/rules.md``, QA.VOTER).
     - ``qa/tests/voter.test`` (voter-master-and-slave, voter-one-slave-two-nets); the copies of
       every own and kit cell in ``tests/cases/qa/nodes.tsv`` (``qa/tests/nodes.test``): one a
       flip-flop or latch, three in HVTMRDFF.
   * - DR-30
     - The brief's voter fault, input B moved from copy 2's Q to copy 1's: with a majority stage
       found only when three distinct nets drive it, the voter became a static gate that no rule
       read. B on copy 1's Q_N fails the same way. No functional simulation helps, since
       MAJ(a, a, c) = a.
     - high
     - The majority stage is recognised by its devices, each position traced on its own; a cell of
       two or more copies with no majority stage is a finding.
     - The ``[[fault]]`` ``tmr_voter_input`` (``make cell-check CELL=HVTMRDFF``, ``fails =
       "spec:qa_clean"``); on the patched copy ``signoff run --only drc,lvs`` passed HVTMRDFF and QA
       gave ``QA.VOTER xv_yb positions q1 (at x1_s) and q1 (at x1_s) reach one copy``.
       ``qa/tests/voter.test`` (voter-one-net, voter-one-net-other-order, voter-q-and-qn,
       voter-tied, voter-not-majority).
   * - RB-1
     - ``make -j2 block`` stops: ORFS's sub-make joins the job server and is not safe in parallel.
     - high
     - ORFS runs with ``-j1`` inside the block recipe.
     - ``make -j2 block`` built both blocks in 32 s; ``.ci/run`` runs ``make -j$(nproc) test``.
   * - RB-2
     - ``no_buffer.tcl`` went on whatever the libraries held.
     - medium
     - Only when the error is exactly the code and no library holds a buffer.
     - ``tests/no_buffer.test``.
   * - RB-3
     - A clock with many sinks gets no tree, and a fixed input slew in the SDC hid its load.
     - medium; high once HVDFFR joins
     - Inputs driven by HVINV_X1; ``block/check_timing.tcl`` stops the flow on negative slack or
       any slew, capacitance, fanout or antenna violation. No tree until there is a buffer.
     - ``tests/timing.test``; block runs (with two HVDFFR on ``clk`` since 2026-12-20: no slew
       violation, hold slack 0.24 ns); pending ``plan:part:block_buffering``.
   * - RB-4
     - ``REMOVE_ABC_BUFFERS`` would delete a buffer placed by hand.
     - medium
     - Dropped; the floorplan runs ``repair_timing`` under ``no_buffer.tcl``.
     - Block logs; signoff routed fails a block that lacks a listed cell.
   * - RB-5
     - The README's example with RTL stops in synthesis with no word of the cause.
     - medium
     - The example gives ``SYNTH_NETLIST_FILES``; the overlay stops when it is empty.
     - ``tests/overlay.test`` (overlay-no-netlist).
   * - RB-6
     - The overlay replaced a design's ``DONT_USE_CELLS``, fill, tie and ``LIB_FILES``.
     - low
     - ``DONT_USE_CELLS`` adds to the design's; the others are defaults.
     - ``tests/overlay.test`` (overlay-user-dont-use, overlay-user-tie).
   * - RB-7
     - Tie repair split each HVTIE into one per output.
     - low
     - ``SKIP_REPAIR_TIE_FANOUT`` defaults to 1.
     - ``tests/overlay.test`` (overlay-defaults).
   * - RB-8
     - The gap pair placed on a tap failed only at detailed placement.
     - low
     - ``orvet::gap::place`` stops at once and names the tap.
     - ``tests/gap.test`` (gap-overlap-*).
   * - RB-9
     - The post-placement repair hook never ran (ORFS has no step 3_6).
     - low
     - Hook dropped; ``doc/block.md`` names floorplan, resize and CTS.
     - Block logs.
   * - RB-10
     - A failed rebuild left the last run's database in ``build/block/NAME``.
     - low
     - The recipe removes the outputs first.
     - None beyond the recipe.
   * - RB-11
     - The overlay's KLayout technology named its layer map by full path.
     - low
     - The map goes to the GDS merge as ``GDS_LAYER_MAP`` under ``PLATFORM_DIR``.
     - ``tests/overlay.test`` (overlay-moved).
   * - RB-12
     - The block GDS differs between runs in its record dates.
     - low
     - None: the block GDS is never committed or compared.
     - None.
   * - RB-13
     - Antennas were checked by nothing that could fail.
     - low
     - ``check_antennas`` in ``block/check_timing.tcl``.
     - ``tests/timing.test`` (timing-antennas).
   * - RQ-1
     - A feedback of an unclocked PMOS keeper and a clocked NMOS stack, the stack swapped: the stage
       had an unclocked path, was taken as unclocked and got no QA.STACK finding.
     - high
     - A stage is clocked when some phase and data value leave it undriven.
     - ``qa/tests/qa.test`` (review-half-keeper).
   * - RQ-2
     - A clock inverter with two series NMOS was not an inverter, so its output was not traced as a
       clock and the swapped feedback got no finding.
     - high
     - An inverter is found from its channel paths, fingers and stacks included.
     - ``qa/tests/qa.test`` (review-stacked-clock-inverter).
   * - RQ-3
     - A loop closed through a transmission gate from the pin Q was not found, so neither Q (a
       storage node that is a pin) nor x (reaching Q through channels) got QA.ISOLATE.
     - high
     - A driven net leads through a conducting pass to its other end in the loop graph.
     - ``qa/tests/qa.test`` (review-tg-feedback-from-pin).
   * - RQ-4
     - A transmission-gate feedback from a net that also drives the output: no storage node found.
     - medium
     - As RQ-3.
     - ``qa/tests/qa.test`` (review-tg-feedback).
   * - RQ-5
     - A diode-connected NMOS toward VDD or PMOS toward VSS was taken as a tie, so a floating net
       passed QA.STATIC.
     - medium
     - A diode ties its net only toward the rail it conducts to; otherwise it is removed.
     - ``qa/tests/qa.test`` (review-diode-wrong-way).
   * - RQ-6
     - A storage node joined to a stack node by a device that RESET_B turns on was named after
       whichever net the extractor wrote first (m or mn1).
     - medium
     - A joined net keeps a rail's, then a port's, then a gate net's name, then the least.
     - ``qa/tests/qa.test`` (review-node-name).
   * - RQ-7
     - A toggle flip-flop (Q_N to the master's input) made one loop of master and slave and a
       storage node and QA.ISOLATE finding of the pin Q_N.
     - medium
     - Loops are found in each clock phase apart.
     - ``qa/tests/qa.test`` (review-toggle).
   * - RQ-8
     - A DICE latch: every node is reported dynamic for combinations of the four nodes that the
       latch never holds.
     - medium
     - None yet: the data roots are independent in the phase analysis; the states of a loop would
       have to be found first. No own or kit cell is affected.
     - Listed miss in ``tests/cases/qa/misses.tsv`` (``make qa-misses``, printed by CI).
   * - RQ-9
     - A second device of the same name, and ``.ends`` naming another cell, were read.
     - low
     - Both stop QA with exit 2. An empty ``.subckt`` is still read, because HVFILL and HVTAP have
       no device.
     - ``qa/tests/qa.test`` (review-reader).
   * - RQ-10
     - Names of stages only: a SET_B clocked NOR2 printed as clocked INV, an NMOS-only pass latch's
       input as a C2MOS forward stage.
     - low
     - None: no rule reads the names.
     - None.
   * - C-1
     - HVMAJ3's tables took the slowest delay and the slowest slew of its side states apart, so a
       slew came from another state than its delay: B to Y rise slew 8% off signoff's run of the
       slowest state.
     - medium
     - Delay and slew both from the side state with the slowest delay.
     - ``char/tests/test_characterise.py`` (test_slew_is_that_of_the_slowest_side_state); signoff
       arcs passes HVMAJ3 at both corners.
   * - C-2
     - In signoff's fault copies ``nproc`` gave 1, as it honours the ``OMP_NUM_THREADS=1`` that
       signoff sets, so the characterisation of ``char_rise_fall_swapped`` ran one deck at a time:
       588 s of faults in ``orvet_core``.
     - low
     - The job count of ``make lib`` is ``nproc`` without the OpenMP variables; each ngspice run
       keeps one thread.
     - ``signoff run signoff/orvet.toml``: faults 131 s.
   * - C-3
     - Several of HVDLAT's constraints lie within a few ps of zero (setup, D falling, at GATE 0.5 ns
       and D 0.04 ns: 3.0 ps at typ), where signoff's run 30% short of the value moves it by 1 ps or
       less and may not disturb the cell.
     - low
     - None: the search resolves 0.1 ps, and our own test holds each value and one step short at
       one grid point; signoff chose other points in its runs.
     - ``char/tests/test_latch.py`` at grid point (0, 0); the near-zero points are not judged by
       a run of their own.
   * - C-4
     - HVDLAT's Liberty gives internal power only with the arcs that switch Q. A GATE edge that leaves
       Q unchanged (GATE falling, or rising onto the stored value) draws the energy of the GATE
       buffers, which no table holds, so a block's clock power is under-counted. The kit's
       ``sg13g2_dlhq_1`` has such power on its GATE and D pins.
     - medium
     - Pin-level power of GATE with D equal to the stored value (``D&Q``, ``!D&!Q``) and of D with
       GATE = 0 (``!GATE&!Q``, ``!GATE&Q``), from the same ``quiet_edges.sp`` runs as HVDFFR's. At
       typ, 0.04 ns, GATE's rise and fall with D = Q = 1 take 163.2 fJ (signoff arcs, run of
       2026-12-20).
     - ``char/tests/test_latch.py`` (quiet states, runs, power by state in both orders, an enable
       edge that moves Q fails, the committed Liberty read back); signoff ``arcs``
       ``HVDLAT/*/energy/GATE`` and ``energy/D``.
   * - C-5
     - HVDFFR's setup and hold (and recovery and removal) are found as the edge of the captured value,
       judged 2 to 4 ns after the last edge, so hold is about minus setup and the window in which D
       must be still is one search step. Near that edge the clock-to-Q delay grows: at typ, CLK and D
       on 0.04 ns, D rising 1 ps more than the Liberty's setup (81.1 ps) before CLK gives 452 ps from
       CLK to Q, 10 ps more 316 ps, 30 ps more 275 ps, against 252 ps with 250 ps more. STA at a
       setup slack of 0 therefore sees a clock-to-Q up to 200 ps longer than the table. The kit's
       ``sg13g2_dfrbp_1`` has setup plus hold of about 57 ps at the same kind of point.
     - medium
     - Constraints at 10% push-out over a reference run at each table point (DR-25, DR-33). At that
       point setup is now 108.0 ps and hold -74.8 ps. The setup of D falling moved most, from 3.4 to
       130.7 ps at the first entry and by up to 438 ps at typ (``make lib`` of 2026-12-21), because
       CLK to Q of a captured 0 keeps a long tail while the master's write of 0 finishes (C-6).
     - ``tests/cases/char/hvdffr_pushout.sp`` (``make cases``); ``char/tests/test_pushout_deck.py``;
       the one-point tests of ``char/tests/test_flop.py``.
   * - C-6
     - In the clock overlap at CLK's fall, HVDFFR's master writes a 0 through its input NAND2's two
       series NMOS and the transmission gate against the clocked NAND2's PMOS pair, a drive ratio of
       about 1.4 by the sizing sketch, the weakest of the library (HVDLAT about 2).
     - low
     - QA.RATIO gives 0.708 at typ and 0.642 at slow for this write (feedback over write path),
       under the swept limit of 0.888, so the cell is kept as it is. The least CLK low pulse and the
       setup of D falling, measured on the layout, include this write.
     - ``make qa`` (``build/qa/HVDFFR.txt``, ``# ratio m``); ``char/`` (setup and CLK low pulse).
   * - C-7
     - The flip-flop's constraint runs cap the time step at 50 ps. At HVDFFR's slow setup of D rising
       (first entry) this puts the reference 1.8 ps above a run capped at 5, 2 or 1 ps (373.99 ps),
       so the setup found is about 0.5 ps too short: the deck written apart gives 411.93 ps at it
       against 411.38 ps (run of 2026-12-21).
     - low
     - None: the cross-check allows 1 ps of model noise and is met by 0.45 ps; a cap of 5 ps would
       make HVDFFR's searches several times longer.
     - ``char/tests/test_pushout_deck.py``.
   * - C-8
     - The latch's constraint runs cap the time step at 10 ps. Capped at 50 ps, as the flip-flop's
       are, HVDLAT's searches took half the CPU time but 84 values moved by a median of 1.9 ps and
       up to 11.7 ps (hold of D falling at typ, GATE 0.5 ns, D 4.0 ns).
     - low
     - The latch keeps its 10 ps cap.
     - HVDLAT characterised at both corners with each cap, run of 2026-12-20.
   * - C-9
     - HVDFFR's setup of D falling lies on the long tail of CLK to Q (C-5), so it moves with the
       reference run: at CLK and D 4.0 ns, a reference with 2 ns between its edges, in place of one
       with 2 ns more than both ramps (7 ns and 12 ns of data-to-clock time), moved it by 4.9 ps at
       typ and 5.1 ps at slow.
     - low
     - None: the reference has 2 ns from the end of one edge to the start of the other at every
       point, and the table says so.
     - ``make lib`` of 2026-12-20 before the change of the reference and of 2026-12-21 after it.
   * - C-10
     - Most of a constraint run's CPU time comes before its analysis: of 0.43 s for one HVDFFR step at
       typ, 0.19 s is ngspice reading the models and the netlist and setting up the devices (0.08 s
       of it the model library), the operating point 0.02 s. Each of the 12 to 14 runs of a search
       point pays it again, so fewer runs save less than their share.
     - medium
     - None. One ngspice process kept for each search, its sources altered between runs, would pay
       the reading once but not the device set-up and operating point of each ``tran``: on
       HVTMRDFF's setup deck (typ, D rising at 0.04 ns, run to its end) five ``tran`` runs in one
       process took 5.35 to 5.48 CPU s against 1.23 s for one, so about 15% a run is saved. Half of
       a constraint run's transient is the first pulse that stores the flip-flop's value (394 of
       815 iterations before 2.2 ns on the same deck).
     - ``ngspice -b`` on one step's deck with and without its analysis, run of 2026-12-21; the same
       deck with five ``alter``-and-``tran`` passes and stopped at 2.2 ns (``rusage all``), run of
       2026-12-21.
   * - C-11
     - HVTMRDFF's LEF written as the other cells' are (``lef write -toplayer``) gave CLK, D and
       RESET_B a PORT of their Metal3 fan-out track alone, and written without ``-toplayer`` a PORT
       of every layer. With Metal2 or Metal3 in those PORTs, OpenROAD's pin access in block/full's
       global routing did not end: stopped after 30 min 55 s and 29 min 39 s, and ``pin_access``
       alone had not ended after 90 to 240 s.
     - high
     - Magic writes the LEF without ``-toplayer`` and ``port_layers`` (``tech/draw.tcl``) moves every
       PORT shape that is not GatPoly or Metal1 into OBS, so the PORT holds the gates and Metal1
       bars of all three copies: ``pin_access`` 8.5 s. The other cells keep ``-toplayer`` and their
       LEF is unchanged.
     - ``tests/lef_ports.test``; ``make -j2 build/block/full/6_final.odb`` of 2026-12-21: 64 s wall,
       routed with no violation (``doc/block.md``); ``signoff run signoff/orvet.toml --only
       drawn`` (lef) of 2026-12-21.
   * - C-12
     - A transient on one of HVTMRDFF's pins reaches all three copies: a glitch on RESET_B from the
       cell that drives it clears them all, and a glitch on CLK while D differs from Q loads D into
       all three, so Q changes with no storage node struck.
     - medium
     - None in the cell. Inside HVTMRDFF the pins reach gates only, so no strike in the cell makes
       such a glitch; the drivers of CLK and RESET_B are the block's to harden. ``doc/cells.md``
       (HVTMRDFF) says so.
     - None: no bench strikes the cells that drive a pin.
   * - C-13
     - With HVTMRDFF in ``lib/``, the liberty check of ``signoff/orvet_core.toml`` failed at both
       corners: "1 cells of the lib are not in library.cells, and so are unchecked: HVTMRDFF", so
       ``orvet_core`` was no longer SIGNOFF PASS.
     - high
     - ``signoff/orvet_core.toml`` reads ``build/lib_core/`` (``make core-lib``, ``char/subset.py``):
       ``lib/`` less HVTMRDFF. The fault ``char_rise_fall_swapped`` of that configuration makes it
       again after copying its Liberty.
     - ``char/tests/test_subset.py``; on 2026-12-21 ``build/lib_core/`` was byte-identical to
       ``lib/`` of 1a0a4d4, and ``signoff run signoff/orvet_core.toml --only liberty`` passed 74 of
       74 items.
   * - C-14
     - HVTMRDFF's script put ``build/mag`` on Magic's search path before ``begin``, so ``load``
       read the cell's last build and drew over it: in a copy built once with the voter fault and
       once without, the clean build kept the fault's Metal3 between the voter's A and B risers,
       joining q1 and q2, and ``signoff extract`` failed on it. In CI's clean clone no old build
       exists, so nothing showed.
     - high
     - ``begin`` (``tech/draw.tcl``) stops where the cell's ``.mag`` is on the search path;
       HVTMRDFF adds ``build/mag`` after ``begin``.
     - ``make cell-check CELL=HVTMRDFF`` in a copy of 2026-12-21, without the fault patch after a
       build with it, then with it again: extraction passes each time. After the change every LEF
       of the working tree's rebuild equals ``lef/``.
   * - C-15
     - HVTMRDFF's CLK and D shared adjacent Metal3 tracks (9.7 fF): under HVINV_X1 a D edge pulled
       CLK, and the hold exceeded its Liberty.
     - high
     - CLK alone on the lowest track.
     - ``tmr_driven_hold`` bench (pending row).
   * - C-16
     - Hold and removal tables had clock points 0.04, 0.5, 4.0 ns; a timer read up to 43 ps under the
       hold between them.
     - high
     - Nine clock points, 0.04 to 4.0 ns.
     - Between-points benches; ``reports/between-points.md``.
   * - W-1
     - A slave transmission gate that joins a master's node straight to the slave's node (as in
       ``sg13g2_dfrbp_1``, net4 to net5) made QA.RATIO take the slave's clocked feedback, reached
       through that gate, as a writer of the master's node: ratios of 2.57 and 10.2, four findings
       in the kit's flip-flops where two are real.
     - medium
     - A stage reached through a pass writes the node only where the pass and the stage conduct in
       one clock phase.
     - ``qa/tests/ratio.test`` pass-direction (``tests/cases/qa/ratio/master_slave_pass.spice``;
       fails with the phase condition taken out); ``reports/qa-sg13g2-stdcell.md``.
   * - W-2
     - The write sweep's jamb latch at HVDLAT's widths needed a weak feedback NMOS of 0.12 um at
       ratio 0.3, under the model's 0.15 um, and its write of 1 there took longer (0.27 ns) than at
       ratio 0.6 (0.22 ns).
     - low
     - Every width of the test circuit is twice HVDLAT's, with twice its wiring, and the bracket
       starts at 0.4, so the feedback is 0.3 um wide or more.
     - ``tests/cases/write_sweep/jamb_latch.spice``; the bracket ends of ``make limits``.
   * - W-3
     - The hand figure as first written (forward path pulling x to the loop inverter's switching
       point with xb held at its old value, gains from the saturation currents) came out 35% under
       the swept ratio at typ, write of 0, and ranked the two written values the wrong way round,
       so it could catch neither a factor of 2 nor a swap.
     - medium
     - The hand figure is the least, over x, of the feedback that balances the forward path with xb
       following x through the loop inverter, gains from the currents at VDS = VDD/2. At typ, write
       of 0, it is 2.8% off; the check there is 10%, and the other three points are printed.
     - ``make limits`` (the hand check fails the sweep); ``doc/rules.md``, Cross-checks.
   * - W-4
     - The kit's cells are of sg13_lv devices at 1.2 V, and QA.RATIO weighed their PMOS with the hv
       weight and judged them against the limit swept on hv devices.
     - low
     - ``make limits`` sweeps an sg13_lv jamb latch at the kit's corners with the lv PMOS weight,
       ``qa/limits.tcl`` holds both families, and QA judges each node by its devices' family. A
       fight of two families, or of a family with no limit, is exit 2.
     - ``make limits``; ``qa/tests/ratio.test`` (family-per-node, family-mixed-fight,
       family-missing); ``reports/qa-sg13g2-stdcell.md`` (its introduction).
   * - W-5
     - Three QA test netlists (``master_nand2``, ``master_nand2_swapped``, ``master_reset_pullup``)
       had write paths as narrow as their feedbacks, unlike HVDFFR, so QA.RATIO flagged cases that
       test other rules; the DICE listed miss gains four QA.RATIO findings, its keepers being as
       wide as its write path.
     - low
     - The three netlists take HVDFFR's widths (write path 0.84 / 1.68 um); the DICE miss's right
       answer is now 4 findings (QA.RATIO's), its QA.STATIC findings still wrong.
     - ``qa/tests/qa.test`` (stack-nand2, stack-nand2-swapped, nodes-reset-pullup);
       ``tests/cases/qa/misses.tsv``.
   * - W-6
     - The sg13_lv sweep's hand figure by the square law at typ, write of 0: 1.284 against 1.518
       swept, -15.4%, past the 10% that fails the sweep (-4.1%, -18.8% and -11.0% at the other lv
       points), so no lv limit could be written.
     - medium
     - The lv hand figure takes the unified model (Rabaey, Digital Integrated Circuits, section
       3.3.2), k' from the current at a drain-source voltage of 0.05 V and Vdsat from the current
       at VDD, as the 0.13 um NMOS is velocity-saturated: +4.1% at the lv point. The hv point keeps the square
       law (-2.8%), since the unified model puts it at +12.9%. The lv PMOS shows no velocity
       saturation to fit and is taken with Vdsat at Vgt. The model was chosen after the square law
       had failed; both models are printed at all eight points.
     - ``make limits`` (the hand check at each family's point fails the sweep);
       ``benches/tests/test_write_sweep.py`` (unified fit, 9.5% and 10.5% at the lv point; the lv
       write of 0 by the unified model, where a transmission-gate PMOS twice as wide helps by 4.8%
       against the 5% that the test asks, is a listed miss); ``doc/rules.md``, Cross-checks.
   * - S-1
     - HVDLAT's ``x`` holding 0 at typ: the short-strike critical charge is 29.9 fC, 1.283 times
       C * abs(V_flip - V_old) (9.42 fF, 2.477 V), past the 25% of the cross-check. As ``x`` rises,
       the clocked feedback's PMOS turns on and charges its stack node ``pf`` (0.87 V to 2.35 V),
       which the AC run at the held state (PMOS off) does not count.
     - medium
     - None in the study: C stays the held-state C of the plan. The case is a listed miss that
       ``make strikes`` prints, and fails once it holds.
     - ``tests/cases/seu/misses.tsv``; pending ``plan:case:crosscheck_x_holding_0``.
   * - S-2
     - A 1000 fC strike with tau 1 ps / 5 ps (250 mA peak) stops ngspice with "timestep too small".
     - low
     - The short pulse searches 1 fC to 200 fC, the study's pulse 0.5 fC to 1000 fC.
     - ``make strikes`` (both brackets' ends simulated in every search).
   * - S-3
     - With a 10 ps time step, the 1 ps / 5 ps pulse was integrated 23% short of Q (15.4 of 20 fC).
     - medium
     - The time step is 1 ps for the short pulse and 10 ps for the 20 ps / 500 ps pulse; every
       strike run's ``.meas integ`` must be within 1% of Q.
     - ``make strikes`` (largest error -0.29% in the study, +0.59% in the short pulse);
       ``seu/tests/test_strikes.py`` (injected-charge tests).
   * - S-4
     - HVDFFR's master drives no stage of its own off its loop (``sd`` gates no device and is no
       stage net), and ``sg13g2_dfrbp_1``'s master reaches the slave through a pass only.
     - low
     - A loop is judged at the output of a stage fed from it or at the far end of a pass from it,
       unclocked stages first, then pins, then by name: ``s`` and ``net5``.
     - ``seu/tests/nodes.test`` (flop, output-pin-first, output-by-name).
   * - V-1
     - A majority stage recognised with parallel devices on one gate merged as fingers misses the
       brief's fault: with A and B both on q1, the parallel pair of the mirror circuit becomes one
       device and the side no longer has three positions.
     - high
     - Parallel devices are not merged; a finger falls into the position of its twin.
     - ``qa/tests/voter.test`` (voter-one-net, voter-fingers).
   * - V-2
     - QA.VOTER judges the positions of each majority stage, not that every copy is voted on: a
       cell of four copies with a vote on three of them is clean, and so is one whose fourth copy
       drives an output pin.
     - low
     - None: no cell of the library has more copies than its vote.
     - A listed miss, ``tests/cases/qa/tmr_four_copies.spice`` (``make qa-misses``).
   * - V-3
     - The ``tmr_strike`` bench judges the other copies' outputs at the end of the run only: a
       strike that moved another copy's output past 10% of VDD and back would not count.
     - low
     - The spec row counts strikes that flipped another copy; the voted Q, which the user reads, is
       judged over the whole run from the strike, and the bench prints its greatest excursion
       (at most 10 mV at typ and 12 mV at slow).
     - ``signoff sim signoff/orvet.toml tmr_strike`` of 2026-12-21 (its command logs).
