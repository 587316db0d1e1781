# orvet_hv: row cells of IHP SG13G2 thick-oxide devices, and the Orvet checks.
# One target per arrow of the data flow (architecture section 1). `make` builds every view;
# `make test` runs the unit tests and both sign-off configurations, each whole.
# Each recipe runs under $(TIMED), which adds "target user_s system_s" to build/cpu.tsv.

SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TIMED = mkdir -p $(CURDIR)/build && /usr/bin/time -a -o $(CURDIR)/build/cpu.tsv -f "$@ %U %S"

ROW_CELLS := HVINV_X1 HVTAP HVFILL
TECH := tech/row.tcl tech/rowcheck.tcl tech/draw.tcl tech/build_cell.tcl

GDS := $(ROW_CELLS:%=build/gds/%.gds)
LEF := $(ROW_CELLS:%=build/lef/%.lef) build/lef/orvet_hv_site.lef

.PHONY: all views cases test unit signoff-core signoff-full cpu clean
.DELETE_ON_ERROR:

all: views cases

views: $(GDS) $(LEF) build/tech/make_tracks.tcl

# cells/CELL/CELL.tcl ─ magic ─▶ build/mag/CELL.mag, build/gds/CELL.gds, build/lef/CELL.lef
.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl $(TECH)
	@mkdir -p build/log
	$(TIMED) env ORVET_CELL=$* $(MAGIC) tech/build_cell.tcl > build/log/$*.magic.log 2>&1 || { tail -20 build/log/$*.magic.log; exit 1; }

# tech/row.tcl ─▶ site LEF and ORFS tracks (DR-14)
build/lef/orvet_hv_site.lef: tech/site_lef.tcl tech/row.tcl
	@mkdir -p $(@D)
	$(TIMED) tclsh $< $@

build/tech/make_tracks.tcl: tech/tracks.tcl tech/row.tcl
	@mkdir -p $(@D)
	$(TIMED) tclsh $< $@

# Test circuits of tests/cases/ that back a figure in docs/: one ngspice run each, one thread.
# Figures, printed as "name = value", go to build/cases/DIR/NAME.out.
CASES := row/hv_idsat review2/dffr_clear_pulse review2/cvm_crosscheck
cases: $(CASES:%=build/cases/%.out)
build/cases/%.out: tests/cases/%.sp
	@mkdir -p $(@D)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(@D)/.spiceinit
	cd $(@D) && $(TIMED) env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $(CURDIR)/$< > $(notdir $*).raw 2>&1 || { tail -5 $(notdir $*).raw; exit 1; }
	grep -E '^[a-z][a-z0-9_]* *= ' $(@D)/$(notdir $*).raw > $@

# Unit tests of the project's own code (tcltest).
unit:
	$(TIMED) tclsh tests/all.tcl

# Both sign-off configurations run whole; make test fails if either fails.
signoff-core: views
	$(TIMED) signoff run signoff/orvet_core.toml

signoff-full: views
	$(TIMED) signoff run signoff/orvet.toml

test: unit
	@status=0; \
	$(MAKE) --no-print-directory signoff-core || status=1; \
	$(MAKE) --no-print-directory signoff-full || status=1; \
	exit $$status

# CPU minutes of each target so far (DR-12).
cpu:
	@awk '{t[$$1] += $$2 + $$3} END {for (k in t) printf "%-36s %7.2f CPU min\n", k, t[k] / 60}' build/cpu.tsv | sort

clean:
	rm -rf build
