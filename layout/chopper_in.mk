# ---------------------------------------------------------------------------
# chopper_in.mk   GDS, LVS netlist and picture of the input modulator
# ---------------------------------------------------------------------------
PDK_ROOT        ?= /opt/pdk
CHOPPER_MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout-chopper_in
layout-chopper_in: build/layout/chopper_in.gds build/layout/chopper_in.spice

# Magic exits 0 after a Tcl error, so the GDS must be new and hold the cell
build/layout/chopper_in_magic.gds: layout/chopper_in.tcl
	@mkdir -p build/layout
	rm -f $@
	$(CHOPPER_MAGIC) layout/chopper_in.tcl < /dev/null > build/layout/chopper_in_magic.log 2>&1
	@grep -q 'Generating output for cell chopper_in' build/layout/chopper_in_magic.log && test -s $@ \
	  || { cat build/layout/chopper_in_magic.log; rm -f $@; exit 1; }

# Magic writes rppd without EXTBlock
build/layout/chopper_in.gds: build/layout/chopper_in_magic.gds layout/resistor_marks.py
	python3 layout/resistor_marks.py $< $@

# LVS schematic: the estimated wire loads give way to the extracted ones
build/layout/chopper_in.spice: build/chopper_in.spice
	@mkdir -p build/layout
	grep -v '^Cw[0-9]* ' $< > $@
	@grep -q '^\.subckt chopper_in ' $@ || { rm -f $@; exit 1; }

doc/chopper_in_layout.png: build/layout/chopper_in.gds layout/plot_layout.py
	python3 layout/plot_layout.py $< $@ --width 900
