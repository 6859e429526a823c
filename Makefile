# SOPHY build and checks

PYTHON ?= python3
CONFIG := signoff/sophy.toml
BENCHES := trip response power enable powerup ripple taprange stress function
JOBS ?= 8

.PHONY: all deps tables tables-commit sim check test signoff clean

all: tables

# rebuild the sizing tables from ngspice sweeps
tables:
	$(PYTHON) -m sizing.gmid --out build/tables --jobs $(JOBS)
	$(PYTHON) -m sizing.delay --out build/tables --jobs $(JOBS)

# refresh the committed tables after a sweep change
tables-commit:
	$(PYTHON) -m sizing.gmid --out sizing/tables --jobs $(JOBS)
	$(PYTHON) -m sizing.delay --out sizing/tables --jobs $(JOBS)

# whole monitor at the typical corner
sim:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner typical --samples 0 || exit 1; \
	done

deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: deps tables test signoff

clean:
	rm -rf build
