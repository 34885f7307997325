export DESIGN_NAME = bloquad_logic
export DESIGN_NICKNAME = bloquad_logic
export PLATFORM = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the SDC names its periods through variables, which the stock flow's scan for abc cannot read
export ABC_CLOCK_PERIOD_IN_PS = 8.0

export CORE_UTILIZATION = 40

# the grid's last met4 stripe sits on the core's edge, and at the stock 1 um margin its vias come within met3 spacing of the pins
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# repair at both ends of the supply and temperature range, since one corner leaves the other failing
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
