ORVET_DESIGN := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
include $(ORVET_DESIGN)/../../build/platform/orvet_hv/orvet_hv.mk

export DESIGN_NAME = orvet_full_block
export DESIGN_NICKNAME = full

# Netlists of row cells: ORFS's synthesis step only copies them.
export SYNTH_NETLIST_FILES = $(ORVET_DESIGN)/../core/slice.v $(ORVET_DESIGN)/top.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)

include $(ORVET_DESIGN)/../block.mk

# FLOORPLAN, um: five rows of 210 sites, wide enough for HVTMRDFF (143 sites) between taps
export DIE_AREA = 0 0 110.40 44.10
export CORE_AREA = 4.80 6.30 105.60 37.80

export ORVET_GAP_LEFT = u_core/u_gap_l
export ORVET_GAP_RIGHT = u_core/u_gap_r

# HVTMRDFF, FIRM in the middle row before tapcell, so that tapcell leaves its span free
export ORVET_TMR_INST = u_alarm_tmr
export ORVET_TMR_ROW = 2
export ORVET_TMR_SITE = 40
# its NWell and substrate ties, um from its left edge (cells/HVTMRDFF/HVTMRDFF.tcl)
export ORVET_TMR_TIES = 0.62 1.30 19.34 20.02 46.22 46.90 67.34 68.02
export PRE_TAPCELL_TCL = $(ORVET_BLOCKS)/place_tmr.tcl
export POST_DETAIL_PLACE_TCL = $(ORVET_BLOCKS)/check_tmr.tcl
