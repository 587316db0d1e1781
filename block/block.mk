ORVET_BLOCKS := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export SDC_FILE = $(ORVET_BLOCKS)/block.sdc

# FLOORPLAN, um: five rows of 85 sites, pins in a margin of one row
export DIE_AREA = 0 0 50.40 44.10
export CORE_AREA = 4.80 6.30 45.60 37.80
export PLACE_DENSITY = 0.60

# ONE-SITE FILL GAP between two logic cells, placed after tapcell and checked after filler placement
export ORVET_GAP_LEFT = u_core/u_gap_l
export ORVET_GAP_RIGHT = u_core/u_gap_r
export ORVET_GAP_ROW = 1
export ORVET_GAP_SITE = 30
export POST_TAPCELL_TCL = $(ORVET_BLOCKS)/place_gap.tcl
export POST_FILLCELL_TCL = $(ORVET_BLOCKS)/check_gap.tcl

# The flow stops unless the routed block meets its SDC, with no slew, capacitance, fanout or
# antenna violation.
export POST_FINAL_REPORT_TCL = $(ORVET_BLOCKS)/check_timing.tcl
