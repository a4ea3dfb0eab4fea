export DESIGN_NAME = clema_sequencer
export PLATFORM    = sky130hd

PDK_ROOT ?= /opt/pdk
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/clema_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = COLUMNS 16
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc

# The flow drops SDC_FILE after synthesis, so the post-CTS hook reads it under this name.
export CLEMA_SDC = $(SDC_FILE)

# abc takes its target in ps, which the flow can't read from this SDC.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
# With the stock 1 um margin, the pins' met3 stubs met the via stack of a VSS stripe at the
# core's edge, and detailed routing never cleared the spacing errors.
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# TIMING REPAIR
# Repair after the tree waits for the SDC to be read again, because the port budgets
# count from the tree's mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SLEW_MARGIN            = 10
export TNS_END_PERCENT        = 100

# RUN
# Placement and routing take every core (see run_flow.sh)
export NUM_CORES ?= $(shell nproc)
export OR_SEED   = 1
