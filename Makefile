# renfold-sense build and check targets

SIGNOFF ?= signoff
PYTHON ?= python3
CORES ?= $(shell nproc)
CORNER ?= tt

.PHONY: setup benches march march64 test signoff bench pending clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

benches:
	$(PYTHON) tools/make_benches.py

march: benches
	$(SIGNOFF) sim signoff/renfold.toml march --corner $(CORNER) --out build/march/$(CORNER)

march64: benches
	$(SIGNOFF) sim benches/march64.toml march64 --corner $(CORNER) --out build/march64/$(CORNER)

test:
	$(PYTHON) -m pytest -v tests

bench:
	$(SIGNOFF) sim signoff/renfold.toml $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)/$(CORNER)

signoff:
	$(SIGNOFF) run signoff/renfold.toml -j $(CORES)

pending:
	@cat signoff/pending

clean:
	rm -rf build
