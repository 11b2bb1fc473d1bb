SIGNOFF ?= signoff
BASE_PYTHON ?= /usr/bin/python3
VENV = build/venv
PYTHON = $(VENV)/bin/python
BENCHES = settle loop_diff loop_test loop_cm openloop noise function startup screen noise_pins model \
          well swing sample hold_diff hold_cm
CONFIGS = $(wildcard signoff/*.toml)

# The benches' post steps call python3, so the project's environment goes first on the path.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typical test pytest layout signoff tight record plots blocks caps crossings mismatch spread datasheet screen-step \
        vocm-range screen-faults

# PYTHON ENVIRONMENT
# Built once from requirements.txt, and again only when that file changes.
$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

# whole driver at the typical corner, every bench
typical: $(VENV)/installed layout
	@for bench in $(BENCHES); do $(SIGNOFF) sim signoff/driver.toml $$bench --corner tt --samples 0 || exit 1; done

test: pytest layout caps signoff

pytest: $(VENV)/installed
	$(PYTHON) -m pytest -q

# drawn core, from its script
layout: $(VENV)/installed
	$(PYTHON) layout/core.py

# every configuration but the locked limits files, which the configurations include
signoff: $(VENV)/installed layout
	@echo "signoff/pending:"; cat signoff/pending; echo
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do $(SIGNOFF) run $$config || exit 1; done

# extracted capacitance of each pair of mirrored nets in the drawn core
caps: layout
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) layout/mirror_caps.py build/extracted/core.spice

# settling, screening and distortion decks against a run ten times tighter
tight: $(VENV)/installed layout
	$(PYTHON) scripts/tight_check.py

# design benches of the blocks at every corner, on the schematic because they probe inner devices
blocks: $(VENV)/installed
	@for bench in switch detector headroom; do $(SIGNOFF) sim signoff/driver.toml $$bench --schematic || exit 1; done

# copy of the last full run's table, which the README quotes
record: $(VENV)/installed layout
	$(SIGNOFF) run signoff/driver.toml
	@{ echo "Copied by make record from build/signoff/driver/spec/table.md after signoff run signoff/driver.toml."; \
	   echo; cat build/signoff/driver/spec/table.md; } > runs/driver_table.md

# loop gain and settling pictures for the README from the folders that record leaves, and the
# layout picture
plots: $(VENV)/installed layout
	PYTHONPATH=. $(PYTHON) scripts/plots.py
	$(PYTHON) layout/plot.py

# every bench once at the crossings of the specified ranges, outside CI, into runs/crossings.md
crossings: $(VENV)/installed layout
	$(PYTHON) scripts/crossings.py

# eight mismatch samples at tt of the settling, loop, screening and start-up benches, into
# runs/mismatch.md
mismatch: $(VENV)/installed layout
	$(PYTHON) scripts/mismatch.py

# the loop model at every trim code, screen, noise and pin-path benches at the tester's condition and
# the model at the operating conditions, the sweep across the process spread and past it at every
# code, the screening limits by pin load, the trim table with the referral's error over the spread and
# the settling records, outside CI, into runs/spread.md, runs/spread.csv, runs/screen_limits.toml and
# runs/trim_table.toml (15 minutes on two cores for scripts/spread.py --schematic, which runs every
# bench on the schematics)
spread: $(VENV)/installed layout
	$(PYTHON) scripts/spread.py

# the screen bench over steps of 20 to 150 mV and pins of 1, 5 and 10 pF at the four corners, outside
# CI, into runs/screen_step.md
screen-step: $(VENV)/installed layout
	$(PYTHON) scripts/screen_step.py

# every bench at the four corners and the mismatch benches at tt, into the table of
# doc/datasheet.rst
datasheet: $(VENV)/installed layout
	$(PYTHON) scripts/datasheet.py

# the closed-loop, stability and full-scale rows over the vocm level at the four corners, outside
# CI, into runs/vocm_range.md
vocm-range: $(VENV)/installed layout
	$(PYTHON) scripts/vocm_range.py

# the screen against the planted faults and the defects of tests/defects/ at the tester's condition,
# each in its own copy of the tree, outside CI, into runs/screen_faults.md
screen-faults: $(VENV)/installed layout
	$(PYTHON) scripts/screen_faults.py
