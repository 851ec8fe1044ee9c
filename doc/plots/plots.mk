# Datasheet curves, drawn from their own runs outside CI

PLOTS_MAKEFILE := $(lastword $(MAKEFILE_LIST))
PLOTS_CONFIG := doc/plots/plots.toml
PLOTS_CORNER := tt
PLOTS_RUNS := snm snm_vdd wake_trace
PLOTS_NOMINAL := snm snm_vdd

.PHONY: plots plots-runs
# A pass starts clean, so that both PNGs come from one commit's runs. The runs
# go through this file alone, so that they never take more than two cores.
plots: views build/.python-deps
	rm -rf build/plots
	$(MAKE) -j2 -f $(PLOTS_MAKEFILE) plots-runs
	$(PYTHON) doc/plots/butterfly.py --rail build/plots/snm --vdd build/plots/snm_vdd \
	  --corner $(PLOTS_CORNER) --commit "$$(cat build/plots/commit.txt)" --out doc/butterfly.png
	$(PYTHON) doc/plots/wake.py --run build/plots/wake_trace \
	  --corner $(PLOTS_CORNER) --commit "$$(cat build/plots/commit.txt)" --out doc/wake.png

plots-runs: build/plots/commit.txt $(PLOTS_RUNS:%=build/plots/%.log)

# record the commit, and whether the tree differed from it
build/plots/commit.txt:
	@mkdir -p build/plots
	@commit=$$(git rev-parse --short HEAD); \
	  test -z "$$(git --no-optional-locks status --porcelain)" || commit="$$commit with uncommitted changes"; \
	  echo "$$commit" > $@

# run one bench on one ngspice thread; a failed run stops the pass with its log
build/plots/%.log:
	@mkdir -p build/plots
	@echo "signoff sim $(PLOTS_CONFIG) $* --corner $(PLOTS_CORNER)"
	@signoff sim $(PLOTS_CONFIG) $* --corner $(PLOTS_CORNER) --out build/plots/$* -j 1 \
	  $(if $(filter $*,$(PLOTS_NOMINAL)),--samples 0) > $@.part 2>&1 \
	  || { tail -n 20 $@.part; exit 1; }
	@mv $@.part $@
	@cat $@
