# ------------------------------------------------------------------------------
# config.mk  ORFS design configuration of the wake sequencer
# ------------------------------------------------------------------------------
NUNRC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
NUNRC_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME     = nunrc_wake
export DESIGN_NICKNAME = nunrc_wake
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(NUNRC_ROOT)/rtl/nunrc_wake.sv
export VERILOG_DEFINES = -D SYNTHESIS
export SDC_FILE        = $(NUNRC_ROOT)/flow/nunrc_wake.sdc

# corners
# The kit has no 125 C view. At 1.60 V the cold ss view is slower than the
# hot one, and the cold ff view leaves the least hold slack.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(NUNRC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(NUNRC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

# repair
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
