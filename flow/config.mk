# ORFS design configuration of trim_sar on sky130hd (run by benches/flow.py)

GLOSTACK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_sar
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(GLOSTACK_FLOW)/../rtl/trim_sar.sv
export SDC_FILE           = $(GLOSTACK_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners: slow at low supply and hot, fast at high supply and cold.
# The kit has no fast view at 1.98 V, so the nearest one (1.95 V) is used.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 60 um square core, so that the grid's met4 and met5 stripes cross it
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.2
