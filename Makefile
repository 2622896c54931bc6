# madder
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BLOCK_BENCHES := bias_dc ota_dc icm_dc gm_dc ring_tune gm_ring readout_dig dac_dc trim_dc

.PHONY: all build unit signoff test sim blocks overload pending clean

all: test

# check every configuration before anything runs
build:
	@for config in $(CONFIGS); do echo "validating $$config"; $(SIGNOFF) validate $$config || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

# run each configuration whole; only a last line of SIGNOFF PASS is signed off
signoff: build
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "open items in signoff/pending:"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' | sed 's/^/  /'

test: unit signoff pending

# whole modulator at the typical corner, zero input and +0.4 FS
sim:
	$(SIGNOFF) sim signoff/madder.toml transfer --corner tt --at level=0,0.4

# every block bench at one corner (make blocks CORNER=ss_cold)
blocks:
	@for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim signoff/madder.toml $$bench --corner $(CORNER) || exit 1; done

# overload recovery and unit-current extremes, recorded in runs/overload.txt
overload:
	mkdir -p runs
	{ date -u; \
	  for corner in ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/madder.toml transfer --corner $$corner --at level=0.9; \
	    $(SIGNOFF) sim signoff/madder.toml overload --corner $$corner --at level=0.9; \
	  done; \
	  $(SIGNOFF) sim signoff/madder.toml transfer --corner ff_hot --at level=0 --at iu3=1; \
	  $(SIGNOFF) sim signoff/madder.toml transfer --corner ff_hot --at level=0 --at iu0=1 --at iu1=1 --at iu2=1; \
	} 2>&1 | tee runs/overload.txt

clean:
	rm -rf build
