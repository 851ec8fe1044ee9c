# Column slice layout

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png
layout: build/gds/kumiko_column.gds

# Magic's load reopens an old .mag, so the folder is emptied of them first.
# Magic exits 0 after a script error, so its log is searched as well.
build/gds/kumiko_column.gds: layout/kumiko_column.tcl
	@mkdir -p build/gds
	rm -f build/gds/*.mag $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/kumiko_column.tcl \
	  < /dev/null > kumiko_column.log 2>&1
	@if grep -q '^Error' build/gds/kumiko_column.log || ! test -s $@; then \
	  cat build/gds/kumiko_column.log; rm -f $@; exit 1; fi
	@grep '^kumiko_column:' build/gds/kumiko_column.log

# A picture of the slice for the documents, not part of CI
layout-png: doc/kumiko_column.png

doc/kumiko_column.png: build/gds/kumiko_column.gds layout/png.py
	$(PYTHON) layout/png.py $< $@
