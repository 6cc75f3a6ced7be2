CONFIG := signoff/restria.toml
CROSSINGS := crossings/restria_crossings.toml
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

.PHONY: all venv sim test unit signoff crossings sizing layout clean

all: test

venv: $(VENV)/installed

$(VENV)/installed: Makefile
	$(BOOTSTRAP_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q $(PACKAGES)
	touch $@

# divide bench at typical, with a plot of the locked outputs
sim: venv
	signoff sim $(CONFIG) divide --corner tt_1v80_27C --samples 0
	$(PYTHON) -m restria.plot $(SIM_RUN) doc/divide_tt.png

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

test: unit signoff

# crossing corners, run by hand and never in CI
crossings: venv
	signoff run $(CROSSINGS)

sizing: venv
	$(PYTHON) sizing/tables.py

# drawn cores, with copies of their schematics that leave out the wire-estimate
# capacitors, because LVS refuses ideal elements
DRAWN := restria_ring restria_gm

layout: venv
	$(PYTHON) layout/draw.py
	mkdir -p build/layout_schematic
	for cell in $(DRAWN); do grep -v -i '^c' spice/$$cell.spice > build/layout_schematic/$$cell.spice; done
	klayout -zz -r layout/plot.py

clean:
	rm -rf build
