# Crossings of the specification's ranges, outside CI

CROSSING_CONFIG := crossings/kumiko.toml
CROSSING_CORNERS := ss_hot ff_hot_low ff_cold sf_hot fs_cold tt_low tt_high ss_cold_fast_rc ff_hot_slow_rc
CROSSING_HOT := ss_hot ff_hot_low sf_hot ff_hot_slow_rc

# shortest bench of each block; the rail bench joins once the configuration has it
CROSSING_BENCHES := snm wm offset write access wake
CROSSING_BENCHES += $(if $(shell grep -s '^deck = "benches/rail.sp"' signoff/kumiko.toml),rail)
CROSSING_SAMPLED := snm wm offset

CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CORNERS:%=$(bench)-%)) $(CROSSING_HOT:%=leak-%)
REVIEW_RUNS := leak_clk_stopped-tt leak_clk_stopped-ff_hot leak-tt leak-ff_hot leak_trim0-ff_hot leak_trim1-ff_hot leak_trim3-ff_hot wake_early-tt wake_early-ss_cold power-ss_cold \
	wake-tt wake-ss_cold wake_slow_rail-tt wake_slow_rail-ss_cold
VARIANTS := $(addprefix crossings/,leak_clk_stopped.sp leak_trim0.sp leak_trim1.sp leak_trim3.sp wake_early.sp wake_slow_rail.sp kumiko_sram_slow_rail.spice) \
	$(addprefix crossings/stim/,leak_clk_stopped.inc leak_trim0.inc leak_trim1.inc leak_trim3.inc wake_early.inc)

crossing_bench = $(firstword $(subst -, ,$*))
crossing_corner = $(word 2,$(subst -, ,$*))

.PHONY: crossings review crossings-runs
# a whole pass starts clean, so that its table holds one commit's figures
crossings: views $(VARIANTS)
	rm -rf build/crossings
	$(MAKE) -j2 crossings-runs RUNS="$(CROSSING_RUNS) $(REVIEW_RUNS)"

review: views $(VARIANTS)
	$(MAKE) -j2 crossings-runs RUNS="$(REVIEW_RUNS)"

# RUNS is a list of BENCH-CROSSING names; the table fails if any run failed or missed a row
crossings-runs: build/crossings/commit.txt $(RUNS:%=build/crossings/%.log)
	$(PYTHON) crossings/table.py $(RUNS:%=build/crossings/%.log) --commit "$$(cat $<)" --out build/crossings/table.rst

# commit of the pass, and whether the tree differed from it
build/crossings/commit.txt:
	@mkdir -p build/crossings
	@commit=$$(git rev-parse --short HEAD); \
	  test -z "$$(git --no-optional-locks status --porcelain)" || commit="$$commit with uncommitted changes"; \
	  echo "$$commit" > $@

# variant decks and stimulus, committed with their script
$(VARIANTS) &: crossings/variants.py benches/stimulus.py benches/leak.sp benches/wake.sp spice/kumiko_sram.spice
	$(PYTHON) crossings/variants.py

# One run with one ngspice thread. Its exit status goes into the log, so that a
# failing run still reaches the table instead of stopping the others.
build/crossings/%.log:
	@mkdir -p build/crossings
	@echo "signoff sim $(CROSSING_CONFIG) $(crossing_bench) --corner $(crossing_corner)"
	@status=0; signoff sim $(CROSSING_CONFIG) $(crossing_bench) --corner $(crossing_corner) --out build/crossings/$* -j 1 \
	  $(if $(filter $(crossing_bench),$(CROSSING_SAMPLED)),--samples 50) > $@.part 2>&1 || status=$$?; \
	  echo "exit status $$status" >> $@.part; mv $@.part $@
