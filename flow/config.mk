# mallard_logic on sky130hd through the stock OpenROAD-flow-scripts (flow/run.sh sets MALLARD_ROOT)
export DESIGN_NAME     = mallard_logic
export DESIGN_NICKNAME = mallard_logic
export PLATFORM        = sky130hd

# SystemVerilog through yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(MALLARD_ROOT)/rtl/*.sv))
export SDC_FILE           = $(MALLARD_ROOT)/flow/mallard_logic.sdc
export MALLARD_SDC        = $(SDC_FILE)

# The SDC has four clocks, so the flow's own period scrape would take the first. ABC gets the
# divtap half period, the tightest budget in the design.
export ABC_CLOCK_PERIOD_IN_PS = 2500

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# Timing at the slow and fast Liberty corners together
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair with some room, so the routed design stays clean after extraction
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# Let repair change a cell's footprint (the platform holds it)
export MATCH_CELL_FOOTPRINT = 0

# Timing repair after the tree is done in POST_CTS_TCL, with the SDC read again once the
# clock tree exists
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MALLARD_ROOT)/flow/post_cts.tcl

# Per-corner slack of the routed design (flow bench)
export POST_FINAL_REPORT_TCL = $(MALLARD_ROOT)/flow/final_corners.tcl
