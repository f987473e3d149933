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
     - cal bench with CLK high 2.505 us (make review-clock): mismatch
       samples 1 and 2 at typical gave +0.90 and +1.01 uV against -1.36
       and -0.91 uV at 2.5 us in the .ci/run of commit f854a53, so the
       tolerance moves the offset by about 2 uV; nominal devices gave
       -0.10 uV at both.
   * - C2
     - With A_n taken as the offset at zero delay, the slope near the null is
       0.073 A_n per code, not 0.038, so blocks within budget could miss
       20 uV.
     - major
     - The residual is measured on transistors at the found code rather than
       built from the budget; the slope comes from the null-code sweep.
     - offset rows (cal bench). The normal-mode sweep stays within
       -0.35 to +0.7 uV over codes 8 to 22 on three mismatch samples, so no
       null and no slope stand out of the sweep's 0.05 uV resolution at
       typical (section 3).
   * - C3
     - The preamplifier's switched input charge builds an offset on the
       averager that a preset bench hides.
     - major
     - Not fixed. The cal bench presets the averager before each trial,
       so the charge has no periods to build up. In the .ci/run of commit
       f854a53 every counted decision followed the sign of the CAL output,
       down to 44 uV at the output, except in the first trial of one fast
       sample, at -81 uV read before the channel had settled
       (doc/failures.md, 17).
     - Listed in ``signoff/pending`` as comparator_input_charge.
   * - C4
     - The sense of the comparator decision was not defined, so logic and
       transistors could disagree.
     - major
     - DEC high means the delay is too short and the bit is kept. The pilot
       sits on AP and is driven by M in CAL.
     - cal bench uses this sense. The cosimulation with the search logic is
       not built (``signoff/pending``).

3. Review runs
==============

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
