# ---------------------------------------------------------------------------
# blocks.mk   GDS, LVS netlist and picture of each drawn block
# ---------------------------------------------------------------------------
PDK_ROOT     ?= /opt/pdk
BLOCK_MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN        := amp chopper_in servo bias shaper chopper_out outlpf averager

.PHONY: drawn
.SECONDARY: $(foreach block,$(DRAWN),build/layout/$(block)_magic.gds)
drawn: $(foreach block,$(DRAWN),build/layout/$(block).gds build/layout/$(block).spice)

# Magic exits 0 after a Tcl error, so the GDS must be new and hold the cell
build/layout/%_magic.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	$(BLOCK_MAGIC) $< < /dev/null > build/layout/$*_magic.log 2>&1
	@grep -q 'Generating output for cell $*' build/layout/$*_magic.log && test -s $@ \
	  || { cat build/layout/$*_magic.log; rm -f $@; exit 1; }

# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD; the
# marks go in cell by cell, then the block is flattened
build/layout/%.gds: build/layout/%_magic.gds layout/resistor_marks.py
	python3 layout/resistor_marks.py --flatten $< $@

# LVS schematic: the estimated wire loads give way to the extracted ones
build/layout/%.spice: build/%.spice
	@mkdir -p build/layout
	grep -v '^Cw[0-9]* ' $< > $@
	@grep -q '^\.subckt $* ' $@ || { rm -f $@; exit 1; }

doc/%_layout.png: build/layout/%.gds layout/plot_layout.py
	python3 layout/plot_layout.py $< $@ --width 900
