export DESIGN_NAME = ladder_decoder
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/ladder_decoder.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing repair after the tree re-reads the SDC, whose path the CTS stage no longer sees
export LADDER_SDC   = $(DESIGN_DIR)/constraint.sdc
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The stock flow reads the period from the SDC in ns and hands it to ABC as ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.06 5.44 55.2 54.4

export OR_SEED   = 7
export NUM_CORES = 2
