PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIG = signoff/sourdine.toml

GENERATED = cells/sourdine_ctrl.sp cells/sourdine_ram.sp cells/array.sp benches/array_6t.sp \
	benches/macro_stimulus.inc benches/power_stimulus.inc benches/reset_stimulus.inc \
	benches/macro_background.inc benches/power_background.inc benches/reset_background.inc \
	benches/leakage_background.ic benches/macro_pattern.csv benches/power_pattern.csv \
	benches/reset_pattern.csv

.PHONY: all setup netlists layout layout-rules wire-caps pictures check-generated pytest signoff \
	signoff-array test macro crossings leakage-temperature datasheet-plots clean

GDS = build/gds/array.gds

all: netlists layout

# python packages of the measurement code, once per requirements change
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	mkdir -p build && touch $@

netlists:
	$(PYTHON) cells/ctrl_netlist.py
	$(PYTHON) cells/sourdine_ram.py
	$(PYTHON) cells/array.py netlist
	$(PYTHON) benches/stimulus.py
	$(PYTHON) benches/background.py

layout: $(GDS)

$(GDS): setup layout/array.py
	$(PYTHON) layout/array.py $@

layout-rules: setup $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

# extracted line capacitance against the first cut's estimates, and the committed line loads of
# the block benches, which must equal what the extraction gives now
wire-caps: $(GDS)
	$(SIGNOFF) extract signoff/array.toml array
	$(PYTHON) layout/wire_caps.py build/extracted/array.spice --include benches/line_wire.inc
	git diff --exit-code -- benches/line_wire.inc

# the bit cell and a corner of the array, for doc/layout.rst
pictures: $(GDS)
	$(PYTHON) layout/pictures.py $(GDS)

# the committed generated files must equal what their generators write now
check-generated: netlists
	git diff --exit-code -- $(GENERATED)

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

signoff-array: $(GDS)
	$(SIGNOFF) run -j $(JOBS) signoff/array.toml

test: check-generated pytest layout-rules wire-caps signoff-array signoff

# the macro bench simulates the drawn array, so the layout comes first
macro: setup $(GDS)
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

# block benches beyond the sign-off corners, outside CI; figures go to doc/crossings.rst
CROSSINGS = ff_hot_low,ff_cold_high,ff_cap_high,ss_cap_low

crossings: setup
	$(SIGNOFF) sim -j $(JOBS) --out build/crossings/blocks --samples 8 benches/crossings.toml \
		nwl snm write_margin sa_offset leakage --corner $(CROSSINGS)
	$(SIGNOFF) sim -j $(JOBS) --out build/crossings/macro benches/crossings.toml macro \
		--corner ff_hot_low,ff_cap_high,ss_cap_low

# leakage of the extracted array at three temperatures, for the datasheet
leakage-temperature: setup $(GDS)
	$(SIGNOFF) sim -j $(JOBS) --out build/leakage_temperature $(CONFIG) leakage --corner tt,ff,ss \
		--at temp=-20,27,85

# the datasheet's plots, from a whole signoff run (RUN) and the leakage sweep
RUN ?= build/signoff/sourdine
datasheet-plots:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements-doc.txt
	$(PYTHON) -m sourdine.plots temperature --corners $(RUN) --leakage build/leakage_temperature \
		--out doc/temperature.png
	$(PYTHON) -m sourdine.plots read --run $(RUN)/spec/macro/ss_temp_-20 --vdd 1.08 --out doc/read_ss.png
	$(PYTHON) -m sourdine.plots butterfly --snm $(RUN)/spec/snm --out doc/butterfly.png
	$(PYTHON) -m sourdine.plots codes --trim $(RUN)/spec/trim/ss --out doc/trim_codes.png

clean:
	rm -rf build
