# cal_ctrl on sky130hd. flow/run.py gives make DESIGN_CONFIG, WORK_HOME and NUM_CORES.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = cal_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal_ctrl.sv $(PROJECT_DIR)/rtl/refresh_table.sv
export SDC_FILE = $(FLOW_DIR)/cal_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
# ORFS takes the SDC's period as ABC's target in ps, but our SDC is in ns.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Slow and fast corners. At 1.60 V the kit's ss cells are slower cold than hot, and ff at 1.95 V
# is the fastest view near our 1.98 V top, so both corners sit at -40 C.
ifeq ($(PDK_ROOT),)
  $(error PDK_ROOT is not set)
endif
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.55

# Repairs leave 100 ps of setup and hold to spare, because the flow judges them on estimated
# parasitics until the last step.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
