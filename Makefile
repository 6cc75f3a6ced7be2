CONFIG := signoff/restria.toml
CROSSINGS := crossings/restria_crossings.toml
SWEEPS := sweeps/restria_sweeps.toml
SIM_RUN := build/signoff/restria.sim.divide/spec/divide/tt_1v80_27C

# own Python environment
# signoff runs the post scripts and command benches as plain python3, so the
# environment goes first on PATH for every recipe. The interpreter that makes it
# is looked up before that.
BOOTSTRAP_PYTHON := $(or $(shell command -v python3),python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy matplotlib pytest gdstk
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# the stock OpenROAD flow, for the logic's flow bench
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all venv sim test unit signoff logic crossings sweeps temperature-hold sizing layout datasheet clean

all: test

venv: $(VENV)/installed

$(VENV)/installed: Makefile
	$(BOOTSTRAP_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q $(PACKAGES)
	touch $@

# divide bench at typical, with a plot of the locked outputs
sim: venv layout
	signoff sim $(CONFIG) divide --corner tt_1v80_27C --samples 0
	$(PYTHON) -m restria.plot $(SIM_RUN) doc/divide_tt.png

unit: venv
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each to its own verdict, after the layout is drawn
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: venv layout logic
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff

# crossing corners, run by hand and never in CI
crossings: venv layout
	signoff run $(CROSSINGS)

# lock range against amplitude and the model's coverage at each crossing, run by hand
SWEEP_RUN ?= make sweeps in this checkout
sweeps: venv layout
	signoff run $(SWEEPS)
	signoff sim $(CROSSINGS) model --out build/signoff/restria_crossings_model
	$(PYTHON) -m restria.sweeps --run "$(SWEEP_RUN)"

# temperature-hold record: the search's code at each temperature, with both ends of the
# model's run walked on transistors, then held on transistors at the other ends; run by hand.
# The model goes one point at a time by default, because each of its runs uses two ngspice
# sessions. HOLD_JOBS=N runs N points, and N held-code runs, at once on a larger machine.
# The run-end walks go in rounds, at most HOLD_ROUNDS of them; a point still undecided
# after that stands in the record as an error. Each held-code run has its own folder, and
# one that misses a row exits non-zero, so the others go on and the record step judges
# every run from its own log. Each run reads /dev/null, so that nothing it starts can eat
# the rest of the list.
HOLD := sweeps/temperature_hold.toml
HOLD_OUT := build/signoff/temperature_hold
HOLD_JOBS ?= 1
HOLD_ROUNDS ?= 6
HOLD_MODEL = signoff sim $(HOLD) model --at temp=-40,27,85 -j $(HOLD_JOBS) --out $(HOLD_OUT)/model
HOLD_COMMIT ?= $(shell git describe --always --dirty)
HOLD_STEP = $(PYTHON) -m restria.temperature
HOLD_RUN = xargs -d '\n' -P $(HOLD_JOBS) -I{} sh -c '{} < /dev/null || echo "temperature-hold: exit $$? from {}"'
temperature-hold: venv layout
	rm -rf $(HOLD_OUT)
	$(HOLD_MODEL)
	for round in $$(seq $(HOLD_ROUNDS)); do \
		$(HOLD_STEP) probes --config $(HOLD) --out $(HOLD_OUT) > $(HOLD_OUT)/probes.txt || exit 1; \
		[ -s $(HOLD_OUT)/probes.txt ] || break; \
		$(HOLD_RUN) < $(HOLD_OUT)/probes.txt; \
	done
	$(HOLD_STEP) checks --config $(HOLD) --out $(HOLD_OUT) > $(HOLD_OUT)/checks.txt
	$(HOLD_RUN) < $(HOLD_OUT)/checks.txt
	$(HOLD_STEP) record --config $(HOLD) --out $(HOLD_OUT) \
		--commit "$(HOLD_COMMIT)" --model-command "$(HOLD_MODEL)"

sizing: venv layout
	signoff extract signoff/restria_ring.toml restria_ring
	signoff extract signoff/restria_buffer.toml restria_buffer
	$(PYTHON) sizing/tables.py

# restria_search as standard cells in SPICE, for the power-down bench
logic: venv
	$(PYTHON) -m restria.netlist build/logic/restria_search.spice

# drawn cores and their pictures
layout: venv
	$(PYTHON) layout/draw.py
	klayout -zz -r layout/plot.py

# datasheet plots from the last signoff run of restria
RUN ?= local signoff run in build/signoff/restria
datasheet: venv
	$(PYTHON) -m restria.figures --run "$(RUN)"

clean:
	rm -rf build
