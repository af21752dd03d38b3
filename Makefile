PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
# Each whole-macro run holds about 3.6 GB, so five at a time fit the machine.
JOBS ?= 5

.PHONY: sim check test signoff stimulus tables tables-check bench setup-hold margin200 clean layout pictures

# whole macro at tt on its default pattern
sim:
	$(SIGNOFF) sim signoff/sram16x16.toml checkerboard --corner tt

check: test layout signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	cat signoff/pending
	set -e; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS); \
	    $(PYTHON) scripts/bench_times.py build/signoff/$$(basename $$config .toml)/spec; \
	done

# GDS of the drawn sense core, which signoff reads from build/gds
layout:
	$(PYTHON) layout/sense_core.py build/gds

# pictures of the drawn cells in doc/
pictures: layout
	$(PYTHON) layout/render.py build/gds doc

# one bench at one corner: make bench BENCH=read_margin CORNER=ss
bench:
	$(SIGNOFF) sim signoff/sram16x16.toml $(BENCH) --corner $(CORNER)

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
margin200:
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
tables-check:
	$(PYTHON) scripts/tables.py --jobs 5 --out build/tables-fresh --work build/tables-work
	$(PYTHON) scripts/compare_tables.py tables build/tables-fresh

clean:
	rm -rf build
