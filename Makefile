PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIG = signoff/sourdine.toml

GENERATED = cells/sourdine_ctrl.sp cells/sourdine_ram.sp cells/array.sp benches/array_6t.sp \
	benches/macro_stimulus.inc benches/power_stimulus.inc benches/reset_stimulus.inc \
	benches/macro_background.ic benches/power_background.ic benches/reset_background.ic

.PHONY: all netlists check-generated pytest signoff test macro clean

all: netlists

netlists:
	$(PYTHON) cells/ctrl_netlist.py
	$(PYTHON) cells/sourdine_ram.py
	$(PYTHON) cells/array.py netlist
	$(PYTHON) benches/stimulus.py
	$(PYTHON) benches/background.py

# the committed generated files must equal what their generators write now
check-generated: netlists
	git diff --exit-code -- $(GENERATED)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

test: check-generated pytest signoff

macro:
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

clean:
	rm -rf build
