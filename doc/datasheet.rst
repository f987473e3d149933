=================
catchop datasheet
=================

Chopper-stabilized bridge front end with calibrated demodulator delay, IHP SG13G2

1. Description
==============

catchop amplifies the output of a resistive Wheatstone-bridge microphone
(2 to 8 kOhm arms) by 26 dB with a residual input offset below 20 uV. The
bridge signal is chopped at 200 kHz by a transmission-gate modulator,
amplified by a two-stage difference-differential amplifier (DDA) with a
closed-loop gain of 21, shaped by a low-pass of 12 kOhm and 5 pF per side
and demodulated by a clock that a 5-bit delay line holds back by 51 to
202 ns. The shaper is 60 ns as designed and 48.7 ns as fitted to its step
response at typical (scripts/model_params.py at commit 84053e1, as
recorded in tests/cases/model_tt.params). When the demodulator
switches at the median of the chain's response to a modulator edge, the
modulator's spikes cancel after demodulation. A first-order low-pass of
44 kOhm and 26 pF per side follows the demodulator. With the 10 pF load it
is 100 kHz as designed, and its time constant fitted to the step of
demodulator, low-pass and load in the same run is 2.15 us (74 kHz). A servo feeds the bridge with 100 uA and
holds its common mode at VDD/2 + 0.3 V.

The delay is set at power-up. The search logic runs the modulator in a
calibration mode (CAL), in which both amplifier inputs are fed from one bridge
output and a 33 fF pilot capacitor adds a known spike, and reads a comparator
behind a 5 kHz averager. A successive-approximation search with a majority of
32 decisions per bit then finds the last code at which the delay is still
too short. Every device is from the SG13G2 PDK: sg13_hv transistors, rppd and
rhigh resistors and cap_cmim capacitors.

The block diagram is shown below.

::

   BRT --[bridge]-- BRB            servo: senses INP, INN; drives BRB; feeds BRT; makes VREF
     INP,INN --> chopper_in --> amp (DDA) --> shaper --> chopper_out --> outlpf --> OUTP,OUTN
                   ^ M, MB, CAL, PIL                        ^ D, DB                   |
   CLK --> level_up --> phase_gen --DLIN--> delay_line --DL--+                   averager
   CAL, CODE[4:0] --> level_static --> phase_gen, delay_line                         |
                                     LAT, AZ --> preamp (auto-zero) --> strongarm -->+
   PGOOD, CLK --> sar_search --> CODE[4:0], CAL, DONE, SAT        DEC <-- level_down <+

2. Ports
========

The ports of the top cell ``catchop`` (spice/catchop.spice) are listed in the
following table. The analog channel ``catchop_analog`` has the same ports
without PGOOD, DONE and SAT, and takes CAL and CODE as inputs.

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 56

   * - Port
     - Direction
     - Domain
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - logic supply
   * - IBIAS
     - input
     - VDD
     - 10 uA bias current sunk by the cell
   * - CLK
     - input
     - VDDD
     - 200 kHz chopping clock, high for 2.5 us +-5 ns, also the logic clock
   * - PGOOD
     - input
     - VDDD
     - power good; low resets the search logic at once
   * - BRT, BRB
     - output
     - VDD
     - bridge feed (100 uA) and bottom sink
   * - INP, INN
     - input
     - VDD
     - bridge outputs
   * - OUTP, OUTN
     - output
     - VDD
     - channel output, for a load of 10 pF per side
   * - CODE0 to CODE4
     - output
     - VDDD
     - demodulator delay code, CODE0 the least significant bit
   * - CAL
     - output
     - VDDD
     - calibration mode, high from the first trial bit until DONE
   * - DONE
     - output
     - VDDD
     - the search has ended and CODE holds the found code
   * - SAT
     - output
     - VDDD
     - the found code is 0 or 31
   * - DEC
     - output
     - VDDD
     - comparator decision once per period, high when the delay is too short

3. Electrical characteristics
=============================

The characteristics over the corners are listed in the following table.
Every figure comes from the .ci/run of commit 413cda7 (``signoff run`` on
signoff/catchop.toml and the eight configurations of the drawn blocks),
unless the row says otherwise. The corners are typical (tt, 3.3 V, 27 C),
slow (ss, 3.0 V, -40 C, worst-case passives) and fast (ff, 3.6 V, 85 C,
best-case passives), and VDDD is 1.2, 1.08 and 1.32 V. The source column
says whether a figure comes from the channel on transistors with the eight
drawn blocks (amplifier, input modulator, servo, bias, shaper, demodulator,
output low-pass and averager) as extracted layouts and every other block as
its schematic (mixed), from a drawn block's extracted layout alone
(extracted), from the real-number model with parameters from block runs at
the same corner (model), or from the logic. Offsets are magnitudes, with
mixed signs.

.. list-table::
   :header-rows: 1
   :widths: 30 22 9 9 9 8 13

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Residual input offset after calibration
     - 4.3 kOhm, 3 mismatch samples at each corner
     - 0.025
     - 0.050 to 0.252
     - 0.512
     - uV
     - mixed, cal
   * - Residual input offset after calibration
     - 2 kOhm and 8 kOhm, 3 samples each, tt
     - 0.024
     -
     - 0.264
     - uV
     - mixed, cal
   * - Input offset at code 12, nominal devices
     - 4.3 kOhm
     - 0.004
     - 0.004
     - 0.065
     - uV
     - mixed, cal
   * - Gain from +-10 mV steps at the calibrated code
     - 4.3 kOhm, nominal devices
     - 25.92
     - 25.99
     - 26.04
     - dB
     - mixed, cal
   * - Gain of a 10 mV, 5 kHz tone at code 12
     - nominal devices
     - 25.86
     - 25.93
     - 25.99
     - dB
     - mixed, channel
   * - -3 dB bandwidth
     - code 12, seven tones
     - 63.7
     - 75.1
     - 86.2
     - kHz
     - mixed, bw
   * - Input noise density, 20 Hz to 20 kHz
     - .noise estimate in one chopper phase
     - 14.1
     - 15.8
     - 17.2
     - nV/rtHz
     - mixed, noise
   * - Supply current without the bridge
     - tt only
     -
     - 0.649
     -
     - mA
     - mixed, supply
   * - CMRR, quasi-static
     - nominal devices
     - 130.4
     - 149.0
     -
     - dB
     - mixed, cmrr
   * - CMRR with mismatch
     - 3 samples, tt
     - 126.6
     - 129.9
     - 141.5
     - dB
     - mixed, cmrr
   * - Start-up from a 10 us supply ramp or rail-clamped outputs
     -
     - 57.5
     - 57.5
     - 57.9
     - us
     - mixed, startup
   * - Phase margin, DDA differential loop
     -
     - 80.5
     - 81.3
     - 82.0
     - deg
     - extracted, amp_loop
   * - Phase margin, DDA common-mode loop
     -
     - 63.0
     - 70.4
     - 76.6
     - deg
     - extracted, amp_loop
   * - Phase margin, bridge servo
     - 3 pF on each bridge node
     - 69.1
     - 74.8
     - 80.9
     - deg
     - mixed, servo_loop
   * - Modulator on-resistance, 2 Ron
     -
     - 73.5
     - 91.9
     - 141.2
     - Ohm
     - extracted, chopper_in
   * - Demodulator delay
     - codes 0 and 31, tt
     - 51.2
     -
     - 202.3
     - ns
     - schematic, delay_line
   * - Comparator offset at its input
     - 3 mismatch samples, tt
     - -66.9
     -
     - -9.3
     - uV
     - schematic, comparator
   * - Calibration time, PGOOD to DONE
     -
     - 3.05
     - 3.05
     - 3.05
     - ms
     - model and logic, calibrate
   * - Found code
     - nominal devices
     - 10 (slow)
     - 12
     - 14 (fast)
     -
     - model and logic, calibrate
   * - THD, 1 kHz, 20 mV peak, code 12
     -
     -
     - -87.0
     - -83.7
     - dBc
     - model, thd
   * - THD, 1 kHz, 20 mV peak, code 12
     - samples 10001, 10002, section 3.1
     - -87.2 (slow)
     - -83.0, -82.4
     - -82.0 (fast)
     - dBc
     - mixed, make thd
   * - Output ripple, peak to peak
     - found code, no input, 3 samples at each corner, section 3.2
     - 2.1
     - 2.5 to 27.3
     - 31.3
     - mV
     - mixed, cal
   * - PSRR of the offset, VDD and VDDD
     - +-100 mV, 3 samples, tt, section 3.3
     - 126.6 (VDDD)
     -
     -
     - dB
     - mixed, make psrr
   * - Offset change over -40 to 85 C
     - code of 27 C kept, 3 samples and nominal, section 3.4
     -
     -
     - 0.24
     - uV
     - mixed, make drift
   * - Model error on the CAL-mode offset, codes 8 to 16
     - over the larger of 5 uV and 10%, tt
     -
     - 0.33
     -
     -
     - model against mixed, agree
   * - Logic timing slack at a 5 us period, 5% derate
     - setup slow / fast, hold slow / fast
     - 0.12 (hold, fast)
     -
     -
     - ns
     - logic, flow

The search logic routes with no violation in the stock flow, passes its
self-checking bench with no failure in 225 checks, and has no unknown output
after reset (sar_bench, sar_reset, flow). Its setup slack is 3997.8 ns at
the slow corner and 3999.1 ns at the fast corner, and its hold slack 0.29
and 0.12 ns.

3.1 Distortion
--------------

The harmonic distortion of a 1 kHz tone at code 12 on transistors is listed
in the following table, from the two runs of ``make thd`` on commit 39ebbf7
(4.3 kOhm, mismatch samples 10001 and 10002 of seed 1). Each run simulates
1.2 ms with the tone from 100 us on and reads the harmonics over the last
millisecond from the simulator's own points (scripts/thd.py), and costs
about 19 CPU minutes on a loaded machine. HD2 below about -100 dBc is not
resolved by the 1.2 ms run, because the averager's start-up still leaks into
it; a 2.2 ms run read over its last millisecond gave -116.6 dBc on nominal
devices and the same HD3 within 0.2 dB.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Corner, tone
     - Sample
     - HD2 (dBc)
     - HD3 (dBc)
     - HD5 (dBc)
     - THD (dBc)
   * - tt, 10 mV peak
     - 10001
     - -110.3
     - -81.2
     - -95.3
     - -81.0
   * - tt, 10 mV peak
     - 10002
     - -100.9
     - -81.2
     - -96.3
     - -81.0
   * - tt, 20 mV peak
     - 10001
     - -104.5
     - -83.5
     - -94.0
     - -83.0
   * - tt, 20 mV peak
     - 10002
     - -101.9
     - -82.9
     - -94.1
     - -82.4
   * - slow, 20 mV peak
     - 10001
     - -97.0
     - -88.7
     - -98.9
     - -87.2
   * - slow, 20 mV peak
     - 10002
     - -95.9
     - -87.2
     - -98.1
     - -85.9
   * - fast, 20 mV peak
     - 10001
     - -113.0
     - -83.1
     - -90.0
     - -82.1
   * - fast, 20 mV peak
     - 10002
     - -108.0
     - -83.0
     - -90.0
     - -82.0

The model gives -87.0, -83.7 and -87.3 dBc at typical, slow and fast for
20 mV peak on nominal devices (thd bench, .ci/run of 413cda7). Its cubic
term comes from chopped DC levels through the modulator, the amplifier and
the shaper, demodulated at the delay of code 12 (benches/model/chop.sp):
the amplifier settles from a step of twice the signal at every chopping
edge, which is the main source of HD3, and the channel with the averager
disconnected from the output read -87.4 dBc at typical on nominal devices,
within 0.2 dB of the model (a diagnostic run of doc/failures.md, 30). The averager's load on the output adds 4 to 5 dB more HD3 and an
HD5 near -92 dBc at typical and fast through a mechanism that has not been
found, so the model is 4.2 to 5.2 dB better than the transistors at typical
and fast and 2.1 to 3.4 dB worse at slow (doc/failures.md, 30).

3.2 Output ripple
-----------------

The DDA's own offset is DC at its output, and the demodulator turns it into
a 200 kHz square wave that the output low-pass passes. The differential
ripple at the output, read over one period at the found code with no input,
is listed in the following table beside the DDA output offset of the same
period (cal bench, 4.3 kOhm, the three mismatch samples of the sign-off,
.ci/run of 413cda7). The 200 kHz amplitude is the peak of the fundamental
over that period. No limit is set, and the ripple stays at about 0.9 to 1.2
times the DDA output offset.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Corner
     - Sample
     - Peak to peak (mV)
     - 200 kHz amplitude (mV)
     - DDA output offset (mV)
   * - tt
     - 1
     - 2.50
     - 1.05
     - -2.42
   * - tt
     - 2
     - 27.27
     - 11.48
     - +26.42
   * - tt
     - 3
     - 19.83
     - 8.35
     - -19.23
   * - slow
     - 1
     - 2.06
     - 0.86
     - -2.28
   * - slow
     - 2
     - 23.69
     - 9.87
     - +26.20
   * - slow
     - 3
     - 18.06
     - 7.52
     - -19.98
   * - fast
     - 1
     - 2.89
     - 1.23
     - -2.46
   * - fast
     - 2
     - 31.34
     - 13.38
     - +26.65
   * - fast
     - 3
     - 21.83
     - 9.31
     - -18.57

On nominal devices the ripple is 0.014 to 0.030 mV peak to peak.

3.3 Supply rejection
--------------------

The offset's rejection of supply steps is listed in the following table,
from ``make psrr`` on commit 39ebbf7 (typical, code 12, 4.3 kOhm, mismatch
samples 10001 to 10003 of seed 1, about 8.7 CPU minutes a sample). Each
supply steps by +100 and -100 mV with 1 us edges, and the offset is read four
blocks after each step, when two readings two blocks apart agree within
the resolution given. PSRR is 20 log10 of 100 mV over the larger change of
the input-referred offset. CLK, CAL and the code inputs keep their nominal
levels while the VDDD pin steps, as from a driver outside the channel. On
VDD the change stays below the reading's resolution, so the figure is a
bound.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 16 16 16

   * - Sample
     - Offset (uV)
     - Resolution (uV)
     - VDD change (uV)
     - PSRR VDD (dB)
     - PSRR VDDD (dB)
   * - 10001
     - +0.034
     - 0.031
     - 0.002
     - >= 129.8
     - 131.8
   * - 10002
     - -0.095
     - 0.007
     - 0.004
     - >= 138.7
     - 126.6
   * - 10003
     - +0.068
     - 0.028
     - 0.007
     - >= 129.0
     - 148.0

The VDDD changes are 0.026, 0.047 and 0.004 uV, so 126.6 dB is measured on
sample 10002, and the bounds allowing for the resolution are 125.0, 125.3
and 129.9 dB.

3.4 Offset drift
----------------

The cal bench was run at -40, 27 and 85 C on typical devices and 3.3 V, and
after the search it read the offset at codes 10 to 14 (``make drift`` on
commit 39ebbf7, 4.3 kOhm, samples 10001 to 10003 of seed 1 and nominal
devices, about 6.3 CPU minutes a run). The offset with the code found at
27 C kept, and the code that the search finds at each temperature, are
listed in the following table. Offsets are input-referred and signed.

.. list-table::
   :header-rows: 1
   :widths: 14 14 24 24 24

   * - Sample
     - Code at 27 C
     - Offset at that code, -40 / 27 / 85 C (uV)
     - Found code, -40 / 27 / 85 C
     - CAL null, -40 / 27 / 85 C
   * - 10001
     - 12
     - +0.132 / +0.035 / -0.006
     - 11 / 12 / 12
     - 11.74 / 12.32 / 12.94
   * - 10002
     - 13
     - +0.054 / -0.110 / -0.182
     - 12 / 13 / 13
     - 12.51 / 13.06 / 13.65
   * - 10003
     - 12
     - +0.088 / +0.070 / +0.079
     - 11 / 12 / 12
     - 12.00 / 12.56 / 13.16
   * - nominal
     - 12
     - +0.074 / +0.034 / +0.026
     - 11 / 12 / 12
     - 11.73 / 12.34 / 12.95

The CAL null moves by 1.2 codes from -40 to 85 C, about 0.01 code per
kelvin. With the
code of 27 C kept, the offset moves by at most 0.24 uV over the whole range,
far inside the 20 uV of the specification, so a background recalibration
would have to follow about one code over the temperature range and is not
needed for the offset.

4. Calibration sequence
=======================

The search logic (rtl/sar_search.sv) runs on CLK in the VDDD domain. PGOOD
low resets it at once, and the reset is released on the second rising CLK
edge after PGOOD rises. The sequence that follows is listed in the following
table, in clock periods of 5 us.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Phase
     - Periods
     - Action
   * - reset release
     - 2
     - two-stage release of the reset
   * - start-up
     - 128
     - CAL low, CODE 0; bias, servo and averager settle
   * - each of 5 bits
     - 64 + 32
     - trial bit set with CAL high, 64 periods for the averager, then one
       decision of DEC a period; the bit is kept on 17 or more highs of 32
   * - end
     -
     - CAL low, DONE high, SAT high where CODE is 0 or 31

DONE rises 610 periods (3.05 ms) after PGOOD at every corner, against the
4 ms of the specification. The averager's slower pole is 33, 56 and 89 us
at fast, typical and slow (model parameters of the same run), so the 64
periods of a bit span 3.6 of them at the slow corner and leave about 3% of
the previous trial's level. That residue stays far below the averager's
change of 375 uV between neighbouring codes there, and the model's search at
slow found code 10 beside a null at 10.34.

The search on the model is plotted below (calibrate bench, typical corner,
.ci/run of 8b598b9). CODE steps from 16 through the trial codes 8, 12, 14
and 13 to the found code 12, and the averager output follows the
calibration-mode offset of each trial.

.. image:: calibration_model_tt.png

The full calibration on transistors, with the logic in Icarus inside ngspice
(``make full-cal`` of 2026-12-25, doc/full_calibration.rst), is plotted
below. It found codes 12 and 11 on two mismatch samples at typical, with
DONE 3.046 ms after PGOOD and residual offsets of -0.261 and +0.088 uV.

.. image:: full_calibration_tt.png

5. Typical curves
=================

The input-referred offset against the delay code in both modes, from the
review-cal and review-normal null sweeps at typical with 4.3 kOhm on nominal
devices, is plotted below. Those runs were made on commit 1a7fabe, before
the bias input's 2 pF and the ramp bound of doc/failures.md, 29, and were
not run again. The calibration-mode offset
crosses zero between codes 11 and 14. In normal mode the nominal channel has
no spike to cancel, so its offset stays below 0.3 uV at every code, and the
offset of a real part is set by its mismatch.

.. image:: offset_code_tt.png

The gain of the channel at code 12 for the seven tones of the bw bench
(typical, .ci/run of 8b598b9) is plotted below, with the -3 dB line.

.. image:: response_tt.png

The input-referred noise density of the signal path held in one chopper
phase (noise bench, typical, .ci/run of 8b598b9) is plotted below. Chopping
moves the density near 200 kHz (dashed line) to baseband, so the flat part
is the channel's noise after chopping. It is a .noise estimate, because ngspice has
no periodic noise analysis.

.. image:: noise_tt.png

6. Layout
=========

Eight of the fifteen leaves are drawn and signed off with DRC, LVS and
extraction, each in its own configuration (signoff/amp.toml and the seven
beside it), and the channel simulates their extracted netlists. Their areas
and matching are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Block
     - Area
     - Layout
   * - amp
     - 46,845 um2
     - both input pairs in one common-centroid array with dummies, divider
       segments interleaved
   * - chopper_in
     - 6,750 um2
     - four gates and both pilot capacitors placed symmetrically, VSS shields
       beside the internal nodes
   * - servo
     - 20,441 um2
     - mirror units interdigitated with dummies at the row ends, the sense
       halves on one centroid
   * - bias
     - 4,363 um2
     - mirror units side by side between dummy units
   * - shaper
     - 14,343 um2
     - rppd segments P N N P P N N P with end dummies, capacitor units in
       P N N P columns, both sides on one centroid
   * - chopper_out
     - 685 um2
     - the INN gates a mirror image of the INP gates
   * - outlpf
     - 58,484 um2
     - as the shaper, 20 capacitor units a side
   * - averager
     - 53,863 um2
     - rhigh segments of both sides interleaved with end dummies, a 4 x 4
       capacitor array in which each net's units share one centroid

Each drawn block has one row of its own, from a short bench of the block
alone, in its own configuration. Its figures at typical, slow and fast are
listed in the following table, on the schematic (``signoff sim
signoff/NAME.toml BENCH --schematic --samples 0``, nominal devices, on
commits 20d9438 and 3c52eb4, whose schematics are the same) and on the
extracted layout (the .ci/run of 413cda7).

.. list-table::
   :header-rows: 1
   :widths: 14 18 16 26 26

   * - Block
     - Row
     - Limit
     - Schematic tt / slow / fast
     - Extracted tt / slow / fast
   * - amp
     - amp_pm_dm
     - >= 60 deg
     - 82.5 / 83.2 / 81.8
     - 81.3 / 82.0 / 80.5
   * - chopper_in
     - modulator_ron
     - <= 150 Ohm
     - 89.4 / 138.6 / 70.9
     - 91.9 / 141.2 / 73.5
   * - servo
     - servo_pm
     - >= 45 deg
     - 75.0 / 81.0 / 69.3
     - 74.5 / 80.5 / 68.7
   * - bias
     - bias_output
     - 7.5 to 12.5 uA
     - 10.14 / 10.09 / 10.18
     - 10.14 / 10.09 / 10.18
   * - shaper
     - shaper_tau
     - 50 to 80 ns
     - 60.4 / 72.3 / 49.5
     - 61.8 / 73.9 / 50.7
   * - chopper_out
     - demodulator_ron
     - <= 1390 Ohm
     - 1082 / 1320 / 806
     - 1082 / 1320 / 806
   * - outlpf
     - outlpf_pole
     - >= 80 kHz
     - 95.1 / 81.4 / 112.6
     - 93.9 / 80.4 / 111.1
   * - averager
     - averager_pole
     - >= 3.2 kHz
     - 2.84 / 1.79 / 4.78
     - 2.82 / 1.78 / 4.74

The averager's row is unmet at every corner and stands in signoff/pending
(section 7). The shaper's schematic misses 50 ns at fast by 0.5 ns, and its
drawn block, with the wiring capacitance, meets it.

.. image:: amp_layout.png

.. image:: chopper_in_layout.png

.. image:: servo_layout.png

.. image:: bias_layout.png

.. image:: shaper_layout.png

.. image:: chopper_out_layout.png

.. image:: outlpf_layout.png

.. image:: averager_layout.png

The delay line, phase generator, level shifters, preamplifier and latch are
schematics with estimated wire loads, and the search logic has been through
the stock OpenROAD flow only as a check of its timing and routing. No layout
of the whole channel exists.

7. Open items
=============

The following items are open.

- The planted fault servo_no_nulling (the servo's Miller capacitor tied past
  its nulling resistor) is not caught, because the drawn servo keeps 48.2
  to 52.2 deg of phase margin without that resistor. It stands in
  signoff/pending as a listed miss.
- The model's THD is 4.2 to 5.2 dB better than the transistors' at typical
  and fast, because the averager's load adds distortion through a mechanism
  that was not found (doc/failures.md, 30). No limit is set on the output
  ripple.
- The full calibration on transistors ran at typical on two mismatch samples
  only.
- Eight of the fifteen leaves are drawn.
- The averager's lower pole is 2.82, 1.78 and 4.74 kHz at typical, slow and
  fast, under the 3.2 kHz that the calibration's wait of 320 us a bit takes
  (doc/failures.md, 31). It stands in signoff/pending.
