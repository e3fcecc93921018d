# imphase receiver lane

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
export MPLBACKEND := Agg

CORNER ?= tt
JOBS ?= 2
CONFIG := signoff/imphase.toml

.PHONY: setup build test lane model params channel ctle-cal phase codestep dividers cml2cmos mismatch plots model-plots signoff clean crossed \
	logic logic-lint logic-synth logic-reset logic-units logic-train logic-bench

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

RTL := $(wildcard rtl/*.sv)

# the RTL inside the lane model, built with Verilator into build/logic
build: setup build/logic/liblogic.so

build/logic/liblogic.so: $(RTL) lanemodel/harness.cpp
	$(PYTHON) -c "from lanemodel import logic; logic.build()"

# short tests of every measurement, the logic's own checks and the model
test: build
	$(PYTHON) -m pytest -q tests

# the lane on transistors at one corner
lane: build
	signoff sim $(CONFIG) lane --corner $(CORNER)

# the lane at the slow corner with every wire load doubled, recorded outside CI
.PHONY: lane-wire2
lane-wire2: build
	signoff sim $(CONFIG) lane --corner ss --at wire_scale=2

# the model bench (block runs and the logic on the model) at one corner
model: build
	signoff sim $(CONFIG) model --corner $(CORNER)

# the model's parameters from their transistor runs, at every corner
params: setup
	for corner in tt ss ff; do $(PYTHON) -m imphase.parameters --corner $$corner || exit 1; done

channel: setup
	signoff sim $(CONFIG) channel --corner tt

# longer runs, outside CI; their results are recorded in doc/notes
ctle-cal: setup
	$(PYTHON) benches/ctle.py --cal --corner $(CORNER)

phase: setup
	$(PYTHON) benches/phase.py --corner $(CORNER)

# the slicer's offset, trim search and trim range over 20 mismatch seeds
.PHONY: slicer
slicer: setup
	$(PYTHON) benches/slicer.py --corner $(CORNER)

cml2cmos: setup
	$(PYTHON) -m imphase.spice benches/design/cml2cmos_tb.sp --corner $(CORNER)
	$(PYTHON) -m imphase.spice benches/design/cml2cmos_park.sp --corner $(CORNER)

# each block's shortest benches at the four crossed corners: corner, then the values that replace its own
CROSSINGS := X1:ss:temp=-40 X2:ff:vdd=0.665,temp=125 X3:ff:res_scale=1.2,cap_scale=1.2 X4:ss:res_scale=0.8,cap_scale=0.8
CROSSED_DECKS := bias_tb cml2cmos_tb cml2cmos_park dcdb_steps slicer_dynamic slicer_trip demux_single

crossed: build
	for crossing in $(CROSSINGS); do \
		name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; values=$${rest#*:}; \
		at=$$(echo $$values | sed 's/^/--at /; s/,/ --at /g'); \
		set=$$(echo $$values | sed 's/^/--set /; s/,/ --set /g'); \
		signoff sim $(CONFIG) ctle model -j 2 --corner $$corner $$at --out build/run/crossed/$$name/signoff || exit 1; \
		for deck in $(CROSSED_DECKS); do \
			$(PYTHON) -m imphase.spice benches/design/$$deck.sp --corner $$corner $$set \
				--out build/run/crossed/$$name/$$deck || exit 1; \
		done; \
		$(PYTHON) -m imphase.dividers --single build/run/crossed/$$name/demux_single || exit 1; \
	done

# the 12-seed mismatch run of refbuf and both phase paths at tt
mismatch: setup
	$(PYTHON) benches/mismatch.py --corner tt

# code steps while the clocks run, at the slow and fast corners
codestep: setup
	for corner in ss ff; do $(PYTHON) benches/codestep.py --corner $$corner || exit 1; done

# release sweep at the slow and fast corners, at one wire load scale
dividers: setup
	$(PYTHON) -m imphase.dividers --corner ss --corner ff --points 16 --jobs $(JOBS) --set wire_scale=$(WIRE_SCALE)

# two lanes' clock paths on one reference and supply network, lane A stepping against lane A parked
.PHONY: second-lane
second-lane: setup
	$(PYTHON) benches/second_lane.py --corner $(CORNER)

# setup and hold time left at the first demux flip-flops, at one corner and wire scale
.PHONY: timing
WIRE_SCALE ?= 1.0
timing: setup
	$(PYTHON) benches/timing.py --corner $(CORNER) --set wire_scale=$(WIRE_SCALE)

# reset hops and bit map of the divider release chain, at one corner and wire scale
.PHONY: release
release: setup
	$(PYTHON) benches/release.py --corner $(CORNER) --set wire_scale=$(WIRE_SCALE)

# plots for the documentation
plots: setup
	$(PYTHON) benches/channel.py --plot doc/img/channel_loss.png
	$(PYTHON) benches/lane.py --corner tt --plot doc/img/eye_ctle_tt.png

# the model on your own channel at one corner: PULSE=pads pulse file or DECK=channel deck
.PHONY: model-channel
model-channel: build
	$(PYTHON) -m lanemodel --corner $(CORNER) $(if $(PULSE),--pulse $(PULSE)) $(if $(DECK),--deck $(DECK)) \
		--run build/run/model-channel/$(CORNER) --plots build/run/model-channel/$(CORNER)

# the model's training trace and margin scan on the measured tt parameters
model-plots: build
	$(PYTHON) -m lanemodel.plots lanemodel/corners/tt.json --out doc/img
	$(PYTHON) -m lanemodel.plots --corners lanemodel/corners/tt.json lanemodel/corners/ss.json lanemodel/corners/ff.json --out doc/img

# lane logic: lint, synthesis, reset test, decode and PRBS units, training self-check
logic-lint:
	verilator --lint-only -Wall --top-module rx_logic $(RTL)

logic-synth: setup
	yosys -p 'read_slang $(RTL) --top rx_logic; hierarchy -check -top rx_logic; synth -top rx_logic; stat'
	$(PYTHON) tests/logic/rtl_checks.py synth

logic-reset: setup
	$(PYTHON) tests/logic/rtl_checks.py reset

logic-units: setup
	$(PYTHON) tests/logic/rtl_checks.py units

logic-train: setup
	$(PYTHON) tests/logic/rtl_checks.py train

logic: logic-lint logic-synth logic-reset logic-units logic-train

# the logic's cocotb cases around the lane model and its Icarus reset test
logic-bench: build
	signoff sim $(CONFIG) logic --corner tt

# the logic through the kit's stock OpenROAD flow, routed and timed at the slow and fast corners
.PHONY: flow flow-image
flow: setup
	$(PYTHON) benches/flow.py --run build/flow

# the routed logic of the last make flow or bench flow timed again at both corners
# with the present constraints, failing on a negative slack or too small a derate
.PHONY: flow-retime
flow-retime:
	$(PYTHON) benches/flow.py --retime --run build/flow

# the picture of the routed logic in doc/img, from the last make flow
flow-image:
	$(MAKE) -f flow/Makefile FLOW_WORK=$(abspath build/flow/work) gds
	$(PYTHON_EXE) flow/layout_image.py

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
