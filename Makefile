# mimquad

PYTHON := build/venv/bin/python
# The machine's kit, unless the environment names another
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ROWS := op fullscale mac thd bandwidth noise offset offset_nominal odd power powerdown enable wakeup stability follower_loop model
# signoff sim names its folder after the benches, cut to 80 characters
TYPICAL := build/signoff/mimquad.sim.$(shell echo $(ROWS) | tr ' ' '+' | cut -c1-80)

.PHONY: all test venv layout pytest signoff pending schematic crossings offset300 records plot plots clean

# Run every bench at the typical corner and print the results table
all: venv layout
	signoff sim signoff/mimquad.toml $(ROWS) --corner tt
	@cat $(TYPICAL)/spec/table.md

# Run what CI runs; signoff builds nothing, so the layout is drawn first
test: venv layout signoff pytest pending

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

signoff: venv
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pytest: venv
	$(PYTHON) -m pytest tests -q -rfEs

pending:
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

# Run every row bench on the array's schematic at each row's corners, outside CI
schematic: venv
	signoff sim signoff/mimquad.toml $(ROWS) --schematic

# Run the short benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_low,ff_cold_high,ss_hot_bcs,ff_hot_wcs,sf_cold,sf_hot,fs_cold,fs_hot
crossings: venv layout
	signoff sim benches/crossings.toml op mac offset_nominal wakeup stability follower_loop --corner $(CROSSINGS)

# Draw 300 mismatch samples of the offset row, outside CI
offset300: venv layout
	signoff sim signoff/mimquad.toml offset --corner tt --samples 300

# Long THD records and the weighted sum on ECG-like features, from the model, outside CI
CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_cold_wcs
records: venv layout
	$(PYTHON) tests/cases/make_ecg.py
	signoff sim benches/records.toml model thd --corner $(CORNERS)
	signoff sim benches/records.toml weighted_sum --corner tt
	signoff sim benches/records.toml slow_edge supply_sweep --corner ss_cold,ff_hot
	signoff sim benches/records.toml short_sleep --corner $(CORNERS)
	$(PYTHON) -m mimquad.records report --sim build/signoff/records.sim.model+thd \
	  --vectors tests/cases/generated/ecg/features.csv --weighted build/signoff/records.sim.weighted_sum

# Draw the synapse array; a failed Magic run leaves no GDS behind
layout: build/layout/synapse_array.gds

build/layout/synapse_array.gds: layout/synapse_array.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< < /dev/null > build/layout/magic.log 2>&1
	@grep '^synapse_array:' build/layout/magic.log || true
	@test -s $@ || (tail -20 build/layout/magic.log; echo "Magic wrote no $@"; exit 1)

# Draw the datasheet's curves and tables from the last signoff run, outside CI
plots: venv layout
	signoff sim benches/records.toml transfer --corner tt
	$(PYTHON) doc/plots.py build/signoff/mimquad/spec build/signoff/records.sim.transfer/spec
	$(PYTHON) doc/tables.py

# Draw the picture of the array for the documents
plot: venv layout
	$(PYTHON) layout/plot.py build/layout/synapse_array.gds doc/synapse_array.png

clean:
	rm -rf build
