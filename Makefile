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
LOGIC   := build/sar_search.vvp

.PHONY: all netlists schematics channel full-cal thd psrr drift check review review-cal review-normal review-pilot review-mismatch review-reltol review-tail review-clock review-spike review-settle review-seed review-early-start crossings layouts rules flow clean

all: netlists layouts channel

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

# search logic for d_cosim in the top cell
$(LOGIC): rtl/sar_search.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# schematics that scripts type out; the outputs are committed
schematics:
	python3 cells/tg_array.py
	python3 cells/amp_sch.py
	python3 cells/comparator_sch.py
	python3 cells/clock_sch.py

channel: netlists layouts
	signoff sim signoff/catchop.toml channel --corner tt

# power-up calibration of the top cell with the search logic at typical,
# 42 to 60 CPU minutes a sample, so it stays out of check. signoff sim takes no
# single sample, so two mismatch samples run side by side.
full-cal: netlists layouts $(LOGIC)
	signoff sim review/full_cal.toml full_cal --corner tt --samples 2 --seed 1 --out build/full_cal

# figures on transistors outside the sign-off. thd: a 1 kHz tone through the
# whole channel at code 12, read over the last millisecond of 1.2 ms, on two
# mismatch samples at typical (10 and 20 mV peak) and at slow and fast (20 mV),
# about 17 to 19 CPU minutes a run. psrr: +-100 mV steps on VDD and VDDD at
# typical, about 9 CPU minutes a sample. drift: the cal bench at -40, 27 and
# 85 C on typical devices, reading the offset at codes 10 to 14 after the
# search, about 5 CPU minutes a run.
TONE := signoff sim review/thd.toml tone --samples 2 --seed 1
thd: netlists layouts
	$(TONE) --corner tt --at tone_amp=10m,20m --out build/thd/tt
	$(TONE) --corner slow,fast --at tone_amp=20m --out build/thd/corners

psrr: netlists layouts
	signoff sim review/psrr.toml psrr --corner tt --samples 3 --seed 1 --out build/psrr

drift: netlists layouts
	signoff sim signoff/catchop.toml cal --corner tt --samples 3 --seed 1 --at rbridge=4.3k \
	  --at temp=-40,27,85 --at drift_first=10 --at drift_last=14 --out build/drift

# drawn blocks: Magic scripts, resistor markers, LVS netlists, pictures
include layout/blocks.mk
LAYOUTS := $(foreach block,$(DRAWN),build/layout/$(block).gds)
MERGED  := $(foreach block,$(DRAWN),build/layout/$(block)_merged.spice)

# every net that a deck names must be a net of the netlist that the channel
# simulates, so an unlabelled net fails the build here
layouts: netlists drawn $(MERGED)
	python3 scripts/check_names.py --cells $(NETLIST) --drawn $(MERGED) --sources $(wildcard spice/*.spice) \
	  --decks $(wildcard benches/*.sp benches/model/*.sp)

# channel netlists of the drawn blocks: Magic's capacitance-only extraction
# with the fingers of each transistor merged, which as drawn cost seven to
# thirteen times the devices, and each chain of rhigh segments merged, which
# as drawn cost the averager a fifth of the channel's time
build/layout/%_merged.spice: build/layout/%.gds build/layout/%.spice layout/extract.toml \
  scripts/merge_fingers.py scripts/merge_series.py
	signoff extract layout/extract.toml $*
	python3 scripts/merge_fingers.py build/extracted/$*.spice build/layout/$*_fingers.spice
	python3 scripts/merge_series.py build/layout/$*_fingers.spice $@ $(SMALL_C)

# blocks without transistors skip the finger merge
PASSIVE := shaper outlpf averager
$(foreach block,$(PASSIVE),build/layout/$(block)_merged.spice): build/layout/%_merged.spice: \
  build/layout/%.gds build/layout/%.spice layout/extract.toml scripts/merge_fingers.py scripts/merge_series.py
	signoff extract layout/extract.toml $*
	python3 scripts/merge_series.py build/extracted/$*.spice $@ $(SMALL_C)

# wiring capacitors under 0.1 fF, two thirds of them, cost the channel a fifth
# of its time; the modulator keeps all of its own, because its clock tracks
# couple into MIN and MIP alike to within 0.02 fF
SMALL_C := --drop-below 0.1f
build/layout/chopper_in_merged.spice: SMALL_C :=

# LU.b and wide-metal spacing on the drawn blocks, measured by the project
rules: layouts
	python3 scripts/layout_rules.py $(LAYOUTS)

# the search logic through the stock OpenROAD flow into build/flow, timed
# at the flow's slow and fast Liberty corners
flow:
	python3 flow/run_flow.py

# the test command: script tests, the layout rules, then every sign-off
# configuration, whole
check: netlists layouts
	python3 -m pytest -q tests
	status=0; python3 scripts/layout_rules.py $(LAYOUTS) || status=1; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# design-review runs outside the sign-off (make -j4 review): null-code sweeps
# in both modes at the three bridges and in normal mode on three mismatch
# samples, the doubled pilot, the cal bench at half its reltol, the output's
# tail after +-10 mV steps, the cal bench with CLK high 5 ns long, the sweeps
# with a planted spike at every corner, the cal bench's offset readings held
# 150 us on two mismatch samples, and the cal bench on an unseen seed at slow
# and fast, with the search start of this bench and with the earlier one
REVIEW := signoff sim review/review.toml null_sweep --corner tt
review: review-cal review-normal review-mismatch review-pilot review-reltol review-tail review-clock review-spike review-settle review-seed review-early-start

review-cal: netlists layouts
	$(REVIEW) --at cal_mode=1 --at code_first=2 --at code_last=29 --at code_step=3 \
	  --at rbridge=2k,4.3k,8k --out build/review/cal_null

review-normal: netlists layouts
	$(REVIEW) --at cal_mode=0 --at code_first=8 --at code_last=22 --at code_step=2 \
	  --at rbridge=2k,4.3k,8k --out build/review/normal_null

review-mismatch: netlists layouts
	$(REVIEW) --at cal_mode=0 --at code_first=8 --at code_last=22 --at code_step=2 \
	  --samples 3 --seed 1 --out build/review/normal_null_mismatch

review-pilot: netlists layouts
	$(REVIEW) --at cal_mode=1 --at code_first=2 --at code_last=29 --at code_step=3 \
	  --at pilot_double=1 --out build/review/pilot_double

review-reltol: netlists layouts
	signoff sim signoff/catchop.toml cal --corner tt --samples 0 --at cal_reltol=5e-4 \
	  --out build/review/half_reltol

review-tail: netlists layouts
	signoff sim review/review.toml step_tail --corner tt --out build/review/step_tail

review-clock: netlists layouts
	signoff sim signoff/catchop.toml cal --corner tt --samples 2 --at rbridge=4.3k \
	  --at clkhigh=2.505u --out build/review/clock_duty

review-settle: netlists layouts
	signoff sim signoff/catchop.toml cal --corner tt --samples 2 --seed 1 --at rbridge=4.3k \
	  --at hold_blocks=15 --out build/review/settle

review-seed: netlists layouts
	signoff sim signoff/catchop.toml cal --corner slow,fast --seed 777 --at rbridge=4.3k \
	  --out build/review/seed_777

# the search start before the averager's start-up preset, on a copy of the
# cal bench (review/early_start.patch)
review-early-start: netlists layouts
	mkdir -p build/review/early_start
	cp benches/cal.sp build/review/early_start/cal.sp
	patch -s build/review/early_start/cal.sp review/early_start.patch
	signoff sim review/early_start.toml cal_early --corner fast --samples 3 --seed 777 \
	  --out build/review/early_start/run

# null-code sweeps with a planted natural spike of 20 fF from M to AP, in
# normal mode at the three bridges, and in CAL mode with and without it, at
# every corner
SWEEP        := null_sweep --at code_first=2 --at code_last=29 --at code_step=3
SPIKE_NORMAL := $(SWEEP) --at cal_mode=0 --at spike_cap=20f --at rbridge=2k,4.3k,8k
SPIKE_CAL    := $(SWEEP) --at cal_mode=1 --at spike_cap=0,20f --at rbridge=4.3k
review-spike: netlists layouts
	for corner in tt slow fast; do \
	  signoff sim review/review.toml $(SPIKE_NORMAL) --corner $$corner --out build/review/spike_normal_$$corner || exit 1; \
	  signoff sim review/review.toml $(SPIKE_CAL) --corner $$corner --out build/review/spike_cal_$$corner || exit 1; \
	done

# each block's shortest bench, and the spike sweeps, once at the corners
# where the specification's ranges cross (make -j4 crossings)
CROSS_CORNERS := slow_cold_high fast_hot_low slow_bcs fast_wcs
CROSS_BENCHES := amp_loop servo_loop startup delay_line phase_gen comparator supply
CROSS_RUNS    := $(foreach c,$(CROSS_CORNERS),$(foreach b,$(CROSS_BENCHES),cross-$(b)@$(c)) \
                   cross-normal@$(c) cross-cal@$(c))
crossings: $(CROSS_RUNS)

cross-normal@%: netlists layouts
	signoff sim review/crossings.toml $(SPIKE_NORMAL) --corner $* --out build/crossings/normal@$*

cross-cal@%: netlists layouts
	signoff sim review/crossings.toml $(SPIKE_CAL) --corner $* --out build/crossings/cal@$*

cross-%: netlists layouts
	signoff sim review/crossings.toml $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) \
	  --out build/crossings/$*

clean:
	rm -rf build
