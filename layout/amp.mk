# ---------------------------------------------------------------------------
# amp.mk   GDS, LVS netlist and picture of the amp layout
# ---------------------------------------------------------------------------
PDK_ROOT  ?= /opt/pdk
AMP_MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout-amp
layout-amp: build/layout/amp.gds build/layout/amp.spice

# Magic exits 0 after a Tcl error, so the GDS must be new and hold the cell
build/layout/amp_magic.gds: layout/amp.tcl
	@mkdir -p build/layout
	rm -f $@
	$(AMP_MAGIC) layout/amp.tcl < /dev/null > build/layout/amp_magic.log 2>&1
	@grep -q 'Generating output for cell amp' build/layout/amp_magic.log && test -s $@ \
	  || { cat build/layout/amp_magic.log; rm -f $@; exit 1; }

# Magic writes rppd without EXTBlock
build/layout/amp.gds: build/layout/amp_magic.gds layout/resistor_marks.py
	python3 layout/resistor_marks.py $< $@

# LVS schematic: the estimated wire loads give way to the extracted ones
build/layout/amp.spice: build/amp.spice
	@mkdir -p build/layout
	grep -v '^Cw[0-9]* ' $< > $@
	@grep -q '^\.subckt amp ' $@ || { rm -f $@; exit 1; }

doc/amp_layout.png: build/layout/amp.gds layout/plot_layout.py
	python3 layout/plot_layout.py $< $@ --width 900
