ALBEDO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = albedo_ctrl
export DESIGN_NICKNAME = albedo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(ALBEDO_ROOT)/rtl/albedo_ctrl.sv
export SDC_FILE = $(ALBEDO_ROOT)/flow/albedo_ctrl.sdc

# yosys reads the SystemVerilog (enum, packed struct, functions) through slang
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The port cells are the kit buffers that the converter's benches simulate.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# floorplan and repair
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.10

export NUM_CORES = 2
