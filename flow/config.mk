FLATS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = flats_dwa
export DESIGN_NICKNAME = flats_dwa
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLATS_ROOT)/rtl/flats_dwa.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLATS_ROOT)/flow/constraint.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
# a222oi_1 is kept out of synthesis, because its three-high PMOS stack alone takes 0.85 ns of the
# 2.0 ns selection budget at the slow corner. The selection then maps to a22oi and nand4.
export DONT_USE_CELLS += sky130_fd_sc_hd__a222oi_1

# The port buffers are named, because the default here is a delay cell of 0.5 ns at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# FLOORPLAN
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5

# REPAIR
export HOLD_SLACK_MARGIN = 0.1

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL  = $(WORK_HOME)/conb_padding.tcl
export PRE_CTS_TCL           = $(WORK_HOME)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(WORK_HOME)/conb_padding.tcl
