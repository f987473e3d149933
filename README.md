# catchop

catchop is a chopper-stabilized instrumentation front end for the resistive
Wheatstone-bridge microphone of a sensor chip in IHP SG13G2. The bridge
signal is chopped at 200 kHz, amplified by a difference-differential
amplifier (DDA) with a closed-loop gain near 21, shaped by a low-pass
designed for 60 ns and demodulated by a clock that a 5-bit delay line holds
back by the median of the chain's spike response. At that delay the modulator's spikes cancel
after demodulation. The delay is found at power-up by a successive-
approximation search that runs the modulator in a calibration mode (CAL)
with a known pilot spike and reads a comparator behind a 5 kHz averager. A
servo holds the bridge common mode at VDD/2 + 0.3 V. Every device is from the
SG13G2 kit: sg13_hv transistors, rppd and rhigh resistors, cap_cmim
capacitors.

## 1. Block diagram

```
 BRT --[bridge]-- BRB            servo: senses INP, INN; drives BRB; feeds BRT; makes VREF
   INP,INN --> chopper_in --> amp (DDA) --> shaper --> chopper_out --> outlpf --> OUTP,OUTN
                 ^ M, MB, CAL, PIL                        ^ D, DB                   |
 CLK --> level_up --> phase_gen --DLIN--> delay_line --DL--+                   averager
 CAL, CODE[4:0] --> level_static --> phase_gen, delay_line                         |
                                   LAT, AZ --> preamp (auto-zero, offset storage) --> strongarm
                                                                 DEC <-- level_down <-+
```

The analog channel is `catchop_analog` (spice/catchop_analog.spice). Its leaf
cells are xschem schematics in cells/; those with regular structure are typed
out by the scripts beside them (`make schematics`). The top cell `catchop`
(spice/catchop.spice) joins the channel and the search logic
(rtl/sar_search.sv), which ngspice runs in Icarus through XSPICE d_cosim.
Its ports and the power-up calibration on transistors are given in
doc/full_calibration.rst.

| Cell | Function |
|---|---|
| bias | mirrors IBIAS into 10 uA references for the amplifier, servo and preamplifier (drawn) |
| servo | 100 uA bridge feed, common-mode sense on split gates, bottom sink, VREF divider (drawn) |
| chopper_in | four modulator gates, static bridge switches, R_cal branches, 33 fF pilot, 1 pF input capacitors (drawn) |
| amp | two-stage Miller DDA, CMFB on the whole first-stage load, rppd divider (1 + Rf/Rg = 21.2) (drawn) |
| shaper | 12 kOhm and 5 pF per side, 60 ns as designed, 48.7 ns fitted to its step at typical (tests/cases/model_tt.params) (drawn) |
| chopper_out | four demodulator gates (drawn) |
| outlpf | 44 kOhm and 26 pF per side, with the 10 pF load 100 kHz as designed, 74 kHz (2.15 us) fitted to the step of demodulator, low-pass and load at typical (the same file) (drawn) |
| delay_line | one ramp reset on each clock edge, current from VDD over rppd, five binary cap_cmim loads |
| phase_gen | modulator, demodulator, comparator and auto-zero phases, pilot drive |
| level_up | VDDD to VDD shifter for CLK, under 0.5 ns of duty distortion |
| level_static | VDDD to VDD shifter for CAL and CODE |
| level_down | VDD to VDDD shifter for DEC |
| averager | 5.5 MOhm with 3 pF, then 4.2 MOhm with 4 pF per side (rhigh, cap_cmim), lower pole 2.82 kHz at typical on the drawn block (drawn) |
| preamp | two resistor-loaded stages, auto-zero with output offset storage |
| strongarm | StrongARM latch with a set-reset latch |

## 2. Ports of catchop_analog

The ports are listed in the following table. DEC high means that the
demodulator delay is too short, so the search keeps the trial bit.

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| IBIAS | input | VDD | 10 uA bias current sunk by the cell |
| CLK | input | VDDD | 200 kHz chopping clock, high for 2.5 us +-5 ns |
| CAL | input | VDDD | calibration mode |
| CODE0 to CODE4 | input | VDDD | delay code, CODE0 the least significant bit |
| BRT, BRB | output | VDD | bridge top feed (100 uA) and bottom sink |
| INP, INN | input | VDD | bridge outputs |
| OUTP, OUTN | output | VDD | channel output after the output low-pass |
| DEC | output | VDDD | comparator decision, once per chopping period |

## 3. Results

The figures below come from `.ci/run` in a clean clone of commit 413cda7 on
2026-12-25, which runs `signoff run` whole on every configuration. The
datasheet (doc/datasheet.rst) gives them as minimum, typical and maximum
with its typical curves. In signoff/catchop.toml eight blocks are their
extracted layouts, reduced as in section 5: amp, chopper_in, servo, bias,
shaper, chopper_out, outlpf and averager. delay_line, phase_gen, level_up,
level_static, level_down, preamp and strongarm are their schematic
netlists with estimated wire loads. The sign-off's row text calls that
mixed channel "the schematic"; its notes list the blocks that stay
schematic. The column "tt, schematic" repeats the typical run with every
block as its schematic (`signoff sim signoff/catchop.toml channel bw noise
supply amp_loop servo_loop startup --corner tt --schematic --samples 0` on
commit 3c52eb4, whose circuits and those benches are the same, nominal
devices). cal_time, thd and model_agreement come from the real-number
model with parameters from block runs at the same corner (section 5.1),
and the logic rows from Icarus and the stock flow at no analog corner.
Offsets are magnitudes, and their signs are mixed. The extracted netlists
hold other devices than the schematics, so the mismatch samples of a seed
draw other values than in the runs before the six blocks were drawn.

| Row (bench) | Limit | tt, schematic | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| tone_typical, tone (channel) | 25 to 27 dB | 25.93 | 25.93 | 25.86 | 25.99 | met |
| offset_4k3 (cal), 3 samples | <= 20 uV | | 0.050, 0.051, 0.252 | 0.049, 0.512, 0.179 | 0.076, 0.025, 0.200 | met |
| offset_2k (cal), 3 samples | <= 20 uV | | 0.024, 0.083, 0.252 | | | met |
| offset_8k (cal), 3 samples | <= 20 uV | | 0.222, 0.112, 0.264 | | | met |
| offset_code12 (cal), stretch | <= 20 uV | | 0.004 | 0.065 | 0.052 | met |
| offset_stretch (cal), stretch | <= 5 uV | | 0.008 | 0.028 | 0.041 | met |
| gain (cal) | 25.5 to 26.5 dB | | 25.99 | 25.92 | 26.04 | met |
| bandwidth (bw) | >= 40 kHz | 75.9 | 75.1 | 63.7 | 86.2 | met |
| noise (noise, .noise estimate) | <= 30 nV/rtHz | 15.8 | 15.8 | 14.1 | 17.2 | met |
| supply (supply) | <= 1.2 mA | 0.649 | 0.649 | | | met |
| cmrr (cmrr, quasi-static), stretch | >= 90 dB | | 149.0 | 130.4 | 151.4 | met |
| cmrr_mismatch (cmrr), 3 samples, stretch | >= 90 dB | | 141.5, 129.9, 126.6 | | | met |
| amp_pm_dm (amp_loop) | >= 60 deg | 82.5 | 81.3 | 82.0 | 80.5 | met |
| amp_pm_cm (amp_loop) | >= 45 deg | 73.8 | 70.4 | 76.6 | 63.0 | met |
| servo_pm (servo_loop) | >= 45 deg | 75.2 | 74.8 | 80.9 | 69.1 | met |
| startup (startup) | <= 100 us | 57.6 | 57.5 | 57.5 | 57.9 | met |
| cal_time (calibrate, model with the logic) | <= 4 ms | | 3.05 | 3.05 | 3.05 | met |
| thd (thd, model) | <= -70 dBc | | -87.0 | -83.7 | -87.3 | met |
| model_agreement (agree, model against transistors) | <= 1 | | 0.33 | | | met |
| logic_bench (sar_bench), checks | 0 failures, >= 100 checks | | 0 of 225 | | | met |
| logic_reset (sar_reset) | 0 unknown outputs | | 0 | | | met |
| flow_violations (flow) | 0 | | 0 | | | met |
| setup and hold slack (flow), slow / fast | >= 0 ns | | setup 3997.8 / 3999.1, hold 0.29 / 0.12 | | | met |

offset_code12, offset_stretch, gain and the nominal CMRR are read on
nominal devices; the CMRR with mismatch stands beside them. Every output
mean is taken over whole periods between two stops of the simulator
(section 5). The project adds rows for its blocks and its search, all met
in the same run, which are listed in the following table.

| Row (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| search_4k3 (cal), 3 samples | <= 200 uV | 0, 0, 0 | 0, 0, 0 | 0, 0, 16.3 |
| search_2k, search_8k (cal), 3 samples each | <= 200 uV | 0 for all six | | |
| search_nominal (cal) | <= 200 uV | 0 | 0 | 0 |
| delay_monotonic, delay_duty (delay_line) | rising, <= 1 ns | yes, 0.13 | yes, 0.10 | yes, 0.02 |
| phase_skew_m, phase_skew_d (phase_gen) | <= 1 ns | 0.054, 0.056 | 0.076, 0.077 | 0.038, 0.041 |
| comparator_offset (comparator), 3 samples | +-200 uV | -9.3, -66.9, -9.3 | | |
| comparator_offset_corners (comparator) | +-200 uV | 0.49 | 0.49 | 0.49 |
| comparator_charge (comparator), 3 samples | +-10 uV | +0.27, +2.03, +0.75 | | |
| averager_load (avg_load) | <= 2% | 0.98 | 0.77 | 1.29 |
| amp_startup (amp_startup) | <= 5 us | 0.47 | 0.52 | 0.53 |

The search rows give the smallest comparator offset at the averager that
explains the found code against the CAL outputs read at it and at the next
code after the search, within the comparator's budget of 200 uV. The cal
runs found code 12 at typical, 10 at slow and 13 to 14 at fast, 0.13 to
1.07 codes below the CAL null read in the same run, and never raised SAT.
None of the 90 trials split its decisions. The comparator's offset is
found by bisection in steps of 0.49 uV, and samples 1 and 3 fell in the
same step, while their input charges differ (0.27 and 0.75 uV).
amp_startup is the amplifier alone, released from either rail or after a
10 us supply ramp; the startup row times the whole channel. The model's
search found codes 12, 10 and 14 at typical, slow and fast, beside nulls at
12.44, 10.47 and 14.29 (calibrate). In agree the model read 67.8, 36.2,
6.6, -22.1 and -46.2 uV at codes 8 to 16 in CAL, against 68.8, 37.6, 8.1,
-20.6 and -44.6 uV on transistors, so the worst error is 1.65 uV at code
16 against its allowance of 5 uV.

The CAL null on nominal devices moved with the drawn blocks' parasitics, as
listed in the following table (cal bench; before: the .ci/run of d6c447a,
with the amplifier and the modulator drawn; after: the .ci/run of 413cda7,
with eight blocks drawn). The found code did not change.

| Corner | CAL null before | CAL null after | Found code |
|---|---|---|---|
| tt | 12.34 | 12.52 | 12 |
| slow | 10.35 | 10.50 | 10 |
| fast | 14.20 | 14.41 | 14 |

Each drawn block is signed off on its own in signoff/NAME.toml, with DRC,
LVS, extraction (capacitance only, resistance and capacitance for the
modulator) and one row on that block alone from a short bench of its own.
Their rows in the same run are listed in the following table, beside the
schematic figures of the same benches (`signoff sim signoff/NAME.toml
BENCH --schematic --samples 0`, nominal devices, on commit 20d9438 for the
six blocks drawn last and on 3c52eb4 for the amplifier and the modulator,
whose schematics are the same).

| Block | Area | Row | Limit | Schematic tt / slow / fast | Extracted tt / slow / fast |
|---|---|---|---|---|---|
| amp | 46,845 um2 | amp_pm_dm | >= 60 deg | 82.5 / 83.2 / 81.8 | 81.3 / 82.0 / 80.5 |
| chopper_in | 6,750 um2 | modulator_ron | <= 150 Ohm | 89.4 / 138.6 / 70.9 | 91.9 / 141.2 / 73.5 |
| servo | 20,441 um2 | servo_pm | >= 45 deg | 75.0 / 81.0 / 69.3 | 74.5 / 80.5 / 68.7 |
| bias | 4,363 um2 | bias_output | 7.5 to 12.5 uA | 10.14 / 10.09 / 10.18 | 10.14 / 10.09 / 10.18 |
| shaper | 14,343 um2 | shaper_tau | 50 to 80 ns | 60.4 / 72.3 / 49.5 | 61.8 / 73.9 / 50.7 |
| chopper_out | 685 um2 | demodulator_ron | <= 1390 Ohm | 1082 / 1320 / 806 | 1082 / 1320 / 806 |
| outlpf | 58,484 um2 | outlpf_pole | >= 80 kHz | 95.1 / 81.4 / 112.6 | 93.9 / 80.4 / 111.1 |
| averager | 53,863 um2 | averager_pole | >= 3.2 kHz | 2.84 / 1.79 / 4.78 | 2.82 / 1.78 / 4.74 |

Seven configurations end SIGNOFF PASS. averager ends SIGNOFF OPEN: its
lower pole misses 3.2 kHz at every corner, and the row stands in
signoff/pending with its analysis (doc/failures.md, 31). The shaper's
schematic misses 50 ns at fast by 0.5 ns; its drawn block, with the wiring
capacitance, meets it. The bias figure is the larger of the three output
currents; the smallest is within 0.01 uA of it. The amplifier's two input
pairs sit in one common-centroid array with dummies and its divider
segments are interleaved. The modulator's four gates and both pilot
capacitors are placed symmetrically, with VSS shields beside its internal
nodes so that every clock track couples into both alike (doc/design_review.rst,
L1). The servo's mirror units are interdigitated with dummies at the row
ends and its sense halves share one centroid. The shaper and the output
low-pass interleave their rppd segments P N N P with end dummies and place
their capacitor units in P N N P columns. The averager interleaves the
rhigh segments of both sides with end dummies, places its capacitors in a
4 x 4 array in which each net's units share one centroid, and runs VSS
shields between the lines of its two halves (doc/design_review.rst, L3).

![amp layout](doc/amp_layout.png)

![chopper_in layout](doc/chopper_in_layout.png)

![servo layout](doc/servo_layout.png)

![bias layout](doc/bias_layout.png)

![shaper layout](doc/shaper_layout.png)

![chopper_out layout](doc/chopper_out_layout.png)

![outlpf layout](doc/outlpf_layout.png)

![averager layout](doc/averager_layout.png)

The tone at the output of the channel bench at typical, from the .ci/run of
993f65e (scripts/plot_tone.py):

![channel tone at tt](doc/channel_tone_tt.png)

### 3.1 Planted faults

Each planted fault is a patch in tests/faults/ that the sign-off applies to
a copy of the project. A fault in a drawn block patches its layout script
as well as its schematic, and the copy is built with `make netlists
layouts`, so the channel simulates the faulty extraction. The following
table gives each fault and what caught it in the .ci/run of 413cda7.

| Fault | Slip | Aimed at | Result |
|---|---|---|---|
| amp_divider_short | a divider segment of the amplifier shorted in the layout | LVS of signoff/amp.toml | caught: the feedback resistor reads L=351 um against 468 um |
| servo_small_miller | the servo's Miller capacitor 20 um square instead of 63 um, in schematic and layout | servo_pm | caught: 17.7, 21.7 and 14.1 deg at tt, slow and fast |
| servo_no_nulling | the servo's Miller capacitor tied past its nulling resistor, in schematic and layout | servo_pm | missed: 50.3, 52.2 and 48.2 deg, a listed miss in signoff/pending |
| amp_half_feedback_tail | the amplifier's feedback-pair tail of four mirror units instead of eight, in schematic and layout | thd (model) | caught: -48.7, -47.6 and -49.9 dBc at tt, slow and fast |
| sar_minority | the search logic keeps the bit on fewer than 16 highs of 32 | logic_bench | caught: 66 failures |

### 3.2 Figures on transistors

Distortion, output ripple, supply rejection and offset drift come from the
channel on transistors, each from the run named below, and are given in
full in the datasheet, section 3. The make targets ran with the amplifier
and the modulator extracted; the rows of the .ci/run of 413cda7 with the
eight drawn blocks extracted.

| Figure | Conditions | Result | Run |
|---|---|---|---|
| THD, 1 kHz, 20 mV peak | samples 10001, 10002 of seed 1 | -83.0, -82.4 dBc at tt; -87.2, -85.9 at slow; -82.1, -82.0 at fast | make thd on 39ebbf7 |
| THD, 1 kHz, 10 mV peak | same samples, tt | -81.0, -81.0 dBc | make thd on 39ebbf7 |
| THD, model, 20 mV peak | nominal parameters | -87.0, -83.7, -87.3 dBc at tt, slow, fast | thd bench, .ci/run of 413cda7 |
| Output ripple, peak to peak | the three samples of the sign-off, 4.3 kOhm, found code | 2.5, 27.3, 19.8 mV at tt; 2.1, 23.7, 18.1 at slow; 2.9, 31.3, 21.8 at fast | cal bench, .ci/run of 413cda7 |
| Ripple, 200 kHz amplitude | same | 1.05, 11.5, 8.3 mV at tt; 0.86, 9.9, 7.5 at slow; 1.23, 13.4, 9.3 at fast | same |
| DDA output offset | same | -2.4, +26.4, -19.2 mV at tt; -2.3, +26.2, -20.0 at slow; -2.5, +26.7, -18.6 at fast | same |
| PSRR, VDD | samples 10001 to 10003, tt, +-100 mV | at least 129.0 dB (below the reading's resolution) | make psrr on 39ebbf7 |
| PSRR, VDDD | same | 131.8, 126.6, 148.0 dB | make psrr on 39ebbf7 |
| Offset drift, code of 27 C kept | samples 10001 to 10003 and nominal, -40 to 85 C | at most 0.24 uV of change | make drift on 39ebbf7 |
| CAL null over temperature | same | moves by 1.2 codes from -40 to 85 C | make drift on 39ebbf7 |

The model's THD agrees with the transistors within 2.1 to 3.4 dB at slow but
is 4.2 to 5.2 dB better at typical and fast. Its cubic term comes from
chopped DC levels through the amplifier, which is the main source of HD3,
and the averager's load on the output adds the rest through a mechanism
that was not found (doc/failures.md, 30). No limit is set on the ripple.

## 4. Building and checking

Two commands are used:

    make          # netlists every leaf cell, draws the eight drawn leaves, runs the channel at typical
    make check    # script tests, the layout rules, then `signoff run` on every configuration in signoff/

`make check` is what CI runs (.ci/run installs its packages first). It needs
the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice with OSDI, OpenVAF,
Magic, Python 3 with numpy, scipy and the klayout module, and `signoff`, the
sign-off command of this machine. The project does not write or wrap the
checks that `signoff` makes. Only its last line `SIGNOFF PASS` means that
catchop is signed off; `SIGNOFF OPEN` means that everything that failed
stands in signoff/pending with its reason. The configurations are
signoff/catchop.toml (kind models, the whole channel) and one of kind analog
for each drawn block (signoff/amp.toml, chopper_in.toml, servo.toml,
bias.toml, shaper.toml, chopper_out.toml, outlpf.toml and averager.toml),
with DRC, LVS, extraction and the block's own rows. `make rules` measures
LU.b and the wide-metal spacing rules on every drawn layout with the
project's own scripts/layout_rules.py, which `make check` runs too.

The search logic (rtl/sar_search.sv) is checked by two Icarus benches and
the stock flow. sar_reset counts the output bits that are unknown with PGOOD
low, from an all-unknown start, after clock pulses and right after PGOOD
falls in a search. sar_bench runs twelve searches side by side, each with
its own copy of the real-number model, and checks every trial code, DONE
after 610 periods, CAL, SAT and the reset against a reference of the
sequence. `make flow` runs the stock OpenROAD flow on the logic into
build/flow and times the routed netlist with OpenSTA at the flow's slow and
fast Liberty corners with a 5% derate, one corner at a time
(flow/run_flow.py). These checks need Icarus Verilog, Yosys, OpenROAD,
OpenSTA, KLayout and the flow under `FLOW_HOME`.

While designing, one bench runs at one corner with
`signoff sim signoff/catchop.toml BENCH --corner tt`. `make -j4 review`
makes the design-review runs of doc/design_review.rst (section 3) and
`make -j4 crossings` the runs at the crossing corners (section 4), both
outside the sign-off, into build/review/ and build/crossings/. `make
full-cal` runs the power-up calibration of the top cell with the search
logic, about an hour on two cores, into build/full_cal/
(doc/full_calibration.rst). `make thd`, `make psrr` and `make drift` make
the figures of section 3.2 into build/thd/, build/psrr/ and build/drift/:
eight 1.2 ms tones (about 14 CPU minutes each on a quiet machine), three
supply-step runs (about 9 each) and twelve cal runs at -40, 27 and 85 C
(about 5 each).

## 5. Benches

Every bench is a plain ngspice deck in benches/, driving the channel through
the fixture in spice/fixture.spice: IBIAS from a 10 uA source, CLK at VDDD
level through 200 Ohm with 2 ns edges, CODE and CAL through 2 kOhm and 2 pF,
the bridge fixture (four ideal arms, 3 pF on each node) and 10 pF on each
output. Waveform figures are computed by scripts/measure.py, whose tests are
in tests/.

The kit's MOS models run through OSDI, where ngspice applies no voltage
limiting and starts each retry of a rejected time step from the last iterate
of that step. A step that spans a trip in the clock path therefore ran away
to NaN, or left the delay line's latch flipped early (doc/failures.md, 12 and
13). The fixture holds bench elements from benches/step_guard.va, which carry
no current and bound the time step for 4 ns after each clock edge and while
the code inputs, the delay line's ramp, its detector and its reset-pulse
chain pass their trip regions; the comparator bench bounds the step after
its CLK and AZ edges. `make` compiles the element with OpenVAF. Every
simulator run of the .ci/run of commit 413cda7 finished, the fault runs
included.

Magic writes every finger of a drawn transistor as a device of its own, so
scripts/merge_fingers.py joins the fingers of each extracted block that
share gate, bulk, length and source and drain nets (doc/failures.md, 18).
scripts/merge_series.py then joins each chain of rhigh segments into one
device, moves the capacitance of its joints to the chain's ends, and drops
wiring capacitors under 0.1 fF, which hold 19 fF of the 5.4 pF that Magic
finds but cost the channel a fifth of its time. The modulator keeps all of
its own (doc/failures.md, 32). The channel benches simulate those netlists.
Every net that a bench, the fixture or a model deck names is labelled in the
layout, and `make layouts` fails when the netlist that the channel simulates
lacks one (scripts/check_names.py).

noise and avg_load tie the preamplifier's storage nodes to VREF through
1 GOhm bench resistors, because with auto-zero open these nodes have no DC
path. noise, amp_loop and avg_load preset a few nodes with .nodeset values
from the typical operating point, and their operating points converge
directly at every corner (doc/failures.md, 26).

Every mean of the output is taken over whole periods between two stops of
the simulator, so that both window edges are time points, and integrated
over the simulator's points by the trapezoid rule in the bench, with the
difference and the common mode taken apart. ngspice's `meas avg` misread
the rippled output of a mismatch sample (doc/failures.md, 27). The full
calibration writes its output and scripts/measure.py reads it the same way.
After a resume ngspice drops a breakpoint that lies within 5 ps after a
time point, and the stop at it never fires, so every stop has a second one
that fires on the first point past its time, and a window edge passed so
is taken at the point before it, within 5 ps, which moves a 5 us mean by
at most 2e-6 of the ripple (doc/failures.md, 34).

The benches depart from the plan in the following ways, each for the reason
given.

- The whole channel has no DC operating point that ngspice finds, because the
  offset storage nodes of the preamplifier float between auto-zero phases.
  Channel benches therefore start from a 2 us supply ramp with uic, with the
  averager and the output low-pass preset to VREF (spice/fixture.spice).
- Channel benches run at reltol 1e-3. The cal bench at half that reltol moves
  the calibrated offset by less than 0.001 uV (doc/design_review.rst,
  section 3).
- channel fits the 5 kHz tone over half its period (15 to 115 us), and bw
  uses seven tones on a 12.5 kHz grid over 80 us.
- noise is a .noise estimate of the signal path held in one chopper phase by
  static phase sources, read near 200 kHz, where chopping takes the noise
  from. The bridge arms are silent.
- cmrr applies +-100 mV common-mode and +-10 mV differential steps instead of
  a 1 kHz tone, which would need a millisecond of simulation per corner. The
  averager is preset to the output common mode after the supply ramp, as in
  cal. Each level is held 12 us and read over its last period, while the
  averager still charges, so the differential gain reads a little low. The
  common-mode levels are a few uV at the output, near the resolution of a
  run at reltol 1e-3, so the nominal CMRR figures say only that CMRR lies
  far above the limit. The post-processing prints the mean of each period
  of every level.
- cal follows the search in one continuous run per sample: three decisions a
  bit instead of 32, with the averager preset to the mean of the last period
  by bench conductances that close over about 30 ns (spice/preset.spice)
  instead of 64 periods of settling. The run is cut into blocks of two
  periods, every block edge 1.99 us after a rising CLK edge, and each
  preset opens 0.3 us after a block edge, where the ripple on the
  averager's first node crosses its mean, so that every preset leaves the
  same small residue. Instead of the logic's 128 periods of waiting, the
  averager is preset to the output common mode right after the supply ramp,
  which settles VREF and the CAL output within about 20 us, and the first
  trial is read over 21.99 to 26.99 us (doc/failures.md, 28). After the
  search the CAL output is read again at the found code and the next one,
  which gives the CAL null and the comparator offset that the found code
  implies (search rows). Normal mode presets the averager to the value
  predicted from the steps before, reads the offset in the third block
  after CAL, 25 to 30 us after the change, and reads both offsets before
  the +-10 mV steps, whose tail lasts beyond one block (doc/failures.md,
  14). The last block at the found code also gives the output ripple and
  the DDA output offset. For make drift, drift_first and drift_last read
  the offset at a range of codes after code 12.
- tone (make thd, review/thd.toml) runs a 1 kHz tone for 1.2 ms and reads
  the harmonics over the last millisecond, and psrr (make psrr,
  review/psrr.toml) steps each supply by +-100 mV through a series PWL
  source with 1 us edges and reads the offset four blocks after each step.
- startup clamps the amplifier outputs to each rail through 10 Ohm bench
  conductances at 60 and 95 us.
- delay_line is one ramp shared by both clock edges rather than an even chain
  of starved inverters, whose rise and fall delays parted by up to 5.3 ns
  under mismatch (doc/failures.md).
- CAL and CODE use level_static, a plain shifter, and only CLK uses level_up.
- comparator drives the averager from 56 kOhm and 36 pF per side, the
  output low-pass and its load as the averager sees them, and measures the
  preamplifier's net differential input charge per period through two
  zero-volt sources, with the offset that it leaves across the averager.
- avg_load compares two copies of the output low-pass in AC, one loaded by
  the averager and the preamplifier's gates and one not, instead of reading
  the load from the whole channel.

### 5.1 Real-number model

model/catchop_model.sv models the channel once per chopper half period. The
bridge's source pole, the DDA (closed-loop gain, two poles with a zero and a
third pole) and the shaper give the chain's step response s(t). The signal
passes a cubic term taken from chopped DC levels through the modulator, the
DDA and the shaper, demodulated at the delay of code 12
(benches/model/chop.sp), because the DDA settles from a step of twice the
signal at every chopping edge and is less linear there than in its DC sweep
(doc/failures.md, 30). Demodulating at delay d then gives the
signal a gain g(d) and turns a kick of area A at the amplifier input into an
input offset A (1 - 2 s(d)) / (T/2), which vanishes at the median of the
spike. The pilot's kick applies in CAL. The output low-pass, the two
averager poles and the comparator (offset, and Gaussian noise from a fixed
seed) follow. Every parameter comes from block runs at the corner of the
bench (scripts/model_params.py with the decks in benches/model/): DC sweeps
and a step of the amplifier, the chopped levels, steps of the shaper and
the output low-pass, the averager in AC, the modulator's kicks with the
servo and the bridge, the delay line at every code, and the comparator's
offset (bisection) and noise (.noise estimate). No parameter is fitted to the channel's offset.

scripts/model_bench.py runs the three model benches. calibrate runs the
model with the search logic from power-good to DONE. thd runs a 1 kHz tone
of 20 mV peak at code 12 for 10 ms after 1 ms of settling and takes the
harmonics from the record (scripts/thd.py); it needs only the signal path's
parameters. agree runs the channel on transistors at typical in CAL at codes
8 to 16 (benches/model/agree.sp), refers each offset to the input with the gain
at code 12, does the same on the model, and prints the worst error over the
larger of 5 uV and 10%. The comparison is made in CAL because on nominal
devices the normal-mode offset is below 0.3 uV at every code in both, so it
would test nothing. The full calibration on transistors with the search
logic is recorded in doc/full_calibration.rst.

## 6. Simulation cost

The .ci/run of commit 413cda7 in a clean clone took 21.5 minutes on 8 cores
and 131.7 CPU minutes (user and system time of the whole run, GNU time).
The .ci/run of a4fc4d4 before it, with the same circuits and benches but for
the second stops of section 5, took 17.8 minutes and 110.6 CPU minutes; every
bench took about a fifth longer in the later run, those without stops too,
so the difference is the machine's. Earlier runs of the same kind took 99.7
(993f65e), 111.3 (c0c22c8) and 117.1 (b213e0b) CPU minutes, and a run that
shared the machine with about 20 other simulations (39ebbf7) took 139.4.
Each drawn block's netlist was timed in the channel before it was adopted
(doc/failures.md, 32): with the rhigh chains merged and wiring capacitors
under 0.1 fF dropped, the channel with eight blocks drawn costs about what
it cost with two. The six configurations added for the drawn blocks take
about 5 seconds of DRC each and a few seconds of block benches. The time of
each run of the .ci/run of 413cda7, from the first to the last file of its
run folder, is summed per bench in the following table. Those are wall
times of runs that shared the 8 cores, so they sum to 126 minutes. The
fault runs, about 3 minutes of wall time for the four faults of
signoff/catchop.toml, are left out, as are the DRC, LVS and extraction of
the eight drawn blocks, about 1 minute in all. The shares are those of the
plan's budget of 150 CPU minutes.

| Bench | Runs | Minutes in all | Minutes a run | Share of the budget |
|---|---|---|---|---|
| cal | 18 | 74.4 | 4.1 | 4 a run (72) |
| comparator | 6 | 6.6 | 1.1 | block benches and drawn blocks, 20 together |
| startup | 3 | 6.4 | 2.1 | 2 a run |
| cmrr | 6 | 5.8 | 1.0 | 2 a run |
| channel | 3 | 5.7 | 1.9 | 2 a run |
| calibrate (model) | 3 | 5.2 | 1.7 | model benches, faults and flow, 25 together |
| bw | 3 | 4.6 | 1.5 | 2 a run |
| thd (model) | 3 | 4.3 | 1.4 | model benches, faults and flow |
| chopper_in (signoff/chopper_in.toml) | 3 | 3.6 | 1.2 | block benches and drawn blocks |
| agree (model and transistors) | 1 | 3.4 | 3.4 | model benches, faults and flow |
| delay_line | 3 | 1.9 | 0.6 | block benches and drawn blocks |
| shaper and outlpf (their own configurations) | 186 | 1.3 | under 0.1 | block benches and drawn blocks |
| flow | 1 | 1.0 | 1.0 | model benches, faults and flow |
| phase_gen | 3 | 0.7 | 0.2 | block benches and drawn blocks |
| supply | 1 | 0.5 | 0.5 | 2 a run |
| amp_startup, noise, amp_loop, avg_load, servo_loop, and the benches of amp, servo, bias, chopper_out and averager | 30 | 0.3 | under 0.1 | block benches and drawn blocks |
| sar_bench, sar_reset | 2 | 0.2 | 0.2 | model benches, faults and flow |

The cal runs took 4.1 minutes each against their share of 4, and 3.4 in
the run of a4fc4d4. The whole run stays within the project's budget of 150
CPU minutes, and on 2 cores within CI's 120 minutes, with 18 to 39 CPU
minutes left by these two runs for the configurations of the seven leaves
still to be drawn. The make targets of section 3.2 run outside CI.
