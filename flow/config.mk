export DESIGN_NAME = cupit_cal
export DESIGN_NICKNAME = cupit_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(CUPIT_ROOT)/rtl/cupit_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CUPIT_ROOT)/flow/constraint.sdc

# CORNERS
# The flow repairs both; the Liberty files sit outside the supply range (1.7 to 1.9 V) on both sides
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
