# RF-DAC build and checks
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables tables-check test signoff demo ci plots clean startup-lo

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

plots:
	$(PYTHON) doc/plots.py

# the startup bench with the LO resolved through the supply ramp, outside CI because it takes
# about 30 minutes of CPU a corner
startup-lo:
	signoff sim signoff/rfdac.toml startup_lo --corner tt,ss_cold --samples 0 -j 2

clean:
	rm -rf build

# the committed tables are what the generator writes now
tables-check:
	$(PYTHON) sizing/gen_tables.py --out build/tables --run-dir build/tables_run
	diff -r tables build/tables
