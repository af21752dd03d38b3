# PYTHON PACKAGES
# Every target that runs Python, signoff's post scripts and model command
# included, finds python3 in build/venv first.
SYSTEM_PYTHON := $(shell command -v python3)
VENV := build/venv
PACKAGES := numpy scipy matplotlib pytest gdstk
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

# JOB COUNTS
# The sense core's offset samples get three eighths of the cores, and at least
# one. A whole-macro run holds about 3.4 GB and an offset sample 0.65 GB, so the
# macro gets a job for every 3.4 GB of free memory beside them and 1 GB of
# headroom, at least one and no more than the cores. Eight cores with 20 GB free
# give five and three, two cores with 6.5 GB one and one.
CORES := $(shell nproc)
FREE_MB := $(shell awk '/^MemAvailable:/ {print int($$2 / 1024)}' /proc/meminfo)
CORE_JOBS ?= $(shell echo $$(( $(CORES) * 3 / 8 > 0 ? $(CORES) * 3 / 8 : 1 )))
MACRO_BY_MEMORY := $(shell echo $$(( ($(FREE_MB) - $(CORE_JOBS) * 700 - 1000) / 3400 )))
JOBS ?= $(shell echo $$(( $(MACRO_BY_MEMORY) < 1 ? 1 : ($(MACRO_BY_MEMORY) > $(CORES) ? $(CORES) : $(MACRO_BY_MEMORY)) )))

.PHONY: venv sim check test signoff stimulus tables tables-check bench setup-hold margin200 clean layout pictures crossings \
	bist bist-flow standby slice-noise datasheet-runs datasheet-plots margin-split

venv: $(VENV)/installed

$(VENV)/installed:
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet $(PACKAGES)
	touch $@

# a short whole-macro run at tt: eight cycles of writes and reads
sim: layout
	$(SIGNOFF) sim signoff/sram16x16.toml macro_short --corner tt

check: test layout signoff

test: venv
	$(PYTHON) -m pytest -q tests

# Both configurations run side by side. A configuration added to signoff/ must
# be added here too, or the check stops. The sizing tables are regenerated
# and compared after the sense core, on its jobs.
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
layout: venv
	$(PYTHON) layout/sense_core.py build/gds

# pictures of the drawn cells in doc/
pictures: layout
	$(PYTHON) layout/render.py build/gds doc

# one bench at one corner: make bench BENCH=read_margin CORNER=ss
bench: venv
	$(SIGNOFF) sim signoff/sram16x16.toml $(BENCH) --corner $(CORNER)

# the March C- controller against the macro model in Icarus
bist: venv
	$(SIGNOFF) sim signoff/sram16x16.toml bist

# the controller through the OpenROAD flow at 50 MHz, under two minutes
bist-flow: venv
	$(SIGNOFF) sim signoff/sram16x16.toml bist_flow

# setup and hold of every input class on the whole macro, outside CI:
# make setup-hold CORNERS="ss sf" PASSES=1 CLASSES="ADDR WE"
CORNERS ?= tt ss ff sf fs
PASSES ?= 2
CLASSES ?= CEN WE ADDR DIN WMASK
setup-hold: venv
	mkdir -p build
	set -e; for corner in $(CORNERS); do \
	    SETUP_HOLD_PASSES=$(PASSES) SETUP_HOLD_CLASSES="$(CLASSES)" $(SIGNOFF) sim signoff/sram16x16.toml setup_hold --corner $$corner \
	        > build/setup_hold_$$corner.txt; \
	    cat build/setup_hold_$$corner.txt; \
	done

# read margins of one column less its slice offset, outside CI: 200 mismatch
# samples at ss, fs and fs 0 C with the passives high, 40 at tt, ff and sf.
# make margin200 MARGIN_JOBS=6
MARGIN_JOBS ?= 4
MARGIN_WIDE := ss,fs,fs_cold_passives_high
MARGIN_NARROW := tt,ff,sf
margin200: layout
	-$(SIGNOFF) sim benches/margin200.toml margin200 --corner $(MARGIN_WIDE) --samples 200 -j $(MARGIN_JOBS) \
	    --out build/signoff/margin200
	-$(SIGNOFF) sim benches/margin200.toml margin200 --corner $(MARGIN_NARROW) --samples 40 -j $(MARGIN_JOBS) \
	    --out build/signoff/margin200_40
	$(PYTHON) scripts/margin200_table.py doc/margin200.csv doc/margin200_summary.csv \
	    build/signoff/margin200/spec:$(MARGIN_WIDE):200 build/signoff/margin200_40/spec:$(MARGIN_NARROW):40

# the margin200 column with seeded Vt shifts on one group of devices at a time
# and the kit's mismatch off, 40 draws a group at ss and fs, outside CI:
# make margin-split SPLIT_GROUPS="selected timer"
SPLIT_GROUPS ?= selected unselected replicas slice timer
SPLIT_DRAWS ?= 40
SPLIT_JOBS ?= 3
margin-split: layout
	-for group in $(SPLIT_GROUPS); do \
	    $(SIGNOFF) sim benches/margin_split.toml split_$$group --corner ss,fs --at draw=$$(seq -s, 1 $(SPLIT_DRAWS)) \
	        -j $(SPLIT_JOBS) --out build/signoff/margin_split/$$group; \
	done
	$(PYTHON) scripts/margin_split_table.py build/signoff/margin_split doc/margin_split.csv doc/margin_split_summary.csv \
	    --whole doc/margin200.csv --draws $(SPLIT_DRAWS)

# whole-macro standby current at ff, CLK stopped low after a read of zeros and
# after a read of ones, outside CI
standby: layout
	$(SIGNOFF) sim signoff/sram16x16.toml standby --corner ff --at dout_level=0 --out build/signoff/standby_ff_low
	$(SIGNOFF) sim signoff/sram16x16.toml standby --corner ff --at dout_level=1 --out build/signoff/standby_ff_high

# input-referred noise of the extracted sense slice at tt and ss, outside CI.
# Each corner's VREF level is that of its sense instant in the vref bench
# (signoff sim of vref at tt and ss, 2026-12-23).
NOISE_RUNS := build/signoff/slice_noise_tt/spec/slice_noise/tt_vref_level_0.846 \
	build/signoff/slice_noise_ss/spec/slice_noise/ss_vref_level_0.828
slice-noise: layout
	$(SIGNOFF) sim signoff/sram16x16.toml slice_noise --corner tt --at vref_level=0.846 --out build/signoff/slice_noise_tt
	$(SIGNOFF) sim signoff/sram16x16.toml slice_noise --corner ss --at vref_level=0.828 --out build/signoff/slice_noise_ss

# whole-macro runs that the datasheet's waveform plots read, outside CI
datasheet-runs: layout
	$(SIGNOFF) sim signoff/sram16x16.toml read_margin --corner ss --out build/signoff/read_margin_ss
	$(SIGNOFF) sim signoff/sram16x16.toml vref --corner ss --out build/signoff/vref_ss

# the datasheet's plots in doc/, from the runs of datasheet-runs and slice-noise
datasheet-plots: venv
	$(PYTHON) scripts/datasheet_plots.py --out doc \
	    --read-margin build/signoff/read_margin_ss/spec/read_margin/ss \
	    --vref build/signoff/vref_ss/spec/vref/ss \
	    --access doc/datasheet_access.csv --margin200 doc/margin200.csv \
	    --noise $(NOISE_RUNS)

PATTERNS := $(wildcard benches/patterns/*.pat)

# pin sources of the whole-macro patterns, and the sense windows of the
# cycles that read_margin (0 of the rerun, 2, 3), vref (0, 5) and path_margin
# (0) measure
WINDOWS := benches/stimulus/read_margin_window.inc benches/stimulus/vref_window.inc \
	benches/stimulus/path_margin_window.inc
stimulus: $(PATTERNS:benches/patterns/%.pat=benches/stimulus/%.inc) $(WINDOWS)

benches/stimulus/%.inc: benches/patterns/%.pat scripts/pattern.py | $(VENV)/installed
	$(PYTHON) scripts/pattern.py $< $@

benches/stimulus/read_margin_window.inc: scripts/sense_window.py | $(VENV)/installed
	$(PYTHON) scripts/sense_window.py $@ 150 250 300

benches/stimulus/vref_window.inc: scripts/sense_window.py | $(VENV)/installed
	$(PYTHON) scripts/sense_window.py $@ 150 400

benches/stimulus/path_margin_window.inc: scripts/sense_window.py | $(VENV)/installed
	$(PYTHON) scripts/sense_window.py $@ 150

tables: venv
	$(PYTHON) scripts/tables.py --jobs 5

# regenerate the committed tables and compare
TABLE_JOBS ?= 5
tables-check: venv
	$(PYTHON) scripts/tables.py --jobs $(TABLE_JOBS) --out build/tables-fresh --work build/tables-work
	$(PYTHON) scripts/compare_tables.py tables build/tables-fresh

# each block's shortest testbench at the crossings of benches/crossings.toml,
# outside CI; the figures go to build/crossings/BENCH.txt
comma := ,
empty :=
space := $(empty) $(empty)
CROSSINGS ?= ff_hot_low ff_cold_high ss_hot ss_passives_low ff_passives_high fs_cold_passives_high sf_hot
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
