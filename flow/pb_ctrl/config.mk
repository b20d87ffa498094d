export DESIGN_NAME = pb_ctrl
export DESIGN_NICKNAME = pb_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pb_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/pb_ctrl/constraint.sdc

# timing corners
# The slow Liberty at 1.60 V and -40 C and the fast one at 1.95 V and -40 C are the kit's nearest to VIN of 1.62 to 1.98 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The platform's power straps need a core of about 30 um a side, far more than eight flip-flops fill.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.16 43.52
export PLACE_DENSITY = 0.3

export NUM_CORES = 2
