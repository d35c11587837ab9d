# ==============================================================================
# config.mk   OpenROAD flow settings of the lock detector
# ==============================================================================
export DESIGN_NAME     = lockdet
export DESIGN_NICKNAME = lockdet
export PLATFORM        = sky130hd

export VERILOG_FILES       = $(LOCKDET_ROOT)/rtl/lockdet.sv
export SDC_FILE            = $(LOCKDET_ROOT)/flow/lockdet.sdc
export SYNTH_HDL_FRONTEND  = slang

# Corners
LIBERTY_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The die is set by the power grid (met4 and met5 straps at 27 um), not by
# the seven registers.
export DIE_AREA        = 0 0 60 60
export CORE_AREA       = 10 10 50 50
export PLACE_DENSITY   = 0.40

# Timing repair
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.10
export TNS_END_PERCENT   = 100

# Routing
export OR_SEED = 7
