PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
# Each whole-macro run holds about 3.5 GB, so five at a time fit the machine.
# The sense core's runs are small and take the remaining cores beside them.
JOBS ?= 5
CORE_JOBS ?= 3

.PHONY: sim check test signoff stimulus tables tables-check bench setup-hold margin200 clean layout pictures crossings bist bist-flow

# a short whole-macro run at tt: eight cycles of writes and reads
sim: layout
	$(SIGNOFF) sim signoff/sram16x16.toml macro_short --corner tt

check: test layout signoff

test:
	$(PYTHON) -m pytest -q tests

# Both configurations run side by side. A configuration added to signoff/ must
# be added here too, or the check stops. The sense core ends well before the
# whole macro, so the sizing tables are regenerated and compared on its cores
# after it.
signoff: layout
	cat signoff/pending
	test "$(CONFIGS)" = "signoff/sense_core.toml signoff/sram16x16.toml"
	mkdir -p build
	core=0; macro=0; \
	( $(SIGNOFF) run signoff/sense_core.toml -j $(CORE_JOBS) > build/sense_core.log 2>&1 || exit 1; \
	  $(MAKE) --no-print-directory tables-check TABLE_JOBS=$(CORE_JOBS) > build/tables_check.log 2>&1 ) & pid=$$!; \
	$(SIGNOFF) run signoff/sram16x16.toml -j $(JOBS) || macro=$$?; \
	wait $$pid || core=$$?; \
	cat build/sense_core.log build/tables_check.log; \
	$(PYTHON) scripts/bench_times.py build/signoff/sram16x16/spec || macro=1; \
	$(PYTHON) scripts/bench_times.py build/signoff/sense_core/spec || core=1; \
	test $$macro -eq 0 -a $$core -eq 0

# GDS of the drawn sense core, which signoff reads from build/gds
layout:
	$(PYTHON) layout/sense_core.py build/gds

# pictures of the drawn cells in doc/
pictures: layout
	$(PYTHON) layout/render.py build/gds doc

# one bench at one corner: make bench BENCH=read_margin CORNER=ss
bench:
	$(SIGNOFF) sim signoff/sram16x16.toml $(BENCH) --corner $(CORNER)

# the March C- controller against the macro model in Icarus
bist:
	$(SIGNOFF) sim signoff/sram16x16.toml bist

# the controller through the OpenROAD flow at 50 MHz, under two minutes
bist-flow:
	$(SIGNOFF) sim signoff/sram16x16.toml bist_flow

# setup and hold of every input class on the whole macro, outside CI:
# make setup-hold CORNERS="ss sf" PASSES=1 CLASSES="ADDR WE"
CORNERS ?= tt ss ff sf fs
PASSES ?= 2
CLASSES ?= CEN WE ADDR DIN WMASK
setup-hold:
	mkdir -p build
	set -e; for corner in $(CORNERS); do \
	    SETUP_HOLD_PASSES=$(PASSES) SETUP_HOLD_CLASSES="$(CLASSES)" $(SIGNOFF) sim signoff/sram16x16.toml setup_hold --corner $$corner \
	        > build/setup_hold_$$corner.txt; \
	    cat build/setup_hold_$$corner.txt; \
	done

# read margins of one column less its slice offset, 200 mismatch samples at
# tt, ss and fs, outside CI: make margin200 MARGIN_JOBS=4
MARGIN_JOBS ?= 4
margin200: layout
	-$(SIGNOFF) sim benches/margin200.toml margin200 -j $(MARGIN_JOBS) --out build/signoff/margin200
	$(PYTHON) scripts/margin200_table.py build/signoff/margin200/spec doc/margin200.csv doc/margin200_summary.csv

PATTERNS := $(wildcard benches/patterns/*.pat)

# pin sources of the whole-macro patterns
stimulus: $(PATTERNS:benches/patterns/%.pat=benches/stimulus/%.inc)

benches/stimulus/%.inc: benches/patterns/%.pat scripts/pattern.py
	$(PYTHON) scripts/pattern.py $< $@

tables:
	$(PYTHON) scripts/tables.py --jobs 5

# regenerate the committed tables and compare
TABLE_JOBS ?= 5
tables-check:
	$(PYTHON) scripts/tables.py --jobs $(TABLE_JOBS) --out build/tables-fresh --work build/tables-work
	$(PYTHON) scripts/compare_tables.py tables build/tables-fresh

# each block's shortest testbench at the crossings of benches/crossings.toml,
# outside CI; the figures go to build/crossings/BENCH.txt
comma := ,
empty :=
space := $(empty) $(empty)
CROSSINGS ?= ff_hot_low ff_cold_high ss_hot ss_passives_low ff_passives_high
CROSSING_BENCHES ?= macro_short path read_margin vref disturb write_recovery sense_decision vref_replicas leakage
CROSSING_JOBS ?= 4
crossings: layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	        -j $(CROSSING_JOBS) --out build/crossings/$$bench > build/crossings/$$bench.txt 2>&1; \
	    echo "$$bench: exit $$?" | tee -a build/crossings/status.txt; \
	done

clean:
	rm -rf build
