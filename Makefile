# RF-DAC build and checks
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
CORE_VIEW := extracted core

.PHONY: all tables tables-check test signoff demo ci plots layout extract layout-png antenna clean ctune crossings crossing-runs startup-lo shortpd-lengths model model-cards straps straps-update implants

all: test

# device and gate tables for sizing, written to tables/
tables:
	$(PYTHON) sizing/gen_tables.py

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the Verilog-A model, compiled for ngspice
model: build/model/rfdac.osdi

build/model/rfdac.osdi: model/rfdac.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the model's card at each corner, model/rfdac_CORNER.spice, from the last make signoff
model-cards:
	$(PYTHON) -m meas.model cards --runs build/signoff/rfdac/spec/model

# every configuration, whole, as CI runs it. The configurations run side by side, each with its
# own log, because the core's resistance extraction runs single operating points for minutes
# while the whole-circuit benches queue for cores.
signoff: extract model straps
	@mkdir -p build
	@for config in $(RUNS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		( signoff run $$config > $$log 2>&1; echo "exit = $$?" >> $$log ) & \
	done; wait
	@status=0; for config in $(RUNS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		echo "== signoff run $$config"; cat $$log; \
		tail -n 1 $$log | grep -qx 'exit = 0' || status=1; \
	done; exit $$status

# the PAM-4 demonstration at typical
demo: extract
	signoff sim signoff/rfdac.toml pam4 --corner tt

ci: tables-check test layout antenna implants signoff

# balun tuning at code 11, high range, tt: rewrites tb/ctune.spice from the cout and ctune benches
TUNE_RUNS := build/signoff/rfdac.sim
ctune: extract
	signoff sim signoff/rfdac.toml cout --corner tt --samples 0
	@mkdir -p build
	@# the tuning row may miss before the retune, so the sweep's own figures decide
	signoff sim signoff/rfdac.toml ctune --corner tt --samples 0 > build/ctune.out 2>&1 || true
	@cat build/ctune.out
	@grep -q '^ctune tt: ctune_best_pf=' build/ctune.out
	$(PYTHON) -m meas.tuning --ctune $(TUNE_RUNS).ctune/spec/ctune/tt --cout $(TUNE_RUNS).cout/spec/cout/tt/run.log \
		--write tb/ctune.spice --source "signoff sim signoff/rfdac.toml cout and ctune at tt ($(CORE_VIEW))"

plots:
	$(PYTHON) doc/plots.py

# the startup bench with the LO resolved through the supply ramp, outside CI because it takes
# about 30 minutes of CPU a corner
startup-lo:
	signoff sim signoff/rfdac.toml startup_lo --corner tt,ss_cold --samples 0 -j 2

# the wake_short bench with EN low for other lengths than CI's 20 ns, at tt and ss_cold, outside
# CI. Each line gives the drivers' release after that power-down (release_ns) beside the one
# after a held power-down (held_release_ns), and the core current's overshoot.
SHORTPD_LENGTHS ?= 2,3,4,5,10,50,100,200
shortpd-lengths: extract
	signoff sim signoff/rfdac.toml wake_short --corner tt,ss_cold --samples 0 -j 2 --at low_ns=$(SHORTPD_LENGTHS) --out build/signoff/shortpd

# the shortest benches once at each crossing of the specification's ranges, outside CI,
# two runs at a time, tabled in doc/crossings.md
CROSSING_JOBS ?= 2
CROSSINGS = $(shell $(PYTHON) crossings/collect.py --list corners)
CROSSING_BENCHES = $(shell $(PYTHON) crossings/collect.py --list benches)
CROSSING_RUNS = $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(crossing)/$(bench).out))

crossings: extract
	rm -rf build/crossings
	$(MAKE) --no-print-directory -j$(CROSSING_JOBS) crossing-runs
	$(PYTHON) crossings/collect.py build/crossings doc/crossings.md

crossing-runs: $(CROSSING_RUNS)

# A failed run is kept with its exit status and tabled as a miss.
build/crossings/%.out:
	@mkdir -p $(@D)
	@echo "== $(notdir $*) at $(notdir $(@D))"
	@signoff sim crossings/rfdac.toml $(notdir $*) --corner $(notdir $(@D)) --samples 0 -j 1 --out build/crossings/$* > $@.part 2>&1; echo "exit = $$?" >> $@.part
	@mv $@.part $@
# the drawn blocks, each from its own script layout/BLOCK.py into build/gds/BLOCK.gds
BLOCKS := rfdac_core rfdac_drv rfdac_lobuf rfdac_bias
layout:
	@for block in $(BLOCKS); do $(PYTHON) layout/$$block.py || exit 1; done
	$(PYTHON) layout/rfdac.py

# Magic's capacitance-only extraction of each drawn block with its parallel fingers merged, which
# the benches simulate. The core's own sign-off extracts resistance too, so view=c is set for it,
# and the buffer's and the drivers' simulate the merged copy, so their extraction unsets it.
# Fingers are merged into copies of one finger, which read as the fingers do, because one wide
# device puts every finger's junctions behind one body resistance and misreads the tail nodes at
# the LO's second harmonic (layout/merge_fingers.py).
EXTRACT_VARS_rfdac_core := -D view=c
EXTRACT_VARS_rfdac_drv := -D merged=
EXTRACT_VARS_rfdac_lobuf := -D merged=
extract: layout
	$(foreach block,$(BLOCKS),signoff extract signoff/$(block).toml $(EXTRACT_VARS_$(block)) $(block) && \
		$(PYTHON) layout/merge_fingers.py --copies build/extracted/$(block).spice build/extracted/$(block).merged.spice && ) true

# Magic's antenna check of one cell of a drawn GDS, with the kit's antenna rules, which the
# sign-off DRC leaves out. It checks the GDS as it stands, so make layout comes first, and it
# fails when it finds a violation and when it cannot decide.
ANTENNA_GDS ?= build/gds/rfdac.gds
ANTENNA_CELL ?= rfdac
ANTENNA_RUN ?= build/antenna
antenna:
	$(PYTHON) layout/antenna.py $(ANTENNA_GDS) $(ANTENNA_CELL) --run $(ANTENNA_RUN)

# The implants' enclosure of diffusion and tap in each drawn block and in the whole IP, with the
# kit's rules, which the sign-off DRC leaves out (layout/implants.py). It checks the GDS as it
# stands, so make layout comes first, and it fails on any violation and when it cannot decide.
IMPLANT_GDS ?= build/gds
IMPLANT_CELLS ?= $(BLOCKS) rfdac
implants:
	@for cell in $(IMPLANT_CELLS); do $(PYTHON) layout/implants.py $(IMPLANT_GDS)/$$cell.gds $$cell || exit 1; done

# The straps between the blocks are in no block's extraction, so their capacitance is what the
# assembled top's extraction holds beyond the blocks' own (layout/straps.py). The benches include
# tb/straps.spice, which straps-update replaces with the one written here.
straps: extract
	signoff extract signoff/rfdac_top.toml -D view=c rfdac
	@mkdir -p build/straps
	cp build/extracted/rfdac.spice build/straps/rfdac.c.spice
	$(PYTHON) layout/straps.py write build/straps/rfdac.c.spice --blocks build/extracted \
		--schematic cells/rfdac.spice --out build/straps/straps.spice
	$(PYTHON) layout/straps.py figures build/straps/straps.spice --blocks build/extracted

straps-update: straps
	cp build/straps/straps.spice tb/straps.spice

# their pictures for the docs, doc/layout_BLOCK.png (the core's is doc/layout.png, the whole IP's doc/layout_rfdac.png)
layout-png: layout
	klayout -zz -r layout/picture.py -rd gds=build/gds/rfdac_core.gds -rd png=doc/layout.png
	klayout -zz -r layout/picture.py -rd gds=build/gds/rfdac_drv.gds -rd png=doc/layout_rfdac_drv.png -rd width=630 -rd height=615
	klayout -zz -r layout/picture.py -rd gds=build/gds/rfdac_lobuf.gds -rd png=doc/layout_rfdac_lobuf.png -rd width=600 -rd height=640
	klayout -zz -r layout/picture.py -rd gds=build/gds/rfdac_bias.gds -rd png=doc/layout_rfdac_bias.png -rd width=1200 -rd height=560
	klayout -zz -r layout/picture.py -rd gds=build/gds/rfdac.gds -rd png=doc/layout_rfdac.png -rd width=1200 -rd height=640 -rd straps=1

clean:
	rm -rf build

# the committed tables are what the generator writes now
tables-check:
	$(PYTHON) sizing/gen_tables.py --out build/tables --run-dir build/tables_run
	diff -r tables build/tables
