# ==============================================================================
# Makefile  HABIT build, benches and tests
# ==============================================================================

SHELL   := /bin/bash
CONFIG  := signoff/habit.toml
ARRAY_CONFIG := signoff/habit_array.toml
CORNER  ?= tt
VENV    := .venv
PYTHON  := $(VENV)/bin/python
PACKAGES := numpy scipy pytest matplotlib

export TMPDIR ?= /tmp

CORNERS := ss_hot ss_cold ff_hot fs_hot
CORNER_RUNS := $(patsubst %,pattern-%,$(CORNERS))

BENCHES := pattern access column hold_cell hold vpp loop vpp_start power soa \
           disturb sense_trip decoder rowdrv wdrv ctrl

.PHONY: all build venv test demo signoff pending clean corners layout $(BENCHES) $(CORNER_RUNS)

all: build

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

# ------------------------------------------------------------------------------
# Control logic netlist and bench inputs
# ------------------------------------------------------------------------------

STIMULI := $(patsubst %,build/stimulus/%.inc,pattern power disturb hold)

build: build/habit_ctrl.spice $(STIMULI) layout

build/habit_ctrl.json: rtl/habit_ctrl.sv rtl/habit_ctrl.tcl
	mkdir -p build
	yosys -q -l build/habit_ctrl.yosys.log -c rtl/habit_ctrl.tcl

build/habit_ctrl.spice: build/habit_ctrl.json habit/netlist.py | venv
	$(PYTHON) -m habit.netlist build/habit_ctrl.json -o $@

build/stimulus/%.inc: habit/stimulus.py | venv
	$(PYTHON) -m habit.stimulus $* -o $@

# ------------------------------------------------------------------------------
# Array layout and its picture
# ------------------------------------------------------------------------------

# Always redrawn (a few seconds), so that a patched script never meets an old GDS.
layout:
	mkdir -p build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/habit_array.py \
	    -rd gds=build/habit_array.gds -rd png=doc/habit_array.png

# ------------------------------------------------------------------------------
# Benches, one corner each (make column CORNER=ff_hot)
# ------------------------------------------------------------------------------

$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

demo: build
	signoff sim $(CONFIG) pattern --corner tt

# The checkerboard at the other corners, in plain ngspice, while signoff cannot
# run that row (signoff/pending). Run them side by side with make -j.
corners: $(CORNER_RUNS)

$(CORNER_RUNS): pattern-%: build
	$(PYTHON) -m habit.corner pattern $*

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The corner runs go side by side with the sign-off; either one failing fails.
test: build
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/corner
	@$(MAKE) --no-print-directory -j4 corners > build/corner/corners.log 2>&1 & corners=$$!; \
	signoff run $(CONFIG); signed=$$?; \
	signoff run $(ARRAY_CONFIG); drawn=$$?; \
	wait $$corners; ran=$$?; \
	echo "Checkerboard at the other corners (python3 -m habit.corner):"; cat build/corner/corners.log; \
	echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	test $$signed -eq 0 -a $$drawn -eq 0 -a $$ran -eq 0

pending:
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
