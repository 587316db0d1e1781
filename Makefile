SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
# each recipe adds "target user_s system_s wall_s" to build/cpu.tsv
TIMED = mkdir -p $(CURDIR)/build && /usr/bin/time -a -o $(CURDIR)/build/cpu.tsv -f "$@ %U %S %e"

ROW_CELLS := HVINV_X1 HVTAP HVFILL HVTIE HVDLAT HVMAJ3 HVDFFR HVTMRDFF
# cells of signoff/orvet.toml alone, extracted with it
FULL_CELLS := HVTMRDFF
TECH := tech/row.tcl tech/rowcheck.tcl tech/draw.tcl tech/build_cell.tcl
CORNERS := typ_3p30V_25C slow_3p00V_125C
KIT_CORNERS := typ_1p20V_25C slow_1p08V_125C
# nproc honours OMP_NUM_THREADS, which signoff sets to 1 in its fault runs
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
PYTHON := build/venv/bin/python

GDS := $(ROW_CELLS:%=build/gds/%.gds)
LEF := $(ROW_CELLS:%=build/lef/%.lef) build/lef/orvet_hv_site.lef
EXTRACTED := $(ROW_CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/orvet_hv_%.lib)
VERILOG := $(ROW_CELLS:%=build/verilog/%.v)

.PHONY: all views venv extracted lib lib-cells core-lib verilog report platform block png cases limits strikes strike-check tmr-strike driven-hold between-points between-report qa qa-own qa-kit qa-misses cell-check test unit \
        check-constraints signoff-core signoff-full cpu clean
.DELETE_ON_ERROR:

all: views lib verilog report limits strikes qa qa-kit block png cases

views: $(GDS) $(LEF) build/tech/make_tracks.tcl

# cells/CELL/CELL.tcl ─ magic ─▶ build/mag/CELL.mag, build/gds/CELL.gds, build/lef/CELL.lef
.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl $(TECH)
	@mkdir -p build/log
	$(TIMED) env ORVET_CELL=$* $(MAGIC) tech/build_cell.tcl > build/log/$*.magic.log 2>&1 || { tail -20 build/log/$*.magic.log; exit 1; }

# HVDFFR's and HVMAJ3's drawings ─▶ build/mag/HVTMRDFF_COPY.mag and HVTMRDFF_VOTE.mag, HVTMRDFF's subcells
DRAWN_AS_HVTMRDFF_COPY := HVDFFR
DRAWN_AS_HVTMRDFF_VOTE := HVMAJ3
build/gds/HVTMRDFF.gds build/lef/HVTMRDFF.lef: build/mag/HVTMRDFF_COPY.mag build/mag/HVTMRDFF_VOTE.mag
build/mag/HVTMRDFF_%.mag: cells/$$(DRAWN_AS_HVTMRDFF_$$*)/$$(DRAWN_AS_HVTMRDFF_$$*).tcl $(TECH)
	@mkdir -p build/log
	$(TIMED) env ORVET_CELL=$(DRAWN_AS_HVTMRDFF_$*) ORVET_AS=HVTMRDFF_$* $(MAGIC) tech/build_cell.tcl \
		> build/log/HVTMRDFF_$*.magic.log 2>&1 || { tail -20 build/log/HVTMRDFF_$*.magic.log; exit 1; }

# tech/row.tcl ─▶ site LEF and ORFS tracks (DR-14)
build/lef/orvet_hv_site.lef: tech/site_lef.tcl tech/row.tcl
	@mkdir -p $(@D)
	$(TIMED) tclsh $< $@

build/tech/make_tracks.tcl: tech/tracks.tcl tech/row.tcl
	@mkdir -p $(@D)
	$(TIMED) tclsh $< $@

# Python packages of char/, pinned in char/requirements.txt, in a venv under build/.
venv: build/venv/done
build/venv/done: char/requirements.txt
	rm -rf build/venv
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r $<
	touch $@

# build/gds/CELL.gds ─ signoff extract ─▶ build/extracted/CELL.spice (the netlist signoff simulates)
extracted: $(EXTRACTED)
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice signoff/orvet_core.toml signoff/orvet.toml
	@mkdir -p build/log
	$(TIMED) signoff extract signoff/$(if $(filter $*,$(FULL_CELLS)),orvet,orvet_core).toml $* > build/log/$*.extract.log 2>&1 \
		|| { cat build/log/$*.extract.log; exit 1; }

# the kit's GDS ─ signoff extract ─▶ build/extracted/sg13g2_CELL.spice, the sequential cells that QA reads
KIT_SEQUENTIAL := dfrbp_1 dfrbp_2 dfrbpq_1 dfrbpq_2 dlhq_1 dlhr_1 dlhrq_1 dllr_1 dllrq_1 lgcp_1 \
                  sdfbbp_1 sdfrbp_1 sdfrbp_2 sdfrbpq_1 sdfrbpq_2 slgcp_1
KIT_EXTRACTED := $(KIT_SEQUENTIAL:%=build/extracted/sg13g2_%.spice)
build/extracted/sg13g2_%.spice: signoff/orvet_core.toml
	@mkdir -p build/log
	$(TIMED) signoff extract signoff/orvet_core.toml sg13g2_$* > build/log/sg13g2_$*.extract.log 2>&1 || { cat build/log/sg13g2_$*.extract.log; exit 1; }

# tests/cases/write_sweep ─ benches/write_sweep.py (ngspice: the sg13_hv latch at the library's corners, the sg13_lv
# latch at the kit's) ─▶ build/limits/qa_limits.tcl, committed as qa/limits.tcl, and the sweeps' pictures
# build/limits/write_sweep.svg and write_sweep_lv.svg, committed in doc/
limits: build/limits/qa_limits.tcl
build/limits/qa_limits.tcl build/limits/write_sweep.svg build/limits/write_sweep_lv.svg &: benches/write_sweep.py \
        benches/write_sweep.sp benches/mos_strength.sp tests/cases/write_sweep/jamb_latch.spice \
        tests/cases/write_sweep/jamb_latch_lv.spice qa/strength.tcl qa/netlist.tcl qa/structure.tcl char/spice.py \
        char/common.py char/liberty_file.py signoff/orvet.limits.toml build/venv/done
	@mkdir -p build/log
	$(TIMED) $(PYTHON) benches/write_sweep.py --limits signoff/orvet.limits.toml $(CORNERS:%=--corner %) \
		$(KIT_CORNERS:%=--kit-corner %) --work build/limits/work --out build/limits/qa_limits.tcl \
		--curve build/limits/write_sweep.svg --kit-curve build/limits/write_sweep_lv.svg --jobs $(JOBS) \
		> build/log/write_sweep.log 2>&1 || { tail -30 build/log/write_sweep.log; exit 1; }
	@cat build/log/write_sweep.log

# build/extracted ─ seu/strikes.py (ngspice) ─▶ build/seu/qcrit.csv, and build/seu/qcrit.md with its picture
# build/seu/qcrit.svg, committed in reports/: the critical charge of every storage node of HVDLAT and HVDFFR at
# the library's corners, and of two kit cells at the kit's Liberty corners; one node of HVTMRDFF's copy X2 at
# the library's corners against HVDFFR's (DR-23, DR-34); the design charge checked against them all
STRIKE_CELLS := HVDLAT HVDFFR
KIT_STRIKE_CELLS := sg13g2_dlhq_1 sg13g2_dfrbp_1
INSIDE := HVTMRDFF:x2_m:0=HVDFFR:m
SEU_SRC := seu/strikes.py seu/strike.sp seu/cap.sp seu/vflip.sp seu/nodes.tcl qa/netlist.tcl qa/structure.tcl qa/rules/QA.VOTER.tcl \
           char/spice.py char/common.py char/liberty_file.py tests/cases/seu/misses.tsv signoff/orvet.limits.toml build/venv/done
strikes: build/seu/qcrit.csv
build/seu/qcrit.csv build/seu/qcrit.md build/seu/qcrit.svg &: $(SEU_SRC) $(STRIKE_CELLS:%=build/extracted/%.spice) \
        $(KIT_STRIKE_CELLS:%=build/extracted/%.spice) build/extracted/HVTMRDFF.spice
	rm -rf build/seu/work && mkdir -p build/log
	$(TIMED) $(PYTHON) seu/strikes.py --limits signoff/orvet.limits.toml $(CORNERS:%=--corner %) $(STRIKE_CELLS:%=--cell %) \
		$(KIT_CORNERS:%=--kit-corner %) $(KIT_STRIKE_CELLS:%=--kit-cell %) --crosscheck HVDLAT --misses tests/cases/seu/misses.tsv \
		$(INSIDE:%=--inside %) \
		--netlists build/extracted --work build/seu/work --csv build/seu/qcrit.csv --report build/seu/qcrit.md \
		--picture build/seu/qcrit.svg --jobs $(JOBS) > build/log/strikes.log 2>&1 || { tail -30 build/log/strikes.log; exit 1; }
	@cat build/log/strikes.log

# HVDLAT's strikes at typ made afresh into build/strike-check: the test of [[fault]] strike_cannot_flip
strike-check: build/extracted/HVDLAT.spice $(SEU_SRC)
	rm -rf build/strike-check
	$(TIMED) $(PYTHON) seu/strikes.py --limits signoff/orvet.limits.toml --corner typ_3p30V_25C --cell HVDLAT \
		--netlists build/extracted --work build/strike-check/work --csv build/strike-check/qcrit.csv --jobs $(JOBS)

# The tmr_strike bench of signoff/orvet.toml at one corner: a strike of the design charge at every storage node
# of HVTMRDFF's copies, on the netlist ($$SIGNOFF_NETLIST) and corner ($$SIGNOFF_HEADER, _CORNER, ...) that signoff
# gives, in its run folder ($$SIGNOFF_DIR); the design charge is checked against build/seu/qcrit.csv.
tmr-strike: build/venv/done
	@[ -n "$(SIGNOFF_NETLIST)" ] && [ -n "$(SIGNOFF_HEADER)" ] && [ -n "$(SIGNOFF_DIR)" ] || { echo "tmr-strike: run by signoff's tmr_strike bench"; exit 2; }
	@$(TIMED) $(PYTHON) seu/tmr_strike.py --cell HVTMRDFF --netlist $(SIGNOFF_NETLIST) --header $(SIGNOFF_HEADER) \
		--corner $(SIGNOFF_CORNER) --process $(SIGNOFF_PROCESS) --vdd $(SIGNOFF_VDD) --temp $(SIGNOFF_TEMP) \
		--qcrit build/seu/qcrit.csv --work $(SIGNOFF_DIR)/runs --jobs $(JOBS)

# The tmr_driven_hold bench of signoff/orvet.toml at one corner: HVTMRDFF's hold of D falling with CLK and D each
# driven by HVINV_X1 (build/extracted/HVINV_X1.spice), on the netlist and corner that signoff gives, against the
# committed Liberty of that corner at the pin slews.
driven-hold: build/venv/done
	@[ -n "$(SIGNOFF_NETLIST)" ] && [ -n "$(SIGNOFF_HEADER)" ] && [ -n "$(SIGNOFF_DIR)" ] || { echo "driven-hold: run by signoff's tmr_driven_hold bench"; exit 2; }
	@$(TIMED) $(PYTHON) benches/driven_hold.py --cell HVTMRDFF --netlist $(SIGNOFF_NETLIST) --driver HVINV_X1 \
		--driver-netlist build/extracted/HVINV_X1.spice --header $(SIGNOFF_HEADER) --corner $(SIGNOFF_CORNER) \
		--vdd $(SIGNOFF_VDD) --lib lib/orvet_hv_$(SIGNOFF_CORNER).lib --work $(SIGNOFF_DIR)/runs

# The between-points benches of signoff/orvet.toml at one corner: CELL's CHECK of its constrained pin's DIRECTION
# edge (rise, fall) searched by the characteriser's decks at AT, related,constrained transitions in ns ("R,C R,C"
# for more than one), on the netlist and corner that signoff gives, against the committed Liberty of that corner.
between-points: build/venv/done
	@[ -n "$(SIGNOFF_NETLIST)" ] && [ -n "$(SIGNOFF_HEADER)" ] && [ -n "$(SIGNOFF_DIR)" ] || { echo "between-points: run by signoff's between-points benches"; exit 2; }
	@[ -n "$(CELL)" ] && [ -n "$(CHECK)" ] && [ -n "$(DIRECTION)" ] && [ -n "$(AT)" ] || { echo "between-points: give CELL, CHECK, DIRECTION and AT"; exit 2; }
	@$(TIMED) $(PYTHON) benches/between_points.py --cell $(CELL) --netlist $(SIGNOFF_NETLIST) --header $(SIGNOFF_HEADER) \
		--corner $(SIGNOFF_CORNER) --process $(SIGNOFF_PROCESS) --vdd $(SIGNOFF_VDD) --temp $(SIGNOFF_TEMP) \
		--lib lib/orvet_hv_$(SIGNOFF_CORNER).lib --work $(SIGNOFF_DIR)/runs --check $(CHECK) --direction $(DIRECTION) \
		$(AT:%=--at %)

# build/extracted and lib/ (committed) ─ benches/between_report.py (ngspice) ─▶ build/reports/between-points.md,
# committed in reports/: every latch's and flip-flop's holds searched midway between the points of their tables at
# the library's corners, against the Liberty there. CI does not run it.
between-report: $(EXTRACTED) build/venv/done
	@mkdir -p build/reports build/log
	rm -rf build/between
	$(TIMED) $(PYTHON) benches/between_report.py --limits signoff/orvet_core.limits.toml $(CORNERS:%=--corner %) \
		--netlists build/extracted --lib-dir lib --work build/between/work --jobs $(JOBS) \
		> build/reports/between-points.md.tmp 2> build/log/between_report.log || { cat build/log/between_report.log; exit 1; }
	mv build/reports/between-points.md.tmp build/reports/between-points.md
	@sed -n '/^## Least/,/^## Every/p' build/reports/between-points.md

# build/extracted ─ qa/qa.tcl ─▶ build/qa/CELL.txt: structure, findings and counts of each own cell.
# A report with findings is kept (exit 1); only a QA that could not run (exit 2) fails the recipe.
QA_SRC := qa/qa.tcl qa/netlist.tcl qa/structure.tcl qa/strength.tcl qa/limits.tcl $(wildcard qa/rules/*.tcl)
QA_REPORTS := $(ROW_CELLS:%=build/qa/%.txt)
qa: $(QA_REPORTS)
	@for report in $(QA_REPORTS); do grep -E '^# (storage nodes|copy|voter|clocked stage|ratio)|^[A-Za-z0-9_]+ QA\.' $$report \
		| sed "s|^# |$$(basename $$report .txt) |"; done
	@bad=$$(grep -L '^findings = 0$$' $(QA_REPORTS)); [ -z "$$bad" ] || { echo "QA findings in $$bad"; exit 1; }
	@echo "QA: no finding in $(words $(ROW_CELLS)) cells"
build/qa/%.txt: build/extracted/%.spice $(QA_SRC)
	@mkdir -p $(@D)
	@$(TIMED) tclsh qa/qa.tcl $< $* > $@.tmp; status=$$?; \
		if [ $$status -gt 1 ]; then cat $@.tmp; rm -f $@.tmp; exit 1; fi; mv $@.tmp $@

# QA's listed misses (tests/cases/qa/misses.tsv), printed by CI; a miss does not fail.
qa-misses:
	@tclsh qa/tests/misses.tcl

# One cell's layout, extraction and QA report made again in place: the build of a [[fault]] that
# patches that cell, in the copy that signoff has patched.
cell-check:
	@[ -n "$(CELL)" ] || { echo "cell-check: give CELL=NAME"; exit 2; }
	$(MAKE) --no-print-directory -B build/qa/$(CELL).txt
	@cat build/qa/$(CELL).txt

# The qa_own bench of signoff/orvet.toml: QA over the extracted netlists as they are, findings = N.
# NETLIST_CELL=FILE reads that cell from FILE (the bench's $$SIGNOFF_NETLIST) in place of build/extracted.
qa-own:
	@tclsh qa/own.tcl $(foreach cell,$(ROW_CELLS),$(cell) $(or $(NETLIST_$(cell)),build/extracted/$(cell).spice))

# build/extracted/sg13g2_* ─ qa/kit_report.tcl ─▶ build/reports/qa-sg13g2-stdcell.md, committed in reports/
qa-kit: build/reports/qa-sg13g2-stdcell.md
build/reports/qa-sg13g2-stdcell.md: $(KIT_EXTRACTED) $(QA_SRC) qa/kit_report.tcl
	@mkdir -p $(@D)
	$(TIMED) tclsh qa/kit_report.tcl $(KIT_EXTRACTED) > $@

# build/extracted ─ char/characterise.py (ngspice) ─▶ build/lib/orvet_hv_CORNER.lib, every corner in one job pool
CHAR_SRC := char/characterise.py char/common.py char/arcs.py char/constraints.py char/power.py char/spice.py \
            char/liberty_file.py
lib: $(LIBS)
$(LIBS) &: $(CHAR_SRC) char/cells.toml $(wildcard char/templates/*.sp) \
           signoff/orvet_core.limits.toml $(EXTRACTED) $(ROW_CELLS:%=lef/%.lef) build/venv/done
	@mkdir -p build/log
	$(TIMED) $(PYTHON) char/characterise.py --limits signoff/orvet_core.limits.toml $(CORNERS:%=--corner %) \
		--netlists build/extracted --lef lef --work build/char --out build/lib --jobs $(JOBS) > build/log/characterise.log 2>&1 \
		|| { tail -30 build/log/characterise.log; exit 1; }
	@cat build/log/characterise.log

# build/extracted and lib/ (committed) ─ char/characterise.py ─▶ build/lib/orvet_hv_CORNER.lib: lib/'s Liberty
# with the cells of CELLS (make lib-cells CELLS="HVINV_X1 ...") characterised afresh, every other cell as committed
lib-cells: $(EXTRACTED) build/venv/done
	@test -n "$(CELLS)" || { echo "lib-cells: name the cells to characterise, CELLS=..."; exit 1; }
	@mkdir -p build/log
	$(TIMED) $(PYTHON) char/characterise.py --limits signoff/orvet_core.limits.toml $(CORNERS:%=--corner %) \
		$(CELLS:%=--cell %) --into lib --netlists build/extracted --lef lef --work build/char --out build/lib \
		--jobs $(JOBS) > build/log/characterise.log 2>&1 || { tail -30 build/log/characterise.log; exit 1; }
	@cat build/log/characterise.log

# lib/ (committed) ─ char/subset.py ─▶ build/lib_core/orvet_hv_CORNER.lib: the Liberty of signoff/orvet_core.toml,
# its cells alone, since its liberty check judges every cell of the Liberty it is given
CORE_CELLS := $(filter-out $(FULL_CELLS),$(ROW_CELLS))
CORE_LIBS := $(CORNERS:%=build/lib_core/orvet_hv_%.lib)
core-lib: $(CORE_LIBS)
build/lib_core/orvet_hv_%.lib: lib/orvet_hv_%.lib char/subset.py char/liberty_file.py build/venv/done
	$(TIMED) $(PYTHON) char/subset.py $< $@ $(CORE_CELLS)

# lib/ (committed) ─ char/specify.py ─▶ build/verilog/CELL.v, the model of cells/CELL/CELL.v with its specify block
verilog: $(VERILOG)
build/verilog/%.v: cells/$$*/$$*.v lib/orvet_hv_typ_3p30V_25C.lib char/specify.py char/cells.toml build/venv/done
	@mkdir -p $(@D)
	$(TIMED) $(PYTHON) char/specify.py --lib lib/orvet_hv_typ_3p30V_25C.lib --cell $* $< > $@

# lib/ (committed) ─ char/kit_compare.py ─▶ build/reports/kit-compare.md, committed as reports/kit-compare.md
report: build/reports/kit-compare.md
build/reports/kit-compare.md: char/kit_compare.py lib/orvet_hv_typ_3p30V_25C.lib lib/orvet_hv_slow_3p00V_125C.lib build/venv/done
	@mkdir -p $(@D)
	$(TIMED) $(PYTHON) char/kit_compare.py lib/orvet_hv_typ_3p30V_25C.lib lib/orvet_hv_slow_3p00V_125C.lib > $@

# lef/, lib/ (committed), build/gds, tech/row.tcl and tech/make_tracks.tcl ─▶ build/platform/orvet_hv,
# the ORFS platform overlay: the kit's ihp-sg13g2 platform copied at build time, its cell and macro
# views and its tapcell, PDN and tracks scripts taken out, the orvet_hv views and block/platform put in.
PLATFORM := build/platform/orvet_hv
PLATFORM_SRC := block/platform/config.mk block/platform/orvet_hv.mk block/platform/tapcell.tcl \
                block/platform/pdn.tcl block/platform/merge_lef.tcl block/platform/no_buffer.tcl
platform: $(PLATFORM)/done
$(PLATFORM)/done: $(PLATFORM_SRC) tech/row.tcl tech/make_tracks.tcl lef/orvet_hv_site.lef $(ROW_CELLS:%=lef/%.lef) \
                  $(CORNERS:%=lib/orvet_hv_%.lib) $(GDS)
	rm -rf $(PLATFORM) && mkdir -p $(dir $(PLATFORM))
	cp -r $(FLOW_HOME)/platforms/ihp-sg13g2 $(PLATFORM)
	cd $(PLATFORM) && rm -rf config.mk tapcell.tcl pdn.tcl make_tracks.tcl cdl lib gds verilog \
		cells_clkgate.v cells_latch.v && find lef -type f ! -name sg13g2_tech.lef -delete && mkdir lib gds
	cp block/platform/config.mk block/platform/orvet_hv.mk block/platform/tapcell.tcl block/platform/no_buffer.tcl $(PLATFORM)/
	cp block/platform/pdn.tcl $(PLATFORM)/orvet_pdn.tcl
	cp tech/row.tcl $(PLATFORM)/row.tcl
	cp tech/make_tracks.tcl $(PLATFORM)/orvet_make_tracks.tcl
	tclsh block/platform/merge_lef.tcl $(PLATFORM)/lef/orvet_hv.lef lef/orvet_hv_site.lef $(ROW_CELLS:%=lef/%.lef)
	cp $(CORNERS:%=lib/orvet_hv_%.lib) $(PLATFORM)/lib/
	cp $(GDS) $(PLATFORM)/gds/
	touch $@

# block/core, block/full ─ ORFS with the overlay ─▶ build/block/NAME/6_final.odb, 6_final.gds
# One run folder per block (build/block/NAME/work); ORFS_CORES cores each (architecture section 9).
BLOCKS := core full
ORFS_CORES ?= 2
BLOCK_SRC := block/block.mk block/block.sdc block/gap.tcl block/place_gap.tcl block/check_gap.tcl \
             block/timing.tcl block/check_timing.tcl block/core/slice.v block/core/top.v \
             block/tmr.tcl block/place_tmr.tcl block/check_tmr.tcl block/full/top.v \
             tech/rowcheck.tcl
block: $(BLOCKS:%=build/block/%/6_final.odb)
# the GDS is also an input of png; make must not remove it as an intermediate
.PRECIOUS: build/block/%/6_final.odb build/block/%/6_final.gds
build/block/%/6_final.odb build/block/%/6_final.gds: block/%/config.mk $(BLOCK_SRC) $(PLATFORM)/done
	rm -rf build/block/$*/work build/block/$*/6_final.* build/block/$*/wall.txt
	mkdir -p build/block/$*/work build/log
	@# ORFS's own Makefile is not safe in parallel: one job, whatever -j this make has.
	start=$$(date +%s); \
	$(TIMED) $(MAKE) -j1 --no-print-directory -C build/block/$*/work -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/$*/config.mk WORK_HOME=. NUM_CORES=$(ORFS_CORES) \
		> build/log/block_$*.log 2>&1 || { tail -40 build/log/block_$*.log; exit 1; }; \
	echo "$* $$(( $$(date +%s) - start )) $(ORFS_CORES)" > build/block/$*/wall.txt
	cp build/block/$*/work/results/orvet_hv/$*/base/6_final.odb build/block/$*/work/results/orvet_hv/$*/base/6_final.gds build/block/$*/

# build/block/core/6_final.gds ─ block/render_png.py (KLayout) ─▶ build/png/core.png, committed as doc/block_core.png
png: build/png/core.png
build/png/%.png: build/block/%/6_final.gds block/render_png.py $(PLATFORM)/done
	@mkdir -p $(@D)
	$(TIMED) klayout -zz -rd gds=$< -rd lyp=$(PLATFORM)/sg13g2.lyp -rd png=$@ -rd width=1200 -r block/render_png.py

# Test circuits of tests/cases/ that back a figure in doc/: one ngspice run each, one thread.
# Figures, printed as "name = value", go to build/cases/DIR/NAME.out.
CASES := row/hv_idsat review2/dffr_clear_pulse review2/cvm_crosscheck char/hvdffr_pushout
cases: $(CASES:%=build/cases/%.out)
build/cases/%.out: tests/cases/%.sp
	@mkdir -p $(@D)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(@D)/.spiceinit
	cd $(@D) && $(TIMED) env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/$< > $(notdir $*).raw 2>&1 || { tail -5 $(notdir $*).raw; exit 1; }
	grep -E '^[a-z][a-z0-9_]* *= ' $(@D)/$(notdir $*).raw > $@

# Unit tests of the project's own code: tcltest, then pytest of char/ (its ngspice cross-checks
# read build/extracted and lib/; tests/overlay.test reads the ORFS overlay).
unit: build/venv/done $(EXTRACTED) $(KIT_EXTRACTED) $(PLATFORM)/done
	$(TIMED) tclsh tests/all.tcl
	$(TIMED) $(PYTHON) -m pytest -q -p no:cacheprovider char/tests benches/tests seu/tests

# The constraint searches of HVDLAT and HVDFFR at typ on their first grid point (tests/cases/char/one_point.toml),
# made afresh into build/check and checked by ngspice there (the one-point tests of char/tests/test_latch.py and
# test_flop.py): the test of [[fault]] char_search_failing_end.
check-constraints: $(EXTRACTED) build/venv/done
	rm -rf build/check && mkdir -p build/log
	$(TIMED) $(PYTHON) char/characterise.py --limits signoff/orvet_core.limits.toml --corner typ_3p30V_25C \
		--cells-file tests/cases/char/one_point.toml --netlists build/extracted --lef lef --work build/check/work \
		--out build/check/lib --jobs $(JOBS) > build/log/check_constraints.log 2>&1 \
		|| { tail -20 build/log/check_constraints.log; exit 1; }
	$(TIMED) env CHAR_LIB=build/check/lib/orvet_hv_typ_3p30V_25C.lib $(PYTHON) -m pytest -q -p no:cacheprovider \
		char/tests/test_latch.py char/tests/test_flop.py -k at_one_point

# make qa and both sign-off configurations, each run whole; make test fails if any fails.
signoff-core: views lib core-lib verilog report block
	$(TIMED) signoff run signoff/orvet_core.toml

signoff-full: views lib verilog report limits strikes qa-kit block
	$(TIMED) signoff run signoff/orvet.toml

test: unit limits strikes
	@status=0; \
	$(MAKE) --no-print-directory qa || status=1; \
	$(MAKE) --no-print-directory signoff-core || status=1; \
	$(MAKE) --no-print-directory signoff-full || status=1; \
	exit $$status

# CPU minutes of each target so far (DR-12).
cpu:
	@awk '{t[$$1] += $$2 + $$3} END {for (k in t) printf "%-36s %7.2f CPU min\n", k, t[k] / 60}' build/cpu.tsv | sort

clean:
	rm -rf build
