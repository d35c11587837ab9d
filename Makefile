# ==============================================================================
# Makefile   Build, test and sign off the Fatrill macro
# ==============================================================================
PYTHON   ?= python3
IVERILOG ?= iverilog
SIGNOFF  ?= signoff
CORNER   ?= tt
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl unit signoff test wake sim crossings pending clean

all: rtl

# ==============================================================================
# Build
# ==============================================================================
rtl: build/rtl/lockdet.vvp

build/rtl/lockdet.vvp: rtl/lockdet.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# ==============================================================================
# Tests and sign-off
# ==============================================================================
unit:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and the target fails after the last one
# if any of them failed.
signoff: rtl
	@failed=""; \
	for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi

test: unit signoff

# ==============================================================================
# Design runs
# ==============================================================================
wake: rtl
	$(SIGNOFF) sim signoff/fatrill.toml wake --corner $(CORNER) --samples 0

sim: rtl
	$(SIGNOFF) sim signoff/fatrill.toml $(BENCH) --corner $(CORNER)

# Each block's shortest bench and the wake bench at the crossings, outside
# sign-off. The table lands in build/crossings/spec/table.md.
CROSSINGS        := slow_hot,fast_cold,fast_hot_low,passives_high,passives_low,typical_cold,typical_hot,between_codes
CROSSING_BENCHES := wake bias shaper_duty amp_ac vco_free holdoff no_input
CROSSING_JOBS    ?= 2

crossings: rtl
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		--samples 0 -j $(CROSSING_JOBS) --out build/crossings

pending:
	@cat signoff/pending

clean:
	rm -rf build
