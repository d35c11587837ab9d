# ==============================================================================
# Makefile   Build, test and sign off the Fatrill macro
# ==============================================================================
PYTHON   ?= python3
IVERILOG ?= iverilog
SIGNOFF  ?= signoff
CORNER   ?= tt
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl gds extracted plot unit signoff test wake sim crossings pending clean

all: rtl gds extracted model

# ==============================================================================
# Build
# ==============================================================================
rtl: build/rtl/lockdet.vvp

build/rtl/lockdet.vvp: rtl/lockdet.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# Every drawn cell has its own script, layout/CELL.py.
CELL_SCRIPTS := $(filter-out layout/devices.py layout/merge_fingers.py layout/plot_%.py,$(wildcard layout/*.py))

gds: $(patsubst layout/%.py,build/gds/%.gds,$(CELL_SCRIPTS))

build/gds/%.gds: layout/%.py layout/devices.py
	mkdir -p $(@D)
	$(PYTHON) $< $@

# The loop benches simulate each drawn cell from Magic's extraction with its
# parallel fingers merged, which is the same circuit in a quarter of the
# devices.
DRAWN := $(patsubst layout/%.py,%,$(CELL_SCRIPTS))

extracted: $(patsubst %,build/extracted/%_merged.spice,$(DRAWN))

build/extracted/%_merged.spice: build/gds/%.gds cells/%.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/vco_core.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice cells/$*.spice $@

# The committed picture of the core, remade by hand after a layout change.
plot: build/gds/vco_core.gds
	klayout -zz -rd gds=$< -rd png=doc/vco_core_layout.png -r layout/plot_vco_core.py

# ==============================================================================
# Tests and sign-off
# ==============================================================================
unit:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, all at once so that the drawn cells'
# serial checks overlap the loop benches, and the target fails after the
# last one if any of them failed.
signoff: rtl gds extracted model
	@mkdir -p build/logs; rm -f build/logs/*.status build/logs/*.log; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; \
		  echo $$? > build/logs/$$name.status ) & \
	done; \
	wait; \
	failed=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== $(SIGNOFF) run $$config"; \
		cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "== failed:$$failed"; exit 1; fi

test: unit signoff

# ==============================================================================
# Loop model
# ==============================================================================
# The model steps on a clock from model/main.cpp; verilator builds it with its
# own optimisation flags and no machine-specific ones.
VERILATOR    ?= verilator
MODEL_SOURCES := model/model_bench.sv model/fatrill_model.sv model/lock_indicator.sv \
                 rtl/lockdet.sv model/main.cpp
MODEL_OUT    ?= build/model_runs

.PHONY: model model-sweeps

model: build/model/fatrill_model

build/model/fatrill_model: $(MODEL_SOURCES)
	mkdir -p build/model
	$(VERILATOR) --cc --exe --build -j 1 -O2 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
		--top-module model_bench -Mdir build/model/obj -o ../fatrill_model $(MODEL_SOURCES)

# Each corner's parameters come from one model bench run at that corner,
# which is made only where its folder has none; the sweeps then run the
# model alone and print their tables.
model-sweeps: model rtl extracted
	for corner in tt ss_cold ff_hot; do \
		[ -f $(MODEL_OUT)/$$corner/spec/model/$$corner/model_params.txt ] || \
		$(SIGNOFF) sim signoff/fatrill.toml model --corner $$corner \
			--out $(MODEL_OUT)/$$corner || exit 1; \
	done
	$(PYTHON) model/sweeps.py $(MODEL_OUT) > $(MODEL_OUT)/sweeps.txt; \
		status=$$?; cat $(MODEL_OUT)/sweeps.txt; exit $$status

# ==============================================================================
# Design runs
# ==============================================================================
wake: rtl extracted
	$(SIGNOFF) sim signoff/fatrill.toml wake --corner $(CORNER) --samples 0

sim: rtl extracted
	$(SIGNOFF) sim signoff/fatrill.toml $(BENCH) --corner $(CORNER)

# The wake bench and each block's shortest bench at the crossings, outside
# sign-off. An --at replaces a row's own sweep, so the wake runs name their
# three input frequencies and keep the 0.6 V input, and the shaper runs once
# at 50 % input duty. Each call writes its own spec/table.md, and the calls
# run in the order that the crossing analysis needs them. A crossing that
# misses a row is a record, so every call runs whatever the one before it
# found.
CROSSINGS        := between_codes,slow_hot,typical_cold,typical_hot,fast_cold,fast_hot_low,passives_high,passives_low,slow_cold_passives_low,fast_hot_passives_high
CROSSING_JOBS    ?= 2
CROSSING_SIM     := $(SIGNOFF) sim crossings/crossings.toml --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS)

crossings: rtl extracted
	-$(CROSSING_SIM) wake --at fref=1.2e9,1.14e9,1.26e9 --at full=0 --out build/crossings
	-$(CROSSING_SIM) vco_free loop_ac --out build/crossings_loop
	-$(CROSSING_SIM) holdoff no_input bias amp_ac pd_curve --out build/crossings_blocks
	-$(CROSSING_SIM) shaper_duty --at duty=50 --at full=0 --out build/crossings_shaper

pending:
	@cat signoff/pending

clean:
	rm -rf build

# ==============================================================================
# Datasheet
# ==============================================================================
# RUN holds one folder per configuration, as build/signoff does after make
# signoff, and RUN_LABEL names that run in the tables (for example "the CI run
# of commit abc1234"). The wake and detector curves come from the model
# bench's run folder. No sign-off row runs vco_free, so the code plot takes
# its own run, made by make datasheet-runs.
RUN            ?= build/signoff
RUN_LABEL      ?=
MODEL_RUN      ?= $(RUN)/fatrill/spec/model/tt
VCO_RUN        ?= build/datasheet_runs/vco_free
DATASHEET_PLOT := $(PYTHON) doc/plot_datasheet.py

.PHONY: datasheet datasheet-tables datasheet-plots datasheet-runs

datasheet: datasheet-tables datasheet-plots

datasheet-tables:
	@test -n "$(RUN_LABEL)" || { echo "datasheet: give RUN_LABEL, the run in words" >&2; exit 1; }
	$(PYTHON) doc/datasheet_tables.py --run $(RUN) --label "$(RUN_LABEL)"

datasheet-plots:
	$(DATASHEET_PLOT) wake $(MODEL_RUN) doc/datasheet_wake.png --model
	$(DATASHEET_PLOT) detector $(MODEL_RUN) doc/datasheet_detector.png
	$(DATASHEET_PLOT) vco $(VCO_RUN) doc/datasheet_vco.png

datasheet-runs: rtl extracted
	$(SIGNOFF) sim signoff/fatrill.toml vco_free --corner tt,ss_cold,ff_hot -j 2 --out $(VCO_RUN)

# ==============================================================================
# Lock detector
# ==============================================================================
# The flow runs in build/lockdet_flow on NUM_CORES cores (2 unless set).
# lockdet-leakage remakes flow/lockdet_leakage.spice, which the sleep bench
# includes, from a fresh routed netlist.
.PHONY: lockdet-bench lockdet-reset lockdet-flow lockdet-leakage

lockdet-bench:
	benches/lockdet/run.sh bench

lockdet-reset:
	benches/lockdet/run.sh reset

lockdet-flow:
	flow/lockdet.sh

lockdet-leakage:
	flow/lockdet.sh --write-leakage
