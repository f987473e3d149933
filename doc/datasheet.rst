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
Every figure comes from the .ci/run of commit 993f65e (``signoff run`` on
signoff/catchop.toml, signoff/amp.toml and signoff/chopper_in.toml), unless
the row says otherwise. The corners are typical (tt, 3.3 V, 27 C), slow (ss,
3.0 V, -40 C, worst-case passives) and fast (ff, 3.6 V, 85 C, best-case
passives), and VDDD is 1.2, 1.08 and 1.32 V. The source column says whether
a figure comes from the channel on transistors with the amplifier and the
modulator as extracted layouts and every other block as its schematic
(mixed), from a drawn block's extracted layout alone (extracted), from the
real-number model with parameters from block runs at the same corner
(model), or from the logic. Offsets are magnitudes, with mixed signs.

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
     - 0.036
     - 0.081 to 0.203
     - 0.203
     - uV
     - mixed, cal
   * - Residual input offset after calibration
     - 2 kOhm and 8 kOhm, 3 samples each, tt
     - 0.038
     -
     - 0.279
     - uV
     - mixed, cal
   * - Input offset at code 12, nominal devices
     - 4.3 kOhm
     - 0.008
     - 0.034
     - 0.098
     - uV
     - mixed, cal
   * - Gain from +-10 mV steps at the calibrated code
     - 4.3 kOhm, nominal devices
     - 25.93
     - 26.00
     - 26.05
     - dB
     - mixed, cal
   * - Gain of a 10 mV, 5 kHz tone at code 12
     - nominal devices
     - 25.86
     - 25.94
     - 25.99
     - dB
     - mixed, channel
   * - -3 dB bandwidth
     - code 12, seven tones
     - 64.5
     - 75.9
     - 87.3
     - kHz
     - mixed, bw
   * - Input noise density, 20 Hz to 20 kHz
     - .noise estimate in one chopper phase
     - 14.1
     - 15.8
     - 17.1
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
     - 134.9
     - 161.4
     -
     - dB
     - mixed, cmrr
   * - CMRR with mismatch
     - 3 samples, tt
     - 124.1
     - 127.2
     - 145.6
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
     - 69.4
     - 75.1
     - 81.1
     - deg
     - schematic, servo_loop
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
     - -64.0
     -
     - 48.3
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
     - -110.0
     - -108.6
     - dBc
     - model, thd
   * - Model error on the CAL-mode offset, codes 8 to 16
     - over the larger of 5 uV and 10%, tt
     -
     - 0.38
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
devices, is plotted below. Those runs were made on commit 1a7fabe, whose
circuits the signed-off commit keeps unchanged. The calibration-mode offset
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

The amplifier and the input modulator are drawn and signed off with DRC,
LVS and extraction (signoff/amp.toml, signoff/chopper_in.toml). Their areas
are listed in the following table.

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

.. image:: amp_layout.png

.. image:: chopper_in_layout.png

The other blocks are schematics with estimated wire loads, and the search
logic has been through the stock OpenROAD flow only as a check of its timing
and routing. No layout of the whole channel exists.

7. Open items
=============

The following items are open.

- The planted fault servo_no_nulling (the servo's Miller capacitor tied past
  its nulling resistor) is not caught, because the servo keeps 48.7 to
  52.5 deg of phase margin without that resistor. It stands in
  signoff/pending as a listed miss.
- The output ripple, PSRR, offset drift and THD on transistors are not
  yet given.
- The full calibration on transistors ran at typical on two mismatch samples
  only.
- Only the amplifier and the modulator are drawn.
