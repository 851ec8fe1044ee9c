XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists symbols
all: netlists

netlists: $(NETLISTS)

# netlist a leaf cell; its symbol sets the port order
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -n -s --tcl 'set top_is_subckt 1' -o $(CURDIR)/build/xschem $*.sch
	@test -s $@

# regenerate a symbol from its schematic's pins
xschem/%.sym: xschem/%.sch
	@mkdir -p $(HOME)/.xschem
	cd xschem && $(XSCHEM) --command 'xschem make_symbol; xschem exit closewindow force' $*.sch

symbols: $(LEAVES:%=xschem/%.sym)
