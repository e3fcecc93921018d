# Lane logic through the stock OpenROAD flow

FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FLOW_WORK ?= $(FLOW_PROJECT)/build/flow
FLOW_CORES ?= 2
FLOW_LOGS := $(FLOW_WORK)/logs/asap7/rx_logic/base

ORFS := $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(FLOW_PROJECT)/flow/config.mk \
	WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES)

.PHONY: all routed timing gds clean

all: routed timing

# route, fill, extract and the flow's own final report, without the GDS
routed:
	$(ORFS) $(FLOW_LOGS)/6_report.log

# each corner in a session of its own
timing:
	for corner in slow fast; do \
		$(ORFS) run RUN_SCRIPT=$(FLOW_PROJECT)/flow/timing.tcl RUN_LOG_NAME_STEM=7_timing_$$corner \
			TIMING_CORNER=$$corner || exit 1; \
	done

gds:
	$(ORFS) gds

clean:
	rm -rf $(FLOW_WORK)
