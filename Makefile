# ---------------------------------------------------------------------------
# Makefile   netlists, channel run and checks
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM  := xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x

CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLIST := $(addprefix build/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists schematics channel check clean

all: netlists channel

netlists: $(NETLIST)

# xschem exits 0 on a bad schematic, so the netlist must exist and hold its subcircuit
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build $< > build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/$*.xschem.log; rm -f $@; exit 1; }

# schematics that scripts type out; the outputs are committed
schematics:
	python3 cells/tg_array.py
	python3 cells/amp_sch.py
	python3 cells/comparator_sch.py
	python3 cells/clock_sch.py

channel: netlists
	signoff sim signoff/catchop.toml channel --corner tt

# the test command: script tests, then every sign-off configuration, whole
check: netlists
	python3 -m pytest -q tests
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
