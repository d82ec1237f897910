here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
kit := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(here)/../rtl/seq.sv)
export SDC_FILE = $(here)/constraint.sdc

# libraries
# The kit's own Liberty is newer than the platform's copy, and it is the one the timing is judged on.
export SLOW_LIB_FILES = $(kit)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(kit)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast

# synthesis
# 10 MHz leaves room for ABC's area script, which gives the smaller netlist.
export ABC_AREA = 1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(here)/tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# fillers
# Fillers without decap cells go in before detailed routing, so that its checks cover them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(here)/fill.tcl
