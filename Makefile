# ODDS: `make` builds the library and its committed views, `make check` tests and signs it off.

PYTHON ?= python3
VENV := build/venv
HDL21 := build/hdl21
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk

# each heavy step appends its wall and processor time to build/times.txt, which .ci/run prints
TIMES := build/times.txt
TIMED = /usr/bin/time -a -o $(TIMES) -f "$(1) %e %U %S" 

CELLS := odds_delay_1 odds_tdelay_1 odds_sample_1 odds_tff_1 odds_dffn_1 odds_endtap odds_fill_1
# blocks of slices, drawn by their assemblers; the detector's N is the signed-off line length
DETECTOR := odds_detector_8
DETECTOR_STAGES := 8
DATASHEETS := $(CELLS) $(DETECTOR)
STICKS := $(CELLS:%=cells/%.stick)
GDS := $(CELLS:%=build/gds/%.gds)
PICTURES := $(DATASHEETS:%=build/pictures/%.png)
# the trip study draws nothing of the library, so a change to it rebuilds nothing
SOURCES := $(filter-out odds/trip_study.py,$(wildcard odds/*.py))

.PHONY: all build views pictures check test signoff clean hdl21-python study

all: build views pictures build/trip_study.png

build: build/gds/.done build/cells/.done build/lib/.done

# Python environments
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(call TIMED,venv)$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# hdl21 lives in a venv of its own; vlsirtools writes the SPICE, so it is pinned too.
# hdl21 7.0.0 needs Python 3.11 or 3.12, which tools/hdl21_python.sh finds on PATH
# unless HDL21_PYTHON names one.
HDL21_PYTHON ?=

hdl21-python:
	@$(SHELL) tools/hdl21_python.sh $(HDL21_PYTHON)

$(HDL21)/.done: tools/hdl21_python.sh
	interpreter=$$($(SHELL) tools/hdl21_python.sh $(HDL21_PYTHON)) && $$interpreter -m venv --clear $(HDL21)
	$(call TIMED,hdl21)$(HDL21)/bin/pip install --quiet hdl21==7.0.0 ihp-hdl21==7.0.0 vlsir==7.0.0 vlsirtools==7.0.0
	touch $@

# layout and LEF
build/gds/.done: $(VENV)/.done $(STICKS) $(SOURCES)
	$(call TIMED,layout)$(PY) -m odds.build --gds build/gds --lef build/lef $(STICKS)
	$(PY) -m odds.detector $(DETECTOR_STAGES) --gds build/gds --lef build/lef
	touch $@

# layout pictures for the datasheets, never committed
pictures: $(PICTURES)

build/pictures/%.png: build/gds/.done odds/picture.py
	$(PY) -m odds.picture build/gds/$*.gds --out $@

# schematics
build/cells/.done: $(HDL21)/.done odds/netlists.py odds/floorplan.py $(STICKS)
	$(HDL21)/bin/python -m odds.netlists --out build/cells
	touch $@

# the kit cells that bench kit_compare sets beside ours
KIT_CELLS := sg13g2_buf_1 sg13g2_dfrbp_1

# extraction and characterisation; the characteriser uses every core that nproc gives
build/extracted/.done: build/gds/.done build/cells/.done
	$(call TIMED,extract)signoff extract signoff/odds.toml $(CELLS) $(DETECTOR) $(KIT_CELLS)
	touch $@

build/lib/.done: build/extracted/.done odds/characterise.py odds/sequential.py odds/constraint.py odds/ngspice.py \
		odds/liberty.py odds/cells.py odds/lef.py odds/kit.py
	$(call TIMED,characterise)$(PY) -m odds.characterise --netlists build/extracted --lef build/lef --out build/lib $(CELLS) $(DETECTOR)
	touch $@

# Verilog and datasheets are written from the committed Liberty and LEF
build/verilog/.done: $(VENV)/.done $(wildcard lib/*.lib) odds/verilog.py odds/liberty.py odds/cells.py
	$(PY) -m odds.verilog --liberty lib/odds_tt_1p20V_25C.lib --out build/verilog $(CELLS) $(DETECTOR)
	touch $@

build/datasheets/.done: $(VENV)/.done $(wildcard lib/*.lib lef/*.lef) odds/datasheet.py odds/liberty.py odds/cells.py
	$(PY) -m odds.datasheet --lef lef --out build/datasheets $(DATASHEETS)
	touch $@

# committed views, copied from what was just built
views: build
	cp build/lef/*.lef lef/
	cp build/cells/*.spice cells/
	cp build/lib/*.lib lib/
	$(MAKE) build/verilog/.done build/datasheets/.done
	cp build/verilog/*.v verilog/
	cp build/datasheets/*.rst doc/datasheets/

test: $(VENV)/.done build pictures build/verilog/.done build/datasheets/.done build/block/6_final.odb
	$(call TIMED,pytest)$(PY) -m pytest -q

signoff: build build/verilog/.done build/datasheets/.done build/block/6_final.odb build/block/6_final.gds
	$(call TIMED,signoff)signoff run signoff/odds.toml

check: test signoff

# The trip study sweeps N = 6, 8, 12 and 16 at tt and ss, runs outside CI and rewrites its
# committed data; the plot is drawn from that data.
study: $(VENV)/.done $(HDL21)/.done build/gds/.done
	$(call TIMED,study)$(PY) -m odds.trip_study run --out build/study --data doc/trip_study.csv \
		--times doc/trip_study_times.csv --hdl21 $(HDL21)/bin/python

build/trip_study.png: $(VENV)/.done doc/trip_study.csv odds/trip_study.py
	$(PY) -m odds.trip_study plot doc/trip_study.csv --out $@

clean:
	rm -rf build

# the routed block; after `all`, so that `all` stays the default goal
include block/block.mk
