# ORFS design configuration of the test logic; flow/orfs.sh sets FLOW_ROOT

export DESIGN_NAME = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_ROOT)/rtl/selftest.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_ROOT)/flow/selftest.sdc

# repair and report at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/flow/post_cts.tcl
export SELFTEST_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl

# The logic sits on the switched VDDL, and decap cells leak in power-down, so filler is plain fill only.
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/flow/final_corners.tcl
