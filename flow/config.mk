# ew_cal on sky130hd, for the stock OpenROAD flow

export DESIGN_NAME = ew_cal
export DESIGN_NICKNAME = ew_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/ew_cal.sv
export SDC_FILE = $(DESIGN_DIR)/ew_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# abc takes the period in ps, so we give it the 1 us clock here rather than let the flow read 1000 from the SDC
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90

export TMPDIR = /tmp
