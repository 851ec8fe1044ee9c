# Mode changes of the whole macro, outside CI

MODES_CONFIG := modes/kumiko.toml
MODES_TRIM_CORNERS := tt ss_cold
MODES_TRIM_CODES := 0 3
MODES_RUNS := write_read-tt pd_read-tt pd_low_phase-tt wake_access-tt reset_active-tt \
	$(foreach corner,$(MODES_TRIM_CORNERS),$(MODES_TRIM_CODES:%=trim_read-$(corner)-%)) \
	$(foreach corner,$(MODES_TRIM_CORNERS),$(MODES_TRIM_CODES:%=snm_trim-$(corner)-%))
MODES_GENERATED := modes/snm_trim.sp \
	$(addprefix modes/stim/,cells.inc pd_read.inc reset_active.inc wake_access.inc write_read.inc pd_low_phase.inc trim_read.inc)

# a run is BENCH-CORNER or BENCH-CORNER-CODE
mode_word = $(word $(1),$(subst -, ,$*))

.PHONY: modes modes-runs
# A whole pass starts clean, so that the page holds one commit's figures. The
# inner make reads the same top makefile as this one.
modes: views $(MODES_GENERATED)
	rm -rf build/modes
	$(MAKE) -f $(firstword $(MAKEFILE_LIST)) -j2 modes-runs

# the page is written even when a run failed, and the table's exit status says so
modes-runs: build/modes/commit.txt $(MODES_RUNS:%=build/modes/%.log)
	$(PYTHON) modes/table.py $(MODES_RUNS:%=build/modes/%.log) --commit "$$(cat $<)" \
	  --page modes/page.rst --out doc/modes.rst

# commit of the pass, and whether the tree differed from it
build/modes/commit.txt:
	@mkdir -p build/modes
	@commit=$$(git rev-parse --short HEAD); \
	  test -z "$$(git --no-optional-locks status --porcelain)" || commit="$$commit with uncommitted changes"; \
	  echo "$$commit" > $@

# stimulus and the SNM deck at a trim code, committed with their script
$(MODES_GENERATED) &: modes/stimulus.py benches/stimulus.py benches/snm.sp
	$(PYTHON) modes/stimulus.py

# One run with one ngspice thread. The command, run time and exit status go into
# the log, so that a failing run still reaches the table.
build/modes/%.log:
	@mkdir -p build/modes
	@command="signoff sim $(MODES_CONFIG) $(call mode_word,1) --corner $(call mode_word,2)$(if $(call mode_word,3), --at trim_code=$(call mode_word,3)) --out build/modes/$* -j 1"; \
	  echo "$$command"; echo "command: $$command" > $@.part; start=$$(date +%s); \
	  status=0; $$command >> $@.part 2>&1 || status=$$?; \
	  echo "run time $$(( $$(date +%s) - start )) s" >> $@.part; \
	  echo "exit status $$status" >> $@.part; mv $@.part $@
