# Sequencer netlists

PYTHON ?= python3

# synthesise to kit cells; abc needs a writable TMPDIR
build/rtl/kumiko_seq.v: rtl/kumiko_seq.sv scripts/seq_synth.tcl
	@mkdir -p build/rtl
	@rm -f $@
	TMPDIR=/tmp yosys -q -l build/rtl/kumiko_seq.log -c scripts/seq_synth.tcl
	@test -s $@

# convert the gate-level netlist to a SPICE subcircuit
build/spice/kumiko_seq.spice: build/rtl/kumiko_seq.v scripts/seq_spice.py
	@mkdir -p build/spice
	@rm -f $@
	$(PYTHON) scripts/seq_spice.py --verilog $< --output $@
