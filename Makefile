# buttrack: benches, tests and sign-off
CORNER ?= typical
CONFIG := signoff/buttrack.toml
CORE_CONFIG := signoff/input_core.toml
SIM := signoff sim $(CONFIG)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BENCHES := settle trim trim_drift offset_cm offset_terms loop adapter returns reference recovery pedestal droop supply startup system switch long_track track_start noise model

.PHONY: all setup plot_setup rtl layout layout_png datasheet_png crossings compensation_spread typical logic flow $(RECORDS) test unit signoff $(BENCHES) clean

all: rtl layout

# Python packages that the benches' scripts and the tests import
setup:
	python3 -c "import numpy, pytest" 2>/dev/null \
	  || python3 -m pip install --quiet --disable-pip-version-check numpy pytest \
	  || python3 -m pip install --quiet --disable-pip-version-check --break-system-packages numpy pytest

rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s trim_sar_cosim -o $@ $<

# input core drawn from the kit's generators; Magic exits 0 on a script error, so the GDS is checked
layout: build/layout/input_core.gds

build/layout/input_core.gds: layout/input_core.tcl
	mkdir -p build/layout
	$(MAGIC) layout/input_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 20 build/layout/magic.log; echo "layout: no GDS written" >&2; exit 1; }

# the committed picture of the drawn core
layout_png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/input_core.gds doc/input_core_layout.png

# one bench at one corner, CORNER=typical by default
$(BENCHES): setup rtl layout
	$(SIM) $@ --corner $(CORNER)

# the blocks' benches and every loop at the crossings of the specification's ranges, outside CI
CROSSINGS := slow_hot,fast_cold,fast_hot_low,slow_passives_low,fast_passives_high
CROSSING_BENCHES := startup adapter loop returns reference switch pedestal settle track_start

crossings: setup rtl layout
	mkdir -p build/crossings
	status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
	  grep -v '^Not a sign-off' build/crossings/$$bench.log; \
	done; exit $$status

# settle bench at the three corners with Cc and Rz 15 % below and above, on patched copies in build/
compensation_spread: setup rtl layout
	python3 scripts/compensation_spread.py build/compensation_spread

# the logic's testbench around the model and its reset test, in Icarus
logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic bash benches/logic.sh

# the trim logic through the stock OpenROAD flow on sky130hd
flow:
	bash scripts/flow.sh build/flow

# long records on the model, outside CI, from a parameter file that the model bench wrote
PARAMS ?= tests/cases/buttrack_typical.params
RECORDS := model_spectrum model_transfer model_trim_sweep

$(RECORDS): setup
	python3 scripts/model_records.py $(@:model_%=%) $(PARAMS) build/records

# Python package that the datasheet's plots import
plot_setup: setup
	python3 -c "import matplotlib" 2>/dev/null \
	  || python3 -m pip install --quiet --disable-pip-version-check matplotlib \
	  || python3 -m pip install --quiet --disable-pip-version-check --break-system-packages matplotlib

# the datasheet's PNGs from a sign-off run's own files; LABEL names that run in every caption
SIGNOFF_RUN ?= build/signoff/buttrack
PLOTS ?= settle,offset_cm,pedestal,spectrum

datasheet_png: plot_setup
	@test -n "$(LABEL)" || { echo "datasheet_png: LABEL must name the run, e.g. LABEL='sign-off run of 25 December 2026, commit 98faac5'" >&2; exit 1; }
	python3 scripts/datasheet_plots.py $(SIGNOFF_RUN) "$(LABEL)" --only $(PLOTS)

# the whole circuit with the logic at the typical corner
typical: setup rtl layout
	$(SIM) system --corner typical

unit: setup
	python3 -m pytest -q tests

signoff: setup rtl layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build spec
