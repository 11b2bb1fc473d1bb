PYTHON ?= python3
SIGNOFF ?= signoff
BENCHES = settle loop_diff loop_test loop_cm openloop noise function startup screen
CONFIGS = $(wildcard signoff/*.toml)

.PHONY: typical test pytest signoff tight record plots blocks

# whole driver at the typical corner, every bench
typical:
	@for bench in $(BENCHES); do $(SIGNOFF) sim signoff/driver.toml $$bench --corner tt || exit 1; done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

# every configuration but the locked limits files, which the configurations include
signoff:
	@echo "signoff/pending:"; cat signoff/pending; echo
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do $(SIGNOFF) run $$config || exit 1; done

# settling, screening and distortion decks against a run ten times tighter
tight:
	$(PYTHON) scripts/tight_check.py

# design benches of the blocks at every corner
blocks:
	@for bench in switch detector headroom; do $(SIGNOFF) sim signoff/driver.toml $$bench || exit 1; done

# copy of the last full run's table, which the README quotes
record:
	$(SIGNOFF) run signoff/driver.toml
	@{ echo "Copied by make record from build/signoff/driver/spec/table.md after signoff run signoff/driver.toml."; \
	   echo; cat build/signoff/driver/spec/table.md; } > runs/driver_table.md

# loop gain and settling pictures for the README, from the folders that record leaves
plots:
	PYTHONPATH=. $(PYTHON) scripts/plots.py
