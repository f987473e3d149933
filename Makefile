# ---------------------------------------------------------------------------
# Makefile   netlists, channel run and checks
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM  := xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x

CELLS   := $(basename $(notdir $(wildcard cells/*.sch)))
NETLIST := $(addprefix build/,$(addsuffix .spice,$(CELLS)))
GUARD   := build/step_guard.osdi

.PHONY: all netlists schematics channel check review review-cal review-normal review-pilot review-mismatch review-reltol review-tail review-clock clean

all: netlists channel

netlists: $(NETLIST) $(GUARD)

# xschem exits 0 on a bad schematic, so the netlist must exist and hold its subcircuit
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build $< > build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/$*.xschem.log; rm -f $@; exit 1; }

# bench element that bounds the time step at the trips of the clock path
$(GUARD): benches/step_guard.va
	@mkdir -p build
	openvaf -o $@ $< > build/step_guard.log 2>&1 || { cat build/step_guard.log; exit 1; }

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

# design-review runs outside the sign-off (make -j4 review): null-code sweeps
# in both modes at the three bridges and in normal mode on three mismatch
# samples, the doubled pilot, the cal bench at half its reltol, the output's
# tail after +-10 mV steps, and the cal bench with CLK high 5 ns long
REVIEW := signoff sim review/review.toml null_sweep --corner tt
review: review-cal review-normal review-mismatch review-pilot review-reltol review-tail review-clock

review-cal: netlists
	$(REVIEW) --at cal_mode=1 --at code_first=2 --at code_last=29 --at code_step=3 \
	  --at rbridge=2k,4.3k,8k --out build/review/cal_null

review-normal: netlists
	$(REVIEW) --at cal_mode=0 --at code_first=8 --at code_last=22 --at code_step=2 \
	  --at rbridge=2k,4.3k,8k --out build/review/normal_null

review-mismatch: netlists
	$(REVIEW) --at cal_mode=0 --at code_first=8 --at code_last=22 --at code_step=2 \
	  --samples 3 --seed 1 --out build/review/normal_null_mismatch

review-pilot: netlists
	$(REVIEW) --at cal_mode=1 --at code_first=2 --at code_last=29 --at code_step=3 \
	  --at pilot_double=1 --out build/review/pilot_double

review-reltol: netlists
	signoff sim signoff/catchop.toml cal --corner tt --samples 0 --at cal_reltol=5e-4 \
	  --out build/review/half_reltol

review-tail: netlists
	signoff sim review/review.toml step_tail --corner tt --out build/review/step_tail

review-clock: netlists
	signoff sim signoff/catchop.toml cal --corner tt --samples 2 --at rbridge=4.3k \
	  --at clkhigh=2.505u --out build/review/clock_duty

clean:
	rm -rf build
