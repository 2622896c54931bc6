# madder
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BLOCK_BENCHES := bias_dc ota_dc icm_dc gm_dc ring_tune gm_ring readout_dig readout_drive cm_startup dac_dc dac_drive trim_dc integrator_step

LONG := signoff/long/madder.toml
# time points for one whole-modulator run outside CI, more than any run needs
POINTS := 999999
VERIFY_JOBS ?= $(shell nproc)

MISMATCH := signoff/mismatch/madder.toml
SAMPLES := 30
# simultaneous ngspice runs
JOBS ?= 2

CROSSINGS := signoff/crossings/madder.toml
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := bias_dc ota_dc icm_dc gm_dc ring_tune dac_dc trim_dc gm_ring readout_dig integrator_step

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all layout picture build unit signoff test sim blocks verify linearity overload overload_runs crossings mismatch offset_spread pending clean

all: test

# draw the DAC array into build/layout/dac.gds; magic exits 0 on a script error, so test the file
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac.tcl </dev/null
	test -s build/layout/dac.gds

# redraw doc/dac_layout.png
picture: layout
	klayout -zz -r layout/render.py

# check every configuration before anything runs
build: layout
	@for config in $(CONFIGS); do echo "validating $$config"; $(SIGNOFF) validate $$config || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

# run each configuration whole; only a last line of SIGNOFF PASS is signed off
signoff: build
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "open items in signoff/pending:"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'

# The unit tests and every configuration side by side, since the madder configuration alone holds the longest run;
# each log is printed whole once all have ended, and any failure fails the target.
TEST_LOGS := build/test
test: build
	@rm -rf $(TEST_LOGS); mkdir -p $(TEST_LOGS); \
	{ $(PYTHON) -m pytest -q tests > $(TEST_LOGS)/unit.log 2>&1; echo $$? > $(TEST_LOGS)/unit.status; } & \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { echo "signoff run $$config"; $(SIGNOFF) run $$config; echo $$? > $(TEST_LOGS)/$$name.status; } \
	    > $(TEST_LOGS)/$$name.log 2>&1 & \
	done; \
	wait; failed=0; \
	for log in $(TEST_LOGS)/unit.log $(patsubst signoff/%.toml,$(TEST_LOGS)/%.log,$(CONFIGS)); do \
	  cat $$log; status=$${log%.log}.status; \
	  if [ "$$(cat $$status 2>/dev/null)" != 0 ]; then echo "FAILED: $$log (status $$(cat $$status 2>/dev/null || echo missing))"; failed=1; fi; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$failed

# whole modulator at the typical corner, zero input and +0.4 FS, run to completion
sim:
	$(SIGNOFF) sim $(LONG) transfer --corner tt --at level=0,0.4 --at points=$(POINTS)

# every block bench at one corner (make blocks CORNER=ss_cold)
blocks:
	@for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim signoff/madder.toml $$bench --corner $(CORNER) --schematic || exit 1; done

# whole-modulator runs to completion, side by side, one core each, recorded in runs/verify.txt; a transfer or
# start-up run that stops on "timestep too small" goes on from checkpoints, at most three times (make verify
# ARGS="--only NAME" runs some and keeps the other rows)
verify: layout
	$(PYTHON) scripts/verify.py --jobs $(VERIFY_JOBS) $(ARGS)

# the five linearity levels at tt, side by side, continued from the checkpoints in runs/linearity/ where a run
# stopped earlier; recorded in runs/linearity.txt, with the transfer curve in doc/transfer_curve.png
linearity: layout
	mkdir -p build/linearity
	$(SIGNOFF) sim $(LONG) linearity_runs --corner tt -j 1 --out build/linearity/sim -D points=$(POINTS) \
	  2>&1 | tee -a build/linearity/sim.log
	$(PYTHON) scripts/linearity_report.py
	$(PYTHON) scripts/plots.py --linearity runs/linearity.txt

# power-up beyond full scale, the step from +1.2 to +0.9 FS, the unit-current ends, the maximum stable input from
# the model at each corner and its transistor check at tt, side by side, recorded in runs/overload.txt
overload: layout
	$(PYTHON) scripts/overload.py --jobs $(VERIFY_JOBS)

# make overload's power-up and step runs at CORNER (ss_cold or ff_hot), side by side, in segments continued from the
# checkpoints in runs/overload/, for runs longer than one sitting; make overload then measures them from their tables
# (OVERLOAD_RUNS: the runs by name, comma-separated, or all)
OVERLOAD_CORNER ?= ss_cold
OVERLOAD_RUNS ?= all
overload_runs: layout
	mkdir -p build/overload_runs
	$(SIGNOFF) sim $(LONG) overload_runs --corner $(OVERLOAD_CORNER) -j 1 --out build/overload_runs/sim \
	  -D points=$(POINTS) -D runs=$(OVERLOAD_RUNS) 2>&1 | tee -a build/overload_runs/sim.log
	$(PYTHON) scripts/overload.py --report

# recipes that pipe through tee keep the status of the command before it
linearity overload_runs mismatch: .SHELLFLAGS := -o pipefail -c

# mismatch samples of the OTA offset and gain and of the untrimmed offset, every corner, in runs/mismatch.txt
mismatch:
	mkdir -p runs
	{ date -u; \
	  $(SIGNOFF) validate $(MISMATCH) && \
	  /usr/bin/time -f "ota_dc: %U CPU-s user, %S CPU-s system, %e s wall" \
	    $(SIGNOFF) sim $(MISMATCH) ota_dc --schematic --samples $(SAMPLES) -j $(JOBS); \
	  $(PYTHON) signoff/mismatch/summary.py madder-mismatch ota_dc $(SAMPLES) offset_sys_mv:abs ota_gain_db:min; \
	  /usr/bin/time -f "offset_untrimmed: %U CPU-s user, %S CPU-s system, %e s wall" \
	    $(SIGNOFF) sim $(MISMATCH) offset_untrimmed --schematic --samples $(SAMPLES) -j $(JOBS); \
	  $(PYTHON) signoff/mismatch/summary.py madder-mismatch offset_untrimmed $(SAMPLES) untrimmed_na:abs; \
	  date -u; \
	} 2>&1 | tee runs/mismatch.txt
	$(PYTHON) scripts/trim_samples.py --jobs 5

# the trimmed offset of drawn mismatch offsets through the model's trim search, each corner, in runs/offset_spread.txt
SPREAD_JOBS ?= 1
offset_spread: layout
	$(PYTHON) scripts/offset_spread.py --jobs $(SPREAD_JOBS)

# block benches at the crossings of the specified ranges, schematic, each bench's corners side by side, its figures
# and CPU time in runs/crossings/BENCH.txt, so that a run of some benches leaves the others' records as they are
CROSSING_RECORDS := runs/crossings
# settings for one bench at one corner: readout_dig stopped on "timestep too small" with ngspice's implied 1 ns step
# at ss_cold_high (2.028 us, node clk) and at ff_wcs (27.7943 us, node rst_n), and runs there with a maximum step
# of 0.5 ns
CROSSING_AT.readout_dig.ss_cold_high := --at tmax=0.5n
CROSSING_AT.readout_dig.ff_wcs := --at tmax=0.5n
crossing_log = build/crossings/$(1).$(2).log
crossing_run = { /usr/bin/time -f "$(1) $(2)$(if $(CROSSING_AT.$(1).$(2)), $(CROSSING_AT.$(1).$(2)),): %U CPU-s, %e s wall" \
	  $(SIGNOFF) sim $(CROSSINGS) $(1) --corner $(2) --schematic --out build/crossings/$(1)/$(2) \
	  $(CROSSING_AT.$(1).$(2)) || echo "FAILED: $(1) $(2)"; } > $(call crossing_log,$(1),$(2)) 2>&1 &
crossings:
	mkdir -p $(CROSSING_RECORDS) build/crossings
	$(SIGNOFF) validate $(CROSSINGS)
	$(foreach bench,$(CROSSING_BENCHES),\
	  { date -u; \
	    $(foreach corner,$(CROSSING_CORNERS),$(call crossing_run,$(bench),$(corner))) wait; \
	    cat $(foreach corner,$(CROSSING_CORNERS),$(call crossing_log,$(bench),$(corner))); \
	    date -u; } > $(CROSSING_RECORDS)/$(bench).txt; \
	  cat $(CROSSING_RECORDS)/$(bench).txt;)
	! grep -q '^FAILED' $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_RECORDS)/$(bench).txt)

clean:
	rm -rf build
