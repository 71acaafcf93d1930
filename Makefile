# renfold-sense build and check targets

SIGNOFF ?= signoff
PYTHON ?= python3
CORES ?= $(shell nproc)
CORNER ?= tt
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: setup benches layout layout-png march march64 test sequencer flow signoff bench pending clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

benches:
	$(PYTHON) tools/make_benches.py

layout:
	mkdir -p build/layout
	$(MAGIC) layout/sa.tcl
	$(MAGIC) layout/slice.tcl

layout-png: layout
	$(SIGNOFF) extract signoff/slice.toml slice
	$(KLAYOUT_PYTHON) tools/layout_png.py build/extracted/slice.gds doc/slice-layout.png --width 240

march: benches layout
	$(SIGNOFF) sim signoff/renfold.toml march --corner $(CORNER) --out build/march/$(CORNER)

march64: benches layout
	$(SIGNOFF) sim benches/march64.toml march64 --corner $(CORNER) --out build/march64/$(CORNER)

test:
	$(PYTHON) -m pytest -v tests

sequencer:
	$(PYTHON) tb/run.py

flow:
	bash flow/run.sh

bench: layout
	$(SIGNOFF) sim signoff/renfold.toml $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)/$(CORNER)

signoff: layout
	$(SIGNOFF) run signoff/renfold.toml -j $(CORES)
	$(SIGNOFF) run signoff/slice.toml -j $(CORES)

pending:
	@cat signoff/pending

clean:
	rm -rf build
