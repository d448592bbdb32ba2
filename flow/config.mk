export DESIGN_NAME = dromu_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/dromu_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/dromu_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs setup at the slow corner and hold at the fast one, the kit's
# own pair that sign-off uses for sky130_fd_sc_hd.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
