ENCODER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ENCODER_ROOT := $(abspath $(ENCODER_FLOW)/../..)
PDK_ROOT ?= /opt/pdk
ENCODER_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = agamo_encoder
export DESIGN_NICKNAME = agamo_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(ENCODER_ROOT)/rtl/agamo_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ENCODER_FLOW)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ENCODER_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(ENCODER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# extraction rules of the timing step, max RC at slow and min RC at fast
SLOW_RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
FAST_RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre

# floorplan
# a strip under the core's row, as long as its 63 t outputs, with the thermometer pins on the top edge
# under them (io.tcl) and clk, pd and code on the bottom edge
export DIE_AREA = 0 0 1240 43.52
export CORE_AREA = 5.52 10.88 1233.72 32.64
export IO_CONSTRAINTS = $(ENCODER_FLOW)/io.tcl
export PDN_TCL = $(ENCODER_FLOW)/pdn.tcl

# port buffer named, since buffer_ports otherwise puts the delay cell clkdlybuf4s15_1 on every port
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# effort
export NUM_CORES = 1
export DETAILED_ROUTE_END_ITERATION = 10
