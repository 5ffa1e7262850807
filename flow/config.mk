# paths count from this file, so a clone works from any folder
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PDK_ROOT ?= /opt/pdk
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM    = sky130hd
export DESIGN_NAME = trim_engine

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES := $(abspath $(FLOW_DIR)/../rtl/trim_engine.sv)
export SDC_FILE      := $(FLOW_DIR)/constraint.sdc
export SYNTH_ARGS    = -noabc

# abc's target in ps, since the flow would read the SDC's period in ns as ps
export ABC_CLOCK_PERIOD_IN_PS = 62500

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# slow and fast libraries bracket the 1.71 to 1.89 V, 0 to 85 C range
export CORNERS        = slow fast
export SLOW_LIB_FILES := $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES := $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.2
export OR_SEED           = 7
export NUM_CORES         ?= 2
