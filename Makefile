# RF-DAC build and checks
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables tables-check test signoff demo ci plots layout layout-png clean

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

# the drawn core, build/gds/rfdac_core.gds
layout:
	$(PYTHON) layout/rfdac_core.py

# its picture for the docs, doc/layout.png
layout-png: layout
	klayout -zz -r layout/picture.py -rd gds=build/gds/rfdac_core.gds -rd png=doc/layout.png

clean:
	rm -rf build

# the committed tables are what the generator writes now
tables-check:
	$(PYTHON) sizing/gen_tables.py --out build/tables --run-dir build/tables_run
	diff -r tables build/tables
