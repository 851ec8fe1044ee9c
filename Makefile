# kumiko-sram build, sign-off and tests

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
GENERATED := spice/kumiko_column.spice spice/kumiko_array.spice spice/kumiko_decoder.spice
STIMULUS := $(addprefix benches/stim/,harness.inc pattern.inc pattern_inverse.inc access.inc power.inc pdentry.inc wake.inc leak.inc column.inc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all views netlists signoff test pytest clean
all: views signoff

views: netlists build/spice/kumiko_seq.spice $(GENERATED) $(STIMULUS) layout

netlists: $(NETLISTS)

include rtl/seq.mk
include layout/layout.mk
include crossings/crossings.mk
include modes/modes.mk
include flow/flow.mk
include doc/plots/plots.mk

# netlist a leaf cell; its symbol sets the port order
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -n -s --tcl 'set top_is_subckt 1' -o $(CURDIR)/build/xschem $*.sch
	@test -s $@

# regular levels and bench stimulus, committed with their scripts
$(GENERATED) &: spice/generate.py
	$(PYTHON) spice/generate.py

$(STIMULUS) &: benches/stimulus.py
	$(PYTHON) benches/stimulus.py

# every configuration, whole; only SIGNOFF PASS is signed off
signoff: views build/.python-deps
	@set -e -o pipefail; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	done

# Python packages that the project imports
build/.python-deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

pytest: build/.python-deps
	$(PYTHON) -m pytest -q tests

test: views pytest signoff

# read failure against VDD at every corner, outside CI; the table and plot are committed
VDD_SWEEP := 0.70:1.32:0.05
VDD_SWEEP_CONFIG := kumiko/vdd_sweep.toml
VDD_SWEEP_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
.PHONY: vdd-sweep vdd-sweep-runs
vdd-sweep: views build/.python-deps
	rm -rf build/vdd-sweep
	@mkdir -p build/vdd-sweep
	@commit=$$(git rev-parse --short HEAD); \
	  test -z "$$(git --no-optional-locks status --porcelain)" || commit="$$commit with uncommitted changes"; \
	  echo "$$commit" > build/vdd-sweep/commit.txt
	$(MAKE) -j5 vdd-sweep-runs
	$(PYTHON) -m kumiko.vdd_sweep build/vdd-sweep --out doc --commit "$$(cat build/vdd-sweep/commit.txt)" \
	  --command "KUMIKO_MODEL_VDDS=$(VDD_SWEEP) signoff sim $(VDD_SWEEP_CONFIG) model --corner CORNER"

vdd-sweep-runs: $(VDD_SWEEP_CORNERS:%=build/vdd-sweep/%.log)

build/vdd-sweep/%.log:
	@mkdir -p build/vdd-sweep
	KUMIKO_MODEL_VDDS=$(VDD_SWEEP) signoff sim $(VDD_SWEEP_CONFIG) model --corner $* --out build/vdd-sweep/$* -j 1 > $@ 2>&1

clean:
	rm -rf build
