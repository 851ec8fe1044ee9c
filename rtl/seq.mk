# Sequencer netlists and benches

PYTHON ?= python3

# synthesise to kit cells; abc needs a writable TMPDIR
build/rtl/kumiko_seq.v: rtl/kumiko_seq.sv scripts/seq_synth.tcl
	@mkdir -p build/rtl
	@rm -f $@
	TMPDIR=/tmp yosys -q -l build/rtl/kumiko_seq.log -c scripts/seq_synth.tcl
	@test -s $@

# write the gate-level netlist as a SPICE subcircuit of kit cells
build/spice/kumiko_seq.spice: build/rtl/kumiko_seq.v scripts/seq_spice.tcl
	@mkdir -p build/spice
	@rm -f $@
	yosys -q -l build/spice/kumiko_seq.log -p "tcl scripts/seq_spice.tcl $< $@"
	@test -s $@

# run the Icarus benches on the RTL and on the synthesised netlist
.PHONY: seq-benches
seq-benches: build/rtl/kumiko_seq.v
	$(PYTHON) tb/seq_sim.py seq_tb
	$(PYTHON) tb/seq_sim.py seq_reset
