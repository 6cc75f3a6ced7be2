CONFIG := signoff/restria.toml
PYTHON ?= python3
SIM_RUN := build/signoff/restria.sim.divide/spec/divide/tt_1v80_27C

.PHONY: all sim test unit signoff sizing clean

all: test

# divide bench at typical, with a plot of the locked outputs
sim:
	signoff sim $(CONFIG) divide --corner tt_1v80_27C --samples 0
	$(PYTHON) -m restria.plot $(SIM_RUN) doc/divide_tt.png

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: unit signoff

sizing:
	$(PYTHON) sizing/tables.py

clean:
	rm -rf build
