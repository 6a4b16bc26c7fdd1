# mimquad

PYTHON := build/venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ROWS := op fullscale mac thd bandwidth noise offset power powerdown wakeup stability
# signoff sim names its folder after the benches, cut to 80 characters
TYPICAL := build/signoff/mimquad.sim.$(shell echo $(ROWS) | tr ' ' '+' | cut -c1-80)

.PHONY: all test venv pytest signoff pending crossings offset300 clean

# Run every bench at the typical corner and print the results table
all: venv
	signoff sim signoff/mimquad.toml $(ROWS) --corner tt
	@cat $(TYPICAL)/spec/table.md

# Run what CI runs
test: venv signoff pytest pending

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
	$(PYTHON) -m pytest tests -v

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Run the short benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_low,ff_cold_high,ss_hot_bcs,ff_hot_wcs,sf_cold,sf_hot,fs_cold,fs_hot
crossings: venv
	signoff sim benches/crossings.toml op mac wakeup stability --corner $(CROSSINGS)

# Draw 300 mismatch samples of the offset row, outside CI
offset300: venv
	signoff sim signoff/mimquad.toml offset --corner tt --samples 300

clean:
	rm -rf build
