# RF-DAC build and checks
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
CORE_VIEW := schematic core

.PHONY: all tables tables-check test signoff demo ci plots clean ctune

all: test

# device and gate tables for sizing, written to tables/
tables:
	$(PYTHON) sizing/gen_tables.py

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration, whole, as CI runs it
signoff:
	@set -e; for config in $(RUNS); do echo "== signoff run $$config"; signoff run $$config; done

# the PAM-4 demonstration at typical
demo:
	signoff sim signoff/rfdac.toml pam4 --corner tt

ci: tables-check test signoff

# balun tuning at code 11, high range, tt: rewrites tb/ctune.spice from the cout and ctune benches
TUNE_RUNS := build/signoff/rfdac.sim
ctune:
	signoff sim signoff/rfdac.toml cout --corner tt --samples 0
	signoff sim signoff/rfdac.toml ctune --corner tt --samples 0
	$(PYTHON) -m meas.tuning --ctune $(TUNE_RUNS).ctune/spec/ctune/tt --cout $(TUNE_RUNS).cout/spec/cout/tt/run.log \
		--write tb/ctune.spice --source "signoff sim signoff/rfdac.toml cout and ctune at tt ($(CORE_VIEW))"

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

# the committed tables are what the generator writes now
tables-check:
	$(PYTHON) sizing/gen_tables.py --out build/tables --run-dir build/tables_run
	diff -r tables build/tables
