# imphase receiver lane

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
export MPLBACKEND := Agg

CORNER ?= tt
CONFIG := signoff/imphase.toml

.PHONY: setup test lane channel ctle-cal phase dividers plots signoff clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# short tests of every measurement the project writes
test: setup
	$(PYTHON) -m pytest -q tests

# the lane on transistors at one corner
lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

channel: setup
	signoff sim $(CONFIG) channel --corner tt

# longer runs, outside CI; their results are recorded in doc/notes
ctle-cal: setup
	$(PYTHON) benches/ctle.py --cal --corner $(CORNER)

phase: setup
	$(PYTHON) benches/phase.py --corner $(CORNER)

dividers: setup
	$(PYTHON) -m imphase.dividers --corner ss --corner ff --points 16 --jobs 2

# plots for the documentation
plots: setup
	$(PYTHON) benches/channel.py --plot doc/img/channel_loss.png
	$(PYTHON) benches/lane.py --corner tt --plot doc/img/eye_ctle_tt.png

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
