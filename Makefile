# SOPHY build and checks

PYTHON ?= python3
CONFIGS := signoff/sophy.toml signoff/sophy_core.toml
BENCHES := trip response power enable reenable powerup ripple taprange stress function references ov_trip \
	ov_response ov_taprange window_trip modes window_function model
JOBS ?= $(shell nproc)
BLOCKS := sophy_comparator sophy_divider sophy_level_shifter sophy_bias sophy_output sophy_ov_output
SIGNOFF_VALUES ?= build/signoff/sophy/spec/values.csv
CHARACTERISED_CARD := build/records/characterise/spec/model/typical/sophy_comparator.model
RECORDS_CARD ?= $(CHARACTERISED_CARD)

.PHONY: all deps tables tables-commit layout rules route picture crossings curves records model sim check test signoff clean

all: tables layout model

# rebuild the sizing tables from ngspice sweeps
tables:
	$(PYTHON) -m sizing.gmid --out build/tables --jobs $(JOBS)
	$(PYTHON) -m sizing.delay --out build/tables --jobs $(JOBS)

# refresh the committed tables after a sweep change
tables-commit:
	$(PYTHON) -m sizing.gmid --out sizing/tables --jobs $(JOBS)
	$(PYTHON) -m sizing.delay --out sizing/tables --jobs $(JOBS)

# draw every block, then the top cell and its abstract
layout:
	@for cell in $(BLOCKS); do $(PYTHON) layout/$$cell.py build/layout/$$cell.gds || exit 1; done
	$(PYTHON) layout/sophy.py build/layout/sophy.gds
	$(PYTHON) layout/lef.py build/layout/sophy.gds build/lef/sophy.lef --schematic cells/sophy.spice

# measure LU.b and the wide-metal spacing on every block and the whole IP
rules: layout
	@for cell in $(BLOCKS) sophy; do $(PYTHON) layout/rules.py --check build/layout/$$cell.gds || exit 1; done

# route the abstract as a macro in a small die, and feed its supply straps from a grid
route: layout
	@command -v openroad > /dev/null || { echo "route: FAIL openroad is not on the PATH"; exit 1; }
	rm -rf build/route && mkdir -p build/route
	ROUTE_LEF=build/lef/sophy.lef ROUTE_OUT=build/route openroad -exit -no_init -threads 1 layout/route.tcl \
		> build/route/route.log 2>&1 || { tail -n 20 build/route/route.log; echo "route: FAIL openroad stopped"; exit 1; }
	$(PYTHON) layout/route_check.py build/route

# refresh the committed pictures of the core and the whole IP
picture: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/sophy_comparator.gds -rd png=doc/sophy_comparator_layout.png
	klayout -zz -r layout/plot.py -rd gds=build/layout/sophy.gds -rd png=doc/sophy_layout.png

# compile the behavioural comparator
model: build/model/sophy_comparator.osdi

build/model/sophy_comparator.osdi: model/sophy_comparator.va
	mkdir -p build/model
	openvaf model/sophy_comparator.va -o $@

# block benches at the crossed corners, outside CI
crossings:
	$(PYTHON) -m sizing.crossings --out doc/crossings.rst

# characterise the comparator at typical, always afresh
$(CHARACTERISED_CARD): layout model
	signoff sim signoff/sophy.toml model --corner typical --samples 0 -j 2 --out build/records/characterise

# records too long for CI, on the model at typical
records: model $(RECORDS_CARD)
	$(PYTHON) -m model.records --card $(RECORDS_CARD) --osdi build/model/sophy_comparator.osdi --jobs 2

# datasheet sweeps and curves, after a whole signoff run
curves: layout model
	$(PYTHON) doc/curves.py --values $(SIGNOFF_VALUES)

# whole monitor at the typical corner, one ngspice run a core
sim: deps layout model
	@echo "sim: $(words $(BENCHES)) benches at typical on $(JOBS) cores: $(BENCHES)"
	signoff sim signoff/sophy.toml $(BENCHES) --corner typical --samples 0 -j $(JOBS) --out build/sim

deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff: layout model
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: deps tables layout route model rules test signoff

clean:
	rm -rf build
