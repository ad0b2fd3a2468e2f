FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME        = tiamesh_seq
export DESIGN_NICKNAME    = tiamesh_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/tiamesh_seq.sv)
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC's target is read from the SDC once here. The platform's own definition runs a shell
# on the SDC for every command that make starts, which cost about 25 s of CPU a run.
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk '$$1 == "set" && $$2 == "clk_period" { print $$3 * 1000 }' $(SDC_FILE))

# 1.5 V VIEWS
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p50V_25C.lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p35V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p65V_m40C.lib
export PWR_NETS_VOLTAGES = VDD 1.5

# FLOORPLAN
# The stock grid needs 53.6 um of core for one pair of TopMetal1 and TopMetal2 straps.
# Both areas lie on the site grid (0.48 by 3.78).
export DIE_AREA    = 0 0 92.16 94.5
export CORE_AREA   = 17.76 18.9 74.4 75.6
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl

# PLACEMENT
# The macro's input cells and enable drivers already buffer every port.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE AND REPAIR
# Liberty allows a fanout of 8, and the clock tree is held to it as well.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
# One buffer type cuts the buffer characterisation, the longest step of the run, by two thirds.
export CTS_BUF_LIST      = sg13g2_buf_4
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL        = $(FLOW_DIR)fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)fill.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# TRANSISTOR NETLIST
# write_cdl takes each cell's pin order from the kit's SPICE, which the testbenches include.
export CDL_FILE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
