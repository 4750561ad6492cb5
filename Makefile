PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIG = signoff/sourdine.toml

GENERATED = cells/sourdine_ctrl.sp cells/sourdine_ram.sp cells/array.sp benches/array_6t.sp \
	benches/macro_stimulus.inc benches/power_stimulus.inc benches/reset_stimulus.inc \
	benches/macro_background.ic benches/power_background.ic benches/reset_background.ic

.PHONY: all netlists layout layout-rules wire-caps pictures check-generated pytest signoff signoff-array test macro clean

GDS = build/gds/array.gds

all: netlists layout

netlists:
	$(PYTHON) cells/ctrl_netlist.py
	$(PYTHON) cells/sourdine_ram.py
	$(PYTHON) cells/array.py netlist
	$(PYTHON) benches/stimulus.py
	$(PYTHON) benches/background.py

layout: $(GDS)

$(GDS): layout/array.py
	$(PYTHON) layout/array.py $@

layout-rules: $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

# extracted line capacitance against the first cut's estimates
wire-caps: $(GDS)
	$(SIGNOFF) extract signoff/array.toml array
	$(PYTHON) layout/wire_caps.py build/extracted/array.spice

# the bit cell and a corner of the array, for doc/layout.rst
pictures: $(GDS)
	$(PYTHON) layout/pictures.py $(GDS)

# the committed generated files must equal what their generators write now
check-generated: netlists
	git diff --exit-code -- $(GENERATED)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

signoff-array: $(GDS)
	$(SIGNOFF) run -j $(JOBS) signoff/array.toml

test: check-generated pytest layout-rules signoff-array signoff

macro:
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

clean:
	rm -rf build
