# ----------------------------------------------------------------------
# Makefile   Hebline build, benches, tests and sign-off
# ----------------------------------------------------------------------

SHELL     := /bin/bash
PYTHON    ?= /usr/bin/python3
VENV      := build/venv
BIN       := $(abspath $(VENV))/bin
export PATH := $(BIN):$(PATH)

CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STIMULUS  := $(patsubst %,benches/%_stimulus.inc,stage settle wake nyquist)

LOGIC     := build/hebline_digital.vvp

CROSSINGS := slow_hot,fast_low,typ_hot,slow_low_rc,fast_high_rc
CROSSING_BENCHES := settle loops startup wake threshold tracking

.PHONY: all setup stage layout layout-plot flow test unit signoff pending stimulus lock plots docs crossings trim taps clean

all: test

# ----------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------
stage: setup $(LOGIC)
	signoff sim signoff/hebline.toml stage --corner tt

stimulus:
	$(PYTHON) benches/stimulus.py

# copies the locked limits into the project, where CI reads them
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# each block's shortest bench at the crossings of the specification's
# ranges, outside CI; doc/crossings.py tabulates the figures
crossings: setup layout
	@status=0; signoff sim sweeps/hebline_sweeps.toml $(CROSSING_BENCHES) \
	    --corner $(CROSSINGS) --samples 0 -j 8 --out build/crossings || status=$$?; \
	$(BIN)/python doc/crossings.py build/crossings $(CROSSING_BENCHES) > doc/crossings.rst && exit $$status

# the trim search over 50 mismatch samples, outside CI
trim: setup layout
	signoff sim sweeps/hebline_sweeps.toml trim --corner tt -j 8 --out build/trim

# the replica target at every TRIM code, nominal and over 50 mismatch
# samples, outside CI
taps: setup
	signoff sim sweeps/hebline_sweeps.toml taps --corner tt --samples 0 --out build/taps
	signoff sim sweeps/hebline_sweeps.toml taps --corner tt -j 2 --out build/taps_mismatch

plots: setup
	$(BIN)/python doc/plots.py

docs: setup
	$(BIN)/python doc/results.py --write

# ----------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------
# The stage bench runs hebline_digital in Icarus. The top module is named,
# because d_cosim takes the ports of the first top module that it finds.
# The bench stands for a typical die that wakes with its trim already
# found and held, so TRIM starts at that die's code rather than at the
# power-on code, which the estimator leaves only after some 41,000
# conversions.
TRIMMED_CODE := 16

$(LOGIC): rtl/hebline_digital.sv
	@mkdir -p build
	iverilog -g2012 -s hebline_digital -P hebline_digital.TRIM_RESET=$(TRIMMED_CODE) -o $@ $< \
	    || { rm -f $@; exit 1; }

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# always redrawn, because it takes a second and a planted fault edits the script
layout:
	@mkdir -p build
	@rm -f build/amp_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/amp_core.tcl </dev/null >build/amp_core.magic.log 2>&1 \
	    || { tail -20 build/amp_core.magic.log; exit 1; }
	@! grep -a "^Error" build/amp_core.magic.log
	@test -s build/amp_core.gds || { echo "build/amp_core.gds was not written"; exit 1; }

layout-plot: layout
	$(PYTHON_EXE) layout/render.py

# ----------------------------------------------------------------------
# Estimator flow
# ----------------------------------------------------------------------
# hebline_digital through ORFS on sky130hd, outside signoff; the routed
# GDS is build/flow/results/sky130hd/hebline_digital/base/6_final.gds
flow:
	flow/run.sh

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test: unit signoff pending

unit: setup
	$(BIN)/python -m pytest -q tests

# The configurations run side by side, each into its own log, because the
# stage's long last runs leave cores idle that the drawn core can use. Their
# cores add up to the machine's and no more: with eleven runs on eight cores
# every ngspice run took 1.6 to 1.8 times the CPU time that it takes alone.
# The drawn core's configuration ends within some 15 minutes on one core,
# while the stage's takes about 30 on the rest.
CORES       := $(shell nproc)
CORE_CORES  := 1
STAGE_CORES := $(shell echo $$(( $(CORES) > $(CORE_CORES) ? $(CORES) - $(CORE_CORES) : 1 )))

signoff: setup layout $(LOGIC)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cores=$$(if [ $$name = hebline ]; then echo $(STAGE_CORES); else echo $(CORE_CORES); fi); \
	    ( signoff run $$config -j $$cores > build/logs/$$name.log 2>&1; \
	      echo $$? > build/logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending (rows not met, parts not built)"
	@cat signoff/pending

clean:
	rm -rf build
