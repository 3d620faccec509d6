PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = lo_cal
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/lo_cal.sv
export SDC_FILE = $(PROJECT_DIR)/flow/lo_cal.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# The flow passes the SDC's period to ABC as picoseconds, and sky130hd's SDC is in
# nanoseconds: give ABC the 10 ns period itself.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# nproc follows OMP_NUM_THREADS, which signoff sets to the one core that it gives a
# command bench, so the flow runs on one thread there and on every core from make.
export NUM_CORES := $(shell nproc)

# FLOORPLAN
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5
