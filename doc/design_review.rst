=========================
catchop design review
=========================

1. Scope
========

The plan of catchop was reviewed before any design work against the
specification and its locked limits, by reading and hand calculation; no
circuit was simulated then. A second reading of the plan and the
specification added four cases (C1 to C4). The table below keeps each
finding in short form with its severity, the fix that the plan or the design
took, and the bench or run that now covers it. The bench names refer to
``signoff/catchop.toml``; a case that no bench covers yet is listed in
``signoff/pending``. Section 3 gives the review runs made outside the
sign-off.

2. Findings
===========

The findings and their present coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CAL joined both amplifier inputs through two switch resistances, so a
       pilot large enough to move the CAL offset needed picocoulombs per edge,
       which slewed the input pair.
     - blocker
     - In CAL both modulator inputs are fed from BP through R_cal while the
       modulator keeps switching. The pilot is a 70 fF cap_cmim on AP, and
       4 pF on each amplifier input holds its kick near 50 mV.
     - cal bench prints the CAL output at every trial code; pilot span
       429 uV and peak kick 35.8 mV over codes 2 to 29, and the doubled
       pilot, in section 3.
   * - 2
     - Without a source pole in CAL, the CAL null came 1.3 to 5 codes ahead
       of the normal-mode null.
     - major
     - R_cal (3.2 kOhm with its switch) gives the CAL path the DM source pole
       of the 4.3 kOhm bridge, including the input capacitors.
     - cal bench at 2, 4.3 and 8 kOhm (found code and offset); CAL null
       13.93 at each of the three bridges (section 3).
   * - 3
     - The null is the median of the chain's impulse response, 143 to 193 ns
       for an 80 ns shaper, beyond a line that shortens at 3.0 V. An end code
       was not flagged.
     - major
     - 60 ns shaper and 2 to 3 MHz loop for a typical null near code 12. The
       line's current comes from VDD over rppd into cap_cmim loads. The search
       prints SAT at code 0 or 31.
     - delay_line bench at every corner (code 0, 12, 31, monotonic); cal
       bench prints found_code and sat.
   * - 4
     - Comparator offset of 0.5 mV with B moved the found code by 3.6 codes.
     - blocker
     - Auto-zeroed two-stage preamplifier with output offset storage ahead of
       the StrongARM.
     - comparator bench: 0.49 uV on nominal devices at every corner, -6.3,
       -2.4 and -5.4 uV on three mismatch samples at typical.
   * - 5
     - The offset budget left out the terms that scale with the natural spike
       A_n.
     - blocker
     - A_n and B are budgeted; the residual is measured directly.
     - cal bench prints offset_uv and offset_code12_uv side by side.
   * - 6
     - The gain was centred high once the real demodulation loss and the
       unloaded averager are counted.
     - major
     - 1 + Rf/Rg = 21.2 from the simulated amplifier; both pairs take their
       tails from one mirror.
     - gain row (cal bench) at every corner; amp_loop prints gain_db.
   * - 7
     - At power-up the feedback pair carries no current and the outputs could
       rest at VSS.
     - major
     - The CMFB drives the whole first-stage load.
     - startup bench (ramp and both rails) at every corner; amp_startup.
   * - 8
     - A full transistor calibration costs far more CPU than CI has.
     - blocker
     - The cal bench follows the search in short CAL steps with the averager
       preset; the full calibration with the logic is a later make target.
     - cal bench; CPU figures in the README.
   * - 9
     - reltol of 1e-3 leaves millivolts of error on a 2 V node, more than the
       0.4 mV that 20 uV gives at the output.
     - major
     - Channel benches run at reltol 1e-3.
     - The cal bench at half the reltol moves the offset by less than
       0.001 uV (section 3). A simulator shunt, since removed, had moved
       the nominal offset by -2.47 uV (doc/failures.md, 16).
   * - 10
     - 1 nV/rtHz after the amplifier forced 640 pF of cap_cmim.
     - minor
     - 3 nV/rtHz after the amplifier, shaper plus output R of 100 kOhm per
       side.
     - noise bench at every corner.
   * - C1
     - A 51% clock leaves amplifier offset times (2D - 1), 20 uV for 1 mV and
       50 ns, which the delay code cannot cancel.
     - major
     - CLK high time is specified as 2.5 us +-5 ns in the README port table.
     - cal bench with CLK high 2.505 us (make review-clock, exact reads,
       section 3.4): samples 1 and 2 gave +0.86 and -2.12 uV and nominal
       devices +0.031 uV, against the figures at 2.5 us of the same
       samples in the .ci/run of README, section 3. The earlier figures of
       this run (+0.90 and +1.01 uV) were readings of the ripple
       (doc/failures.md, 27).
   * - C2
     - With A_n taken as the offset at zero delay, the slope near the null is
       0.073 A_n per code, not 0.038, so blocks within budget could miss
       20 uV.
     - major
     - The residual is measured on transistors at the found code rather than
       built from the budget; the slope comes from the null-code sweep.
     - offset rows (cal bench). With exact reads the normal-mode sweep on
       three mismatch samples moves smoothly by 0.30, 0.78 and 0.04 uV over
       codes 8 to 22 at typical, 0.06 uV a code at most (review-mismatch,
       section 3.4).
   * - C3
     - The preamplifier's switched input charge builds an offset on the
       averager that a preset bench hides.
     - major
     - Measured. The comparator bench settles the averager for 300 us with
       the charge and integrates the preamplifier's input currents over
       the last ten periods. The net differential charge was 0.002 to
       0.021 fC a period on six mismatch samples at typical, and the offset
       that it leaves on the settled averager 0.3 to 2.7 uV referred to
       the channel input. The cal bench still presets the averager, so its
       decisions leave out this offset, which the row bounds.
     - comparator_charge row, within +-10 uV at typical with three
       samples.
   * - C4
     - The sense of the comparator decision was not defined, so logic and
       transistors could disagree.
     - major
     - DEC high means the delay is too short and the bit is kept. The pilot
       sits on AP and is driven by M in CAL.
     - cal bench uses this sense, and so do the model's comparator and the
       full calibration with the search logic in d_cosim, which found codes
       12 and 11 at typical (doc/full_calibration.rst).
   * - 11
     - ngspice stopped 7 of 10 cal runs and 8 of 39 runs of a full sign-off
       run with "timestep too small", most within 10 ns of the delay
       line's output edge or on a clock edge.
     - blocker
     - The kit's MOS models run through OSDI, with no voltage limiting, and
       a retry starts from the rejected iterate (doc/failures.md, 12, 13
       and 15). Time-step bounds at the trips of the clock path, a real
       edge on every bench step, ramped preset conductances, the delay
       line's keeper through rhigh, one driver for each level_up output,
       wire loads on every net, and no simulator shunt.
     - Every run of the .ci/run finished; the cal bench at eight further
       seeds per corner (section 3).
   * - 12
     - The search returns the code just below the CAL null, and the CAL
       null lay up to 2 codes off the normal-mode null at 2 and 8 kOhm.
     - major
     - Partly fixed. The normal-mode null moves with the bridge because a
       spike decays through the bridge's source resistance and about 8 pF
       on each input node. The input capacitors went from 4 pF to 1 pF,
       the pilot from 70 to 33 fF and R_cal from 3.2 to 5 kOhm, which
       narrowed the spread of the null from 6.3 to 4.5 codes at typical
       and puts the CAL null 0.7 to 1.1 codes after the 4.3 kOhm null, so
       the returned code lies 0.4 to 0.7 codes before it. At 2 and 8 kOhm
       the returned code lies 1.4 to 3.2 codes from the null
       against the 2 codes asked. Three attempts are recorded in
       section 3; a spread under 4 codes needs less than the 3 pF bridge
       node and the switches leave, so this stays open and the residual
       at 2 and 8 kOhm is read by the offset rows.
     - review-spike at every corner and crossings (sections 3 and 4);
       offset_2k and offset_8k rows.
   * - 13
     - The sign-off run cost 206 CPU minutes, over half of a 2-core CI
       machine's 120 minutes before the layout, model and faults.
     - blocker
     - 100 ns step limit in the channel benches, and the drawn blocks'
       fingers merged in their extracted netlists (doc/failures.md, 18).
       The .ci/run of commit 8b598b9, with the model benches, the logic
       and its flow, took 138.3 CPU minutes, within the 150 of the budget
       but over the shares of cal, startup and channel. The delay_line
       bench was made cheaper to leave room (doc/failures.md, 25). The
       .ci/run of 993f65e took 99.7 CPU minutes, every bench within its
       share.
     - CPU minutes of each bench in the README, section 6.
   * - 14
     - A model fitted to the channel's own offsets would pass the agreement
       row whatever its spike term.
     - major
     - Every parameter of the model comes from block runs at the bench's
       corner (scripts/model_params.py). The channel's offsets are read
       only by the agree bench, after the fit, as the reference.
     - agree (error ratio 0.38 in the .ci/run of 993f65e); the planted
       fault amp_half_feedback_tail, caught by the model's thd row.
   * - 15
     - The averager loaded the output low-pass by 8% at 5 kHz, and the
       cmrr bench had no mismatch.
     - minor
     - Output low-pass 44 kOhm with 26 pF, averager input 5.5 MOhm
       (doc/failures.md, 11). A CMRR stretch row with three mismatch
       samples at typical.
     - averager_load row (1.3% at most); cmrr_mismatch stretch row.
   * - A1
     - After a supply ramp the averager's outputs sit near 0.9 V, 1 V below
       the output common mode, and reach only 1.41 V at 30 us and 1.65 V at
       60 us (supply bench at every crossing on the working tree of
       76a52b5, and a 60 us waveform at typical on 577de99). The
       preamplifier's input PMOS drains clamp them to its unpowered n-well
       during the ramp, and the averager recharges them with time constants
       near 17 us.
     - minor
     - No circuit change. The shift is common mode and equal on both sides
       to four digits. The search logic waits 128 periods (640 us) after
       power-good before its first trial, well inside the 4 ms of
       cal_time. The cal bench presets the averager right after the supply
       ramp, because its recovery also held VREF and the CAL output off
       their settled values for some 50 us (finding 17).
     - Waveform of the supply bench over 60 us at typical (vap, van, outp,
       outn); cal_time on the model with the logic (3.05 ms at every
       corner); the full calibration on transistors, whose first decision
       came after the averager had settled (doc/full_calibration.rst).
   * - L1
     - In the drawn modulator the M track lay next to MIN, so it coupled
       19.7 fF into MIN against 10.4 fF into MIP, a spike source of about
       9 fF like the one planted in review-spike.
     - minor
     - A 0.4 um VSS track now runs between MIN and the M track, and a second
       one below MIP, so both nodes have the same neighbours. M, MB, CAL
       and CALB each couple into MIN and MIP alike to within 0.02 fF (M
       10.2 fF into each), and the two nodes carry 215.2 and 215.8 fF in
       all. Outline and pins are unchanged.
     - Couplings in build/extracted/chopper_in.spice; offset rows on the
       extracted netlists.
   * - L2
     - The calibration's wait of 320 us a bit is 6.6 time constants of a
       3.2 kHz pole, but the averager's two sections load each other, and
       the ladder's lower pole is 2.82, 1.78 and 4.74 kHz at typical, slow
       and fast on the drawn block. At slow the wait is 3.6 time constants.
     - minor
     - No circuit change. Within the averager's 2% load on the output
       low-pass, the 32 uV kT/C of its output capacitors and the
       comparator's 200 uV budget for offset and ripple, no two-section
       ladder reaches more than about 2.6 kHz at slow (doc/failures.md,
       31). The averager_pole row of signoff/averager.toml stays unmet in
       signoff/pending.
     - averager_pole of signoff/averager.toml; the search rows of the cal
       bench at every corner and sample.
   * - L3
     - The first drawn averager coupled each half's middle node to the other
       half's output, 14.6 and 12.6 fF, through M3 risers side by side and
       a bus beside the other half's bus: an inverted feed-forward, a zero
       near 2.6 MHz, and a 0.2% P to N difference of the poles. The model's
       two-pole fit missed it by 25% and stopped the model benches.
     - minor
     - VSS shields between the halves' risers and lines, buses beside their
       own half only; the couplings fell to 8.3 and 8.1 fF and the pole
       difference to 0.011%. The model fits the averager up to the chopping
       frequency, the highest that it holds (doc/failures.md, 33).
     - averager_pole_match of signoff/averager.toml; cal_time and
       model_agreement of signoff/catchop.toml, whose model benches stop
       above a misfit of 1%.
   * - 16
     - One-period means of the output taken with ``meas tran avg``, whose
       window start fell between time points, erred by about 1% of the
       chopping ripple (33 mV peak to peak on mismatch sample 10001 at
       typical), and one run read code 12 twice as 2.21 and 0.30 uV.
     - blocker
     - Every mean of the output is the trapezoid over the simulator's own
       points between two stops at the window edges, taken in the bench,
       with the difference and the common mode apart. No bench takes an
       output mean with ``meas avg`` (doc/failures.md, 27).
     - review-settle (section 3.4): settled readings agree within 0.021 uV
       over 150 us; offset and CMRR rows of the .ci/run in README,
       section 3.
   * - 17
     - The cal bench read its first trial from 5 us on, while the channel
       still settled from its supply ramp. Seed 777 at fast read +7 uV at
       trial 16, kept the bit and returned code 16 against a CAL null near
       14.6.
     - major
     - The averager is preset to the output common mode right after the
       supply ramp, which settles VREF and the CAL output within about
       20 us, and the first trial is read over 21.99 to 26.99 us
       (doc/failures.md, 28).
     - search_4k3, search_2k, search_8k and search_nominal rows;
       review-early-start and review-seed (section 3.4).
   * - 18
     - The output ripple (33 and 6.4 mV peak to peak on two samples at
       typical) is in no row and no datasheet line.
     - major
     - The cal bench prints the ripple at the found code (peak to peak and
       its 200 kHz amplitude) and the DDA output offset of the same period
       on every run. No limit is set; a ripple reduction loop is a later
       change of the architecture.
     - cal bench on the three samples of every corner, datasheet
       section 3.2 (.ci/run of 413cda7): 2.1 to 31.3 mV peak to peak for DDA
       offsets of 2.3 to 26.7 mV.
   * - 19
     - A later search start and exact reads add CPU to a run that already
       takes most of the 150 CPU minutes, before the drawn leaves add
       theirs.
     - blocker
     - The averager's slow start-up state is preset rather than simulated
       (5 us more warm-up instead of some 50 us), and reads cost no extra
       simulated time. Each bench's share is given in the README. Each
       drawn block's netlist was timed in the channel before it was
       adopted. As drawn, the six blocks of the signal path, servo and bias
       made the channel about a fifth slower, so rhigh segment chains are
       merged and wiring capacitors under 0.1 fF dropped (doc/failures.md,
       32), and the channel with eight blocks drawn costs what it cost with
       two. The six new blocks' own sign-offs take about a CPU minute each
       at most. The .ci/run of 413cda7 took 131.7 CPU minutes, that of
       a4fc4d4 110.6.
     - README, section 6 (the .ci/run of 413cda7).
   * - 20
     - The fixture and benches name device-internal nodes of leaves that are
       to be drawn (the averager's and the output low-pass's capacitor
       plates, xavg.mp, xpre.b1p, xdelay.r, t1, h3, h4), which an extracted
       netlist would not have.
     - blocker
     - The decks name only labelled nets. The .ic on the capacitor plates
       became .ic on the labelled nets MP, MN, VAP, VAN, OUTP and OUTN, with
       a 10 ns precharge in the fixture (BPC1 to BPC6) that charges the
       capacitors behind them. scripts/check_names.py, run by ``make
       layouts``, follows every hierarchical name in the benches, the model
       decks and spice/ through the instances to the netlist that the
       channel simulates, extracted for a drawn block, and fails on a
       missing net or a device's inner node.
     - ``make layouts`` in the .ci/run of 413cda7 (every named net found in
       34 decks, with the averager and the output low-pass drawn);
       tests/test_check_names.py. xpre.b1p and the delay line's nets are
       checked against the schematics until those leaves are drawn.
   * - 21
     - A found-code row that requires the last code with a positive CAL
       output fails a working comparator, whose offset (-64 to +48 uV on
       three samples) spans a third of a code.
     - major
     - The rows bound the smallest comparator offset that explains the
       found code, against the CAL outputs read at it and at the next code
       in the same run, by the comparator's budget of 200 uV.
     - search rows at every corner and sample of the offset rows;
       review-early-start shows the seed-777 case failing them.
   * - 22
     - The averager preset landed at a new clock phase in every 9 us block
       and left up to 0.8 mV on the averager's first node, so successive
       blocks could not agree within 0.1 uV.
     - major
     - Blocks of two periods with every edge 1.99 us after a rising CLK
       edge. A preset closes there and opens 0.3 us later, where the
       ripple on the averager's first node crosses its mean (2.29 us at
       typical, 2.18 at fast, 2.37 at slow). Preset levels are set as a
       difference from a round base, since ``alter`` takes six digits.
     - review-settle (section 3.4).
   * - 23
     - Once the servo is drawn, servo_small_miller and servo_no_nulling
       patch only the schematic, so servo_pm runs on the unchanged
       extraction and the caught fault becomes an unlisted miss.
     - major
     - Each servo fault patches layout/servo.tcl as well as cells/servo.sch,
       and the fault check builds it with ``make netlists layouts``, so
       servo_pm runs on the faulty extraction.
     - Faults check of signoff/catchop.toml in the .ci/run of 413cda7:
       servo_small_miller caught at 17.7, 21.7 and 14.1 deg (tt, slow,
       fast), servo_no_nulling a listed miss at 50.3, 52.2 and 48.2 deg.
   * - 24
     - The datasheet's THD was the model's (-110 dBc), whose only odd term
       was the DDA's cubic from its DC sweep, while the channel on
       transistors gave HD3 of -81 to -83 dBc at typical.
     - major
     - The channel was taken apart (doc/failures.md, 30). The main term is
       the DDA's settling from a step of twice the signal at every chopping
       edge, and the model now takes its cubic from chopped DC levels
       through modulator, DDA and shaper (benches/model/chop.sp). The
       averager's load adds 4 to 5 dB through a mechanism not found.
       Attempts on the model's agreement: the DC cubic (27.6 dB apart at
       typical), the chopped cubic (4.2 to 4.8 dB apart at typical, within
       0.2 dB of the channel without the averager's load), and ideal
       resistors, capacitors and demodulator switches in the averager's
       path, which left the added distortion unchanged, so no model term
       for it could be taken from a block.
     - make thd (datasheet, section 3.1); thd bench; section 3.5.
   * - 25
     - A 1.2 ms tone at slow stopped on sample 10002 with "Timestep too
       small" at 1.0576 ms, naming xfix.ibias.
     - major
     - The step that failed began with the delay line's ramp just above
       its step bound (0.62 VDD) and ran 20 ns past the detector's
       threshold. The channel fixture now bounds the ramp from 0.8 VDD, as
       the top cell's fixture does (doc/failures.md, 29). The bias input
       also got 2 pF of decoupling, which alone did not cure the stop.
     - make thd at slow on two samples, both finished (section 3.5).

3. Review runs
==============

3.1 First channel
-----------------

The runs below are made by ``make -j4 review`` outside the sign-off, at
typical on the schematic netlists, and leave their logs in build/review/.
The figures are from the runs of 2026-12-24 on the benches and cells of
commit f854a53, which has no simulator shunt (doc/failures.md, 16). Null-code
sweeps (benches/null_sweep.sp) preset the averager twice at each code and
read the output over the last 5 us of each 9 us block, referred to the input
with a gain of 20; ngspice prints the node means to six digits, which
resolves 0.05 uV at the input.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Run (make target)
     - What it does
     - Result
   * - review-cal
     - CAL mode, codes 2 to 29 in steps of 3, bridges 2, 4.3 and 8 kOhm,
       nominal devices
     - Null at code 13.93 at each bridge; slope -18.3 uV a code; pilot
       span 429 uV (the plan asks at least 250 uV); peak differential kick
       at the amplifier input 35.8 mV (the plan asks under 50 mV).
   * - review-pilot
     - As review-cal at 4.3 kOhm with a second 70 fF pilot and its twin
     - Null at code 14.09, 0.16 codes from the single pilot; span 845 uV;
       kick 68.8 mV. The null hardly follows the pilot's size.
   * - review-normal
     - Normal mode, codes 8 to 22 in steps of 2, the three bridges, nominal
       devices
     - -0.05 to +0.15 uV at every code; the printed null codes (10, 9 and
       8) are sign changes within the resolution, not nulls.
   * - review-mismatch
     - As review-normal at 4.3 kOhm on three mismatch samples (seed 1)
     - -0.35 to +0.7 uV at every code, with no trend over the range; the
       printed null codes (11, 12, 14) are sign changes of that scatter.
   * - review-reltol
     - cal bench, nominal devices, 4.3 kOhm, reltol 5e-4
     - Offset -0.1007 uV, as at 1e-3 in the .ci/run of commit f854a53;
       found code 14 and gain 25.96 dB in both.
   * - review-clock
     - cal bench, CLK high 2.505 us, nominal devices and two mismatch
       samples
     - See case C1: the offset moves by about 2 uV on the samples.
   * - review-tail
     - benches/step_tail.sp: normal mode, three blocks a step at codes 14
       and 12 with no input and with +-10 mV
     - After a 10 mV step the blocks read 3.7%, 0.34% and 0.04% of the step
       although each block presets the averager, so the cal bench reads its
       offsets before its signal steps (doc/failures.md, 14).

On the kit's mismatch the modulator's spikes hardly depend on the delay in
normal mode: the residual offset stays under 1 uV at every code, on nominal
devices at each bridge and on three samples at 4.3 kOhm, so the CAL search
only has to land within a few codes of its null. The CAL null itself does
not move with the bridge or the pilot. Asymmetry of the drawn modulator,
which the layout adds, is not in these runs.

3.2 After the corners and the layout
------------------------------------

The runs below were made from the working tree that was committed as
76a52b5 (averager, modulator and layout changes of findings 12 and 15),
before the shields of finding L1, with the amplifier and the modulator as
extracted layouts with merged fingers unless the table says otherwise.
review-spike plants a natural spike, a 20 fF capacitor from the modulator
phase M to AP (benches/null_sweep.sp, spike_cap), so that the normal-mode
offset has a null to find. On the schematics the kit's mismatch left the
offset flat within 1 uV over the codes (section 3.1). The returned code is
the integer part of the CAL null, as the search returns the code just below
it.

The null positions of review-spike are listed in the following table (codes;
CAL without the planted spike, the distance of the returned code from each
normal-mode null in parentheses). This table is from the repeat of
review-spike on the cells of commit e254f65, with both drawn blocks
extracted and the shields of finding L1 in place. The first run, with the
modulator as a schematic with its new sizes and the amplifier extracted,
put every null within 0.17 codes of these and returned the same codes.

.. list-table::
   :header-rows: 1
   :widths: 12 18 22 24 24

   * - Corner
     - CAL null, returned
     - 2 kOhm
     - 4.3 kOhm
     - 8 kOhm
   * - tt
     - 12.38, 12
     - 9.66 (+2.34)
     - 11.36 (+0.64)
     - 14.13 (-2.13)
   * - slow
     - 10.41, 10
     - 7.91 (+2.09)
     - 9.27 (+0.73)
     - 11.37 (-1.37)
   * - fast
     - 14.28, 14
     - 11.32 (+2.68)
     - 13.59 (+0.41)
     - 17.16 (-3.16)

In the same repeat the CAL sweep without the spike gave a pilot span over
codes 2 to 29 of 328, 384 and 270 uV and a peak kick of 32.3, 31.5 and
32.9 mV at typical, slow and fast (the plan asks at least 250 uV and under
50 mV; the first run gave 323, 378 and 265 uV). In normal mode the planted
spike moved the offset by 38 to 40 uV over codes 2 to 29 at 2 kOhm and by
133 to 144 uV at 8 kOhm.

The attempts on finding 12 were the following, each with the same planted
spike at typical.

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Attempt
     - Modulator
     - Result
   * - 1
     - 4 pF input capacitors, 70 fF pilot, R_cal rppd 24.4 um
     - CAL null 13.03 with the spike; normal nulls 10.33, 12.81 and 16.62
       at 2, 4.3 and 8 kOhm, a spread of 6.3 codes; kick 45 mV with the
       spike.
   * - 2
     - 1 pF, 33 fF, R_cal 38.8 um (kept)
     - CAL null 12.03 (12.22 on the extracted amplifier); normal nulls
       9.59, 11.21 and 13.92, a spread of 4.3 codes; span 319 uV, kick
       34.4 mV.
   * - 3
     - 1 pF, 33 fF, R_cal 44 um
     - CAL null 12.52, 10.55 and 14.42 at typical, slow and fast, 1.0 to
       1.4 codes after the 4.3 kOhm null, so R_cal went back to 38.8 um.

The spread follows the change of the bridge's source resistance times the
capacitance on each input node. Taking the input capacitor from 4 to 1 pF
cut the spread by 31%, which puts about 5.7 pF elsewhere on the node (the
bench's 3 pF bridge node, the switches and the amplifier's gates). Without
any input capacitor the spread would still be about 3.7 codes, and the pilot
kick would pass 50 mV unless the pilot, and with it the span, shrank below
the 250 uV that the search needs. Within 2 codes at 2 and 8 kOhm is
therefore out of reach of this modulator.

3.3 Guard runs after the resize and the shields
-----------------------------------------------

The runs that guard the cost savings and the pilot were repeated on the
cells of commit e8b265f, with the amplifier and the modulator extracted
(shields of finding L1 in place), at typical. Figures before the shields,
from the same targets on commit 577de99, are given in parentheses where
they differ.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Run (make target)
     - What it does
     - Result
   * - review-reltol
     - cal bench, nominal devices, 4.3 kOhm, reltol 5e-4
     - Offset 0.050201 uV, code 12, gain 25.986 dB, against 0.050196 uV,
       code 12 and 25.987 dB at reltol 1e-3 in the .ci/run of commit
       e8b265f. The offset moves by 0.00001 uV against the 1 uV allowed.
   * - review-cal
     - CAL mode, codes 2 to 29 in steps of 3, bridges 2, 4.3 and 8 kOhm
     - Null at 12.38, 12.38 and 12.37; slope -14.1 uV a code; pilot span
       328 uV (322) against at least 250 uV; peak kick 32.3 mV (37.6)
       against under 50 mV.
   * - review-pilot
     - As review-cal at 4.3 kOhm with the pilot doubled
     - Null at 12.48 (12.45), 0.10 codes from the single pilot; span
       636 uV; kick 61.3 mV (66.7).
   * - review-normal
     - Normal mode, codes 8 to 22 in steps of 2, the three bridges,
       nominal devices
     - Spans of 0.15, 0.2 and 0.3 uV at 2, 4.3 and 8 kOhm (0.45, 0.8 and
       1.3 uV), so the shields took out most of the code dependence that
       the M track left.
   * - review-mismatch
     - As review-normal at 4.3 kOhm on three mismatch samples (seed 1)
     - Spans of 11.5, 2.25 and 4.3 uV (11.6, 2.4 and 4.3), with no trend
       over the codes. On the first sample the readings go -3.2, -0.3,
       2.4, -6.95, -0.05, -5.95, -0.1 and 4.55 uV at codes 8 to 22, so
       neighbouring codes differ by up to 9 uV.

The scatter on the mismatch samples was a figure of the reading, not of
the circuit: one-period means taken with ``meas avg`` over an output that
carries the chopping ripple (doc/failures.md, 27). The same sweep with exact
reads is given in section 3.4, and review-reltol there replaces the figure
above.


3.4 Exact reads and the later search start
------------------------------------------

The runs below were made on the benches of commit 993f65e, whose circuits
are those of be9f3f0, at typical unless the row says otherwise, with the
amplifier and the modulator extracted. Every mean of the output is the
trapezoid over the points between two stops (doc/failures.md, 27), and the
search starts after the averager's start-up preset (doc/failures.md, 28).
Offsets are input-referred. review-cal, review-normal, review-pilot and
review-spike were not run again. They run on nominal
devices, where the DDA has no offset for the demodulator to turn into
ripple, and their figures keep the reads of section 3.2 and 3.3 with their
0.05 uV steps.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Run (make target)
     - What it does
     - Result
   * - review-settle
     - cal bench at 4.3 kOhm on samples 10001 and 10002 of seed 1 and on
       nominal devices, each offset reading held 15 more blocks (150 us,
       three time constants of the averager's slower pole) without
       presets
     - Offsets -0.300, +0.135 and +0.031 uV at the found code 12. Every
       held block agreed with the reading within 0.021 uV after the mode
       change and within 0.008 uV after the change to code 12. The second
       block after the mode change still read 0.072 and 0.098 uV off on
       the two samples, so the offset is read in the third, 25 to 30 us
       after the change.
   * - review-early-start
     - cal bench with the search start of be9f3f0 (review/early_start.patch,
       no start-up preset, first trial read over 5 to 10 us), seed 777 at
       fast
     - Sample 3 read +7 uV at trial 16, kept the bit and returned 16. Read
       again after the search, codes 16 and 17 gave -246 and -460 uV, a
       CAL null at 14.86 and a search_error_uv of 245.6 uV against the
       200 uV of the search rows, which it fails. Samples 1 and 2 returned
       13 (0 and 44 uV).
   * - review-seed
     - cal bench at 4.3 kOhm, seed 777 at slow and fast
     - Slow: codes 9, 10 and 10 beside CAL nulls at 9.52, 10.34 and 10.74,
       offsets 0.069, 0.020 and 0.010 uV. Fast: codes 13, 13 and 14 beside
       13.42, 14.20 and 14.65, offsets 0.161, 0.227 and 0.012 uV.
       search_error_uv 0 to 45 uV. Nominal devices: codes 10 and 14.
   * - review-clock
     - cal bench with CLK high 2.505 us, samples 1 and 2 of the default
       seed and nominal devices
     - Codes 11 and 12, offsets +0.86 and -2.12 uV; nominal +0.031 uV
       (finding C1).
   * - review-mismatch
     - null sweep in normal mode, codes 8 to 22, samples 1 to 3 of seed 1
     - -0.36 to -0.06 uV, -0.10 to +0.68 uV and -0.018 to +0.020 uV, each
       moving smoothly with the code. The sweep refers to the input with
       the nominal gain of 20.
   * - review-tail
     - step_tail at 4.3 kOhm, nominal devices, three blocks a step
       (commit fbd693f)
     - Code 12 settled at 0.034 uV before the signal steps. After the
       -10 mV step its three blocks read -400, -6.9 and -0.16 uV
       (tail_uv -6.90 uV), so a 10 mV step still leaves a tail after two
       blocks and the cal bench reads both offsets before its steps.
   * - review-reltol
     - cal bench at reltol 5e-4, nominal devices
     - Offset 0.03111 uV, code 12, gain 25.9959 dB, against 0.03099 uV,
       code 12 and 25.9962 dB at reltol 1e-3 in review-settle's nominal
       run. Halving reltol moves the offset by 0.0001 uV.


3.5 Figures on transistors
--------------------------

The runs below cover findings 18, 24 and 25. make thd, make psrr and make
drift ran on commit 39ebbf7, the ripple in the .ci/run of c0c22c8, whose
circuits and benches are the same. The diagnostic tones of finding 24 ran
on nominal devices at typical on the circuits of 2c8e9aa before the bias
capacitor, and their decks are not kept; doc/failures.md, 30 lists them.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Run (make target)
     - What it does
     - Result
   * - thd
     - 1 kHz tone at code 12, read over 0.2 to 1.2 ms, samples 10001 and
       10002 of seed 1, 10 and 20 mV peak at typical, 20 mV at slow and
       fast
     - HD3 -81.2 dBc at 10 mV and -83.5 and -82.9 dBc at 20 mV at typical,
       -88.7 and -87.2 at slow, -83.1 and -83.0 at fast. Every run
       finished, both slow ones included (151.6 CPU minutes on a loaded
       machine).
   * - psrr
     - +-100 mV steps on VDD and VDDD at code 12, samples 10001 to 10003
     - VDD at least 129.0 dB (the change stays below the reading's
       resolution), VDDD 126.6 to 148.0 dB (25.9 CPU minutes).
   * - drift
     - cal bench at -40, 27 and 85 C with the offset read at codes 10 to 14,
       samples 10001 to 10003 and nominal devices
     - The CAL null moves by 1.2 codes over the range, and the offset at
       the code found at 27 C by at most 0.24 uV (75.4 CPU minutes for 12
       runs).
   * - channel apart (not a make target)
     - tone with the averager off the output, with an ideal averager, with
       ideal demodulator switches, with the preamplifier held in auto-zero,
       and a 2.2 ms tone; chopped DC levels through modulator, DDA, shaper
       and demodulator
     - HD3 -87.4 dBc without the averager's load against -82.9 dBc whole;
       the chopped levels give -85.7 dBc at the output and -92.3 dBc at the
       DDA's output, and the DDA's DC sweep -110 dBc.

4. Crossings
============

``make -j4 crossings`` runs each block's shortest bench once at the four
corners where the specification's ranges cross (review/crossings.toml),
outside the sign-off, with the amplifier and the modulator extracted. The
block figures below are from that run, made from the working tree that was
committed as 76a52b5, before the shields of finding L1. The null_sweep rows
were run again on commit 993f65e on 2026-12-25, with the shields and exact
reads (doc/failures.md, 27); their figures from 76a52b5 are given in
parentheses. Every row that these benches carry was met at each crossing.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure (bench)
     - ss, -40 C, 3.6 V
     - ff, 85 C, 3.0 V
     - ss MOS, bcs passives, -40 C, 3.0 V
     - ff MOS, wcs passives, 85 C, 3.6 V
   * - DM / CM margin, deg (amp_loop)
     - 81.9 / 77.6
     - 80.6 / 62.2
     - 80.3 / 66.5
     - 82.0 / 73.9
   * - servo margin, deg (servo_loop)
     - 81.2
     - 69.5
     - 71.8
     - 78.3
   * - start-up, us (startup)
     - 57.5
     - 57.8
     - 57.5
     - 57.9
   * - delay at code 0, 12, 31, ns (delay_line)
     - 49.8, 120.5, 231.9
     - 53.8, 102.2, 178.3
     - 47.2, 99.7, 182.4
     - 54.9, 120.9, 224.8
   * - phase skew M / D, ns (phase_gen)
     - 0.06 / 0.06
     - 0.05 / 0.06
     - 0.08 / 0.08
     - 0.04 / 0.04
   * - comparator offset, uV, nominal (comparator)
     - 0.49
     - 0.49
     - 0.49
     - 0.49
   * - supply current, mA (supply)
     - 0.650
     - 0.650
     - 0.640
     - 0.657
   * - CAL null, returned code (null_sweep)
     - 11.95, 11 (11.92, 11)
     - 12.20, 12 (12.18, 12)
     - 10.48, 10 (10.46, 10)
     - 14.10, 14 (14.08, 14)
   * - normal nulls at 2, 4.3, 8 kOhm (null_sweep, 20 fF spike)
     - 9.34, 10.74, 13.12 (9.32, 10.73, 13.11)
     - 9.41, 11.43, 14.74 (9.41, 11.42, 14.75)
     - 7.93, 9.82, 12.73 (7.90, 9.80, 12.73)
     - 11.21, 12.83, 15.41 (11.18, 12.82, 15.40)
   * - pilot span, uV / kick, mV (null_sweep)
     - 452 / 37.3 (441 / 42.9)
     - 228 / 27.4 (223 / 32.1)
     - 252 / 28.1 (245 / 33.2)
     - 424 / 37.5 (415 / 42.7)

Every null lies at least 7.9 codes from either end of the delay line, and no
sweep raised SAT. With exact reads the nulls moved by at most 0.03 codes,
and the kicks are as much smaller as the shields of finding L1 made them at
typical (section 3.3). Two cases miss a figure of the plan that no row
carries: the pilot span falls to 228 uV at fast and hot at 3.0 V, against
the 250 uV asked, and at fast MOS with wcs passives the returned code lies
1.17 codes from the 4.3 kOhm null. All 20 sweeps of the repeat finished, 20
side by side on 8 cores. In the first run of the ss, -40 C, 3.6 V case two
sweeps ran into the bench's 30-minute limit on a crowded machine after 9 of
their 10 codes.
