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

BENCHES := pattern access column hold_cell hold vpp loop vpp_start power soa \
           disturb sense_trip decoder rowdrv wdrv ctrl logic agreement yield codes

.PHONY: all build venv test demo signoff pending clean layout crossings flow plots $(BENCHES)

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
STATES  := $(patsubst %,build/state/%_state.inc,column sense_trip access hold_cell pattern power hold disturb soa vpp)

build: build/habit_ctrl.spice build/habit_ctrl_mixed.spice build/habit_macro_mixed.spice $(STIMULI) $(STATES) layout

build/habit_ctrl.json: rtl/habit_ctrl.sv rtl/habit_ctrl.tcl
	mkdir -p build
	yosys -q -l build/habit_ctrl.yosys.log -c rtl/habit_ctrl.tcl

build/habit_ctrl.spice: build/habit_ctrl.json habit/netlist.py | venv
	$(PYTHON) -m habit.netlist build/habit_ctrl.json -o $@

# flip-flops and latches in XSPICE, for the whole-macro benches but power
build/habit_ctrl_mixed.spice: build/habit_ctrl.json habit/mixed.py habit/netlist.py | venv
	$(PYTHON) -m habit.mixed logic build/habit_ctrl.json -o $@

build/habit_macro_mixed.spice: cells/habit_macro.spice habit/mixed.py | venv
	$(PYTHON) -m habit.mixed macro cells/habit_macro.spice -o $@

build/stimulus/%.inc: habit/stimulus.py | venv
	$(PYTHON) -m habit.stimulus $* -o $@

build/state/%_state.inc: habit/state.py habit/cells.py cells/habit_sense.spice cells/habit_sense_bias.spice \
                          cells/habit_sense_column.spice cells/habit_sense_front.spice \
                          cells/habit_vpp_ota.spice cells/habit_vpp_stage.spice | venv
	$(PYTHON) -m habit.state $* -o $@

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

# The flow times its own slow and fast corners, so it runs at tt alone.
flow: build
	signoff sim $(CONFIG) flow --corner tt

# ------------------------------------------------------------------------------
# Crossings, outside CI (make -j4 crossings runs four at a time)
# ------------------------------------------------------------------------------

CROSSINGS      := ss_cold_rail_high ff_hot_low_supply ss_hot_fast_passives ff_hot_slow_passives
CROSS_BENCHES  := vpp loop vpp_start column sense_trip access decoder rowdrv wdrv ctrl
CROSS_RUNS     := $(foreach bench,$(CROSS_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).log))

crossings: $(CROSS_RUNS)
	@grep -H -E '^(row|Not a sign-off)' $(CROSS_RUNS)

build/crossings/%.log: build
	@mkdir -p build/crossings
	signoff sim sweeps/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	    --out build/crossings/$* > $@.part 2>&1 && mv $@.part $@

# ------------------------------------------------------------------------------
# Datasheet plots (make plots RUN=hold bench folder READ=access read_waveform.dat)
# ------------------------------------------------------------------------------

plots: | venv
	@test -n "$(RUN)" || { echo "make plots needs RUN, the folder of a hold bench run"; exit 1; }
	$(PYTHON) doc/plots.py $(RUN) $(if $(READ),--read $(READ))

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG); signed=$$?; \
	signoff run $(ARRAY_CONFIG); drawn=$$?; \
	echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	test $$signed -eq 0 -a $$drawn -eq 0

pending:
	@grep -vE '^\s*(#|$$)' signoff/pending

clean:
	rm -rf build
