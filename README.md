# catchop

catchop is a chopper-stabilized instrumentation front end for the resistive
Wheatstone-bridge microphone of a sensor chip in IHP SG13G2. The bridge
signal is chopped at 200 kHz, amplified by a difference-differential
amplifier (DDA) with a closed-loop gain near 21, shaped by a 60 ns low-pass
and demodulated by a clock that a 5-bit delay line holds back by the median
of the chain's spike response. At that delay the modulator's spikes cancel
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
out by the scripts beside them (`make schematics`).

| Cell | Function |
|---|---|
| bias | mirrors IBIAS into 10 uA references for the amplifier, servo and preamplifier |
| servo | 100 uA bridge feed, common-mode sense on split gates, bottom sink, VREF divider |
| chopper_in | four modulator gates, static bridge switches, R_cal branches, 33 fF pilot, 1 pF input capacitors (drawn) |
| amp | two-stage Miller DDA, CMFB on the whole first-stage load, rppd divider (1 + Rf/Rg = 21.2) (drawn) |
| shaper | 12 kOhm and 5 pF per side, 60 ns |
| chopper_out | four demodulator gates |
| outlpf | 44 kOhm and 26 pF per side, with the 10 pF load about 100 kHz |
| delay_line | one ramp reset on each clock edge, current from VDD over rppd, five binary cap_cmim loads |
| phase_gen | modulator, demodulator, comparator and auto-zero phases, pilot drive |
| level_up | VDDD to VDD shifter for CLK, under 0.5 ns of duty distortion |
| level_static | VDDD to VDD shifter for CAL and CODE |
| level_down | VDD to VDDD shifter for DEC |
| averager | 5.5 MOhm with 3 pF, then 4.2 MOhm with 4 pF per side (rhigh, cap_cmim), poles near 3.2 and 29 kHz |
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

The figures below come from `.ci/run` in a clean clone of commit f854a53 on
2026-12-24, which runs `signoff run signoff/catchop.toml` whole on the
schematic netlists (no layout is drawn yet). No row is from the model, which
is not built. Status "pending" means that the row stands in signoff/pending
with its reason. Offsets are magnitudes; none was positive.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| tone_typical (channel) | 25 to 27 dB | 25.44 | | | met |
| tone (channel) | 25 to 27 dB | 25.44 | 25.41 | 25.52 | met |
| offset_4k3 (cal), 3 samples | <= 20 uV | 1.36, 0.91, 0.30 | 0.41, 0.82, 0.30 | 1.20, 1.06, 0.35 | met |
| offset_2k (cal), 3 samples | <= 20 uV | 1.31, 1.67, 0.15 | | | met |
| offset_8k (cal), 3 samples | <= 20 uV | 1.77, 1.78, 0.51 | | | met |
| offset_code12 (cal), stretch | <= 20 uV | 0.05 | 0.10 | 0.05 | met |
| offset_stretch (cal), stretch | <= 5 uV | 0.10 | 0.10 | 0.00 | met |
| gain (cal) | 25.5 to 26.5 dB | 25.96 | 25.89 | 26.02 | met |
| bandwidth (bw) | >= 40 kHz | 87.8 | 78.9 | 96.7 | met |
| noise (noise, .noise estimate) | <= 30 nV/rtHz | 16.0 | 14.3 | 17.3 | met |
| supply (supply) | <= 1.2 mA | 0.649 | | | met |
| cmrr (cmrr, quasi-static), stretch | >= 90 dB | 136.0 | 158.1 | 128.5 | met |
| amp_pm_dm (amp_loop) | >= 60 deg | 82.4 | 83.1 | 81.7 | met |
| amp_pm_cm (amp_loop) | >= 45 deg | 73.5 | 79.8 | 66.0 | met |
| servo_pm (servo_loop) | >= 45 deg | 67.3 | 72.5 | 62.4 | met |
| startup (startup) | <= 100 us | 57.6 | 57.6 | 57.9 | met |
| cal_time, thd, model_agreement | model | | | | pending, not built |
| logic_bench, logic_reset, flow rows | logic | | | | pending, not built |

offset_code12, offset_stretch and gain are read on nominal devices. The
project adds rows for its blocks, all met in the same run: delay line
monotonic at every corner with a rise-to-fall difference of 0.06 to 0.11 ns
(delay_line), phase skew of 0.04 to 0.08 ns (phase_gen), and comparator
offset of 0.49 uV on nominal devices at every corner and -6.3, -2.4 and
-5.4 uV on three mismatch samples at typical (comparator). The cal runs
found codes 13 to 14 at typical, 11 to 12 at slow and 16 at fast, and never
raised SAT. On nominal devices the normal-mode offset stays within 0.15 uV
at every code from 8 to 22 (doc/design_review.rst, section 3), so the
residual comes from mismatch, up to 1.8 uV. At 5 kHz the averager loads the
output low-pass, so the tone gain is 0.5 dB below the DC gain.

The tone at the output of the channel bench at typical, from that run
(scripts/plot_tone.py):

![channel tone at tt](doc/channel_tone_tt.png)

## 4. Building and checking

Two commands are used:

    make          # netlists every leaf cell, draws the amp and chopper_in layouts, runs the channel at typical
    make check    # script tests, the layout rules, then `signoff run` on every configuration in signoff/

`make check` is what CI runs (.ci/run installs its packages first). It needs
the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice with OSDI, OpenVAF,
Magic, Python 3 with numpy, scipy and the klayout module, and `signoff`, the
sign-off command of this machine. The project does not write or wrap the
checks that `signoff` makes. Only its last line `SIGNOFF PASS` means that
catchop is signed off; `SIGNOFF OPEN` means that everything that failed
stands in signoff/pending with its reason. The configurations are
signoff/catchop.toml (kind models, the whole channel), signoff/amp.toml and
signoff/chopper_in.toml (kind analog, the drawn blocks with DRC, LVS and
extraction). `make rules` measures LU.b and the wide-metal spacing rules on
both layouts with the project's own scripts/layout_rules.py, which
`make check` runs too.

While designing, one bench runs at one corner with
`signoff sim signoff/catchop.toml BENCH --corner tt`. `make -j4 review`
makes the design-review runs of doc/design_review.rst (section 3) and
`make -j4 crossings` the runs at the crossing corners (section 4), both
outside the sign-off, into build/review/ and build/crossings/.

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
simulator run of the last full sign-off run finished.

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
  a 1 kHz tone, which would need a millisecond of simulation per corner. Each
  level is held 12 us and read over its last period, while the averager still
  loads the output, so the differential gain reads about 1 dB low.
- cal follows the search in one continuous run per sample: three decisions a
  bit instead of 32, with the averager preset to the mean of the last period
  by bench conductances that close over about 30 ns (spice/preset.spice)
  instead of 64 periods of settling. Normal mode presets the averager to the
  value predicted from the steps before, and reads both offsets before the
  +-10 mV steps, whose tail lasts beyond one block (doc/failures.md, 14).
- startup clamps the amplifier outputs to each rail through 10 Ohm bench
  conductances at 60 and 95 us.
- delay_line is one ramp shared by both clock edges rather than an even chain
  of starved inverters, whose rise and fall delays parted by up to 5.3 ns
  under mismatch (doc/failures.md).
- CAL and CODE use level_static, a plain shifter, and only CLK uses level_up.

## 6. Simulation cost

The .ci/run of commit f854a53 in a clean clone took 14.8 minutes on 8 cores
and 113 CPU minutes. Summed over that run's simulator runs, from the start to
the end of each, the 18 cal runs took 74 minutes (about 4.1 each), startup
8.7, comparator 8.4, channel 6.7 (three corners of 115 us), bw 5.2 and the
rest 10. On 2 cores the run takes about an hour, within CI's limit of 120
minutes and the project's budget of 150 CPU minutes.
