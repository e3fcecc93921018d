# Lane logic in the stock flow for ASAP7

export PLATFORM    = asap7
export DESIGN_NAME = rx_logic

export LOGIC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(sort $(wildcard $(LOGIC_FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LOGIC_FLOW_DIR)/rx_logic.sdc

# SLVT cells, with adders left to ABC rather than mapped to ripple chains of
# full adders, so that the loop filter and the register read meet 1 GHz at ss
export ASAP7_USE_VT = SLVT
export ADDER_MAP_FILE =

# synthesis on the slow corner, timing repaired at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# One site of room on either side of every cell. Without it the pin access of
# global and detailed routing took 472 CPU s, with it 76 s.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# margins in ps
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN = 10

# Timing-driven global placement stopped on an assertion in the resizer's slack
# search, and the logic is small enough to place without it.
export GPL_TIMING_DRIVEN = 0

# Outputs stay unbuffered, because a buffer at the rclk port makes the tree
# builder skip the whole rclk net. Every output is a flip-flop's.
export BUFFER_PORTS_ARGS = -inputs

# global routing with M2 and M3 derated more than the upper layers
export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl

# no cloning of clock inverters before the tree
export PRE_CTS_TCL = $(LOGIC_FLOW_DIR)/cts_pre.tcl
