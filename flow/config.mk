# waksar sequencer on sky130hd, stock OpenROAD flow

WAKSAR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = waksar_sequencer
export DESIGN_NICKNAME = waksar_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(WAKSAR_ROOT)/rtl/waksar_sequencer.sv
export SDC_FILE = $(WAKSAR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# The slowest and fastest libraries within the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Small clock buffers: the tree draws a third of the block's power, and the
# 32 MHz clock leaves plenty of slack for the slower edges
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100
export NUM_CORES = 2
