==============================
catchop power-up calibration
==============================

1. Top cell
===========

The top cell ``catchop`` (spice/catchop.spice) contains the analog channel
``catchop_analog`` and the search logic of rtl/sar_search.sv. ngspice runs
the logic in Icarus through an XSPICE d_cosim instance, from
build/sar_search.vvp, which the Makefile compiles with ``iverilog -g2012``.
The ports of the top cell are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 56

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
     - 200 kHz chopping clock, also the clock of the search logic
   * - PGOOD
     - input
     - VDDD
     - power good. Low resets the logic at once, and the reset is released
       on the second rising CLK edge after PGOOD rises
   * - CAL
     - output
     - VDDD
     - calibration mode, high from the first trial to DONE
   * - CODE0 to CODE4
     - output
     - VDDD
     - delay code, CODE0 the least significant bit
   * - DONE
     - output
     - VDDD
     - the search has ended and CODE holds the found code
   * - SAT
     - output
     - VDDD
     - the found code is 0 or 31
   * - BRT, BRB, INP, INN, OUTP, OUTN
     - as catchop_analog
     - VDD
     - bridge feed and sink, bridge outputs, channel output
   * - DEC
     - output
     - VDDD
     - comparator decision, once per chopping period

The bridges between the channel and the logic are XSPICE elements with fixed
levels, so the cell parameter ``vlogic`` (1.2 V by default) sets them and
must equal the VDDD of the run. The fixture of the top cell passes the
corner's VDDD. The three elements are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Instance
     - Model
     - Setting
   * - ain (CLK, PGOOD, DEC)
     - adc_bridge
     - threshold vlogic/2, 1 ns delay
   * - alog
     - d_cosim
     - ``simulation="ivlng"``, build/sar_search.vvp
   * - aout (CODE4 to CODE0, CAL, DONE, SAT)
     - dac_bridge
     - 0 to vlogic, 1 ns rise and fall, 1 ns delay

d_cosim takes the module's inputs and outputs in their declared order, with
a vector's most significant bit first. A logic-only deck confirmed that the
first trial drives CODE4.

2. Calibration sequence
=======================

The logic counts rising CLK edges. In each decision period it adds DEC, and
a bit is kept when more than 16 of its 32 decisions are high (a tie of 16
drops it). The search runs from CODE4 down. The phases are given in the
following table for PGOOD rising at 4 us, as in the testbench.

.. list-table::
   :header-rows: 1
   :widths: 30 12 24 34

   * - Phase
     - Periods
     - Ends at (us)
     - Outputs
   * - reset release
     - 2
     - 10
     - all low
   * - wait
     - 128
     - 650
     - all low, code 0
   * - settle, each bit
     - 64
     - 970, 1450, 1930, 2410, 2890
     - CAL high, trial code
   * - decide, each bit
     - 32
     - 1130, 1610, 2090, 2570, 3050
     - CAL high, trial code
   * - done
     -
     -
     - CAL low, found code, DONE high, SAT

DONE thus rises 609 to 610 periods after PGOOD, depending on the phase of
PGOOD within the clock period.

3. Testbench
============

benches/full_cal.sp drives the top cell through spice/fixture_top.spice,
which is the channel fixture of the other benches with the logic in the
loop: IBIAS from a 10 uA source, CLK through 200 Ohm with 2 ns edges, the
4.3 kOhm bridge, 10 pF on each output, the time-step guards and the start-up
state of the averager and output low-pass. The code and mode inputs come
from the logic's bridges instead of sources. No averager preset is used,
because the logic does its own waiting. The events of the run are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Time
     - Event
   * - 0 to 2 us
     - VDD and VDDD ramp from zero (uic)
   * - 4 us
     - PGOOD rises
   * - 3050 us
     - DONE expected (parameter done_at)
   * - 3110 to 3120 us
     - offset read with no input, 60 to 70 us after DONE
   * - 3120 us
     - input +10 mV through 1 kOhm and 5 pF
   * - 3170 to 3180 us
     - output read at +10 mV
   * - 3180 us
     - input -10 mV
   * - 3230 to 3240 us
     - output read at -10 mV, end of the run

Each reading is the mean of OUTP - OUTN over its last two periods. The bench
writes OUTP - OUTN to output.txt, and scripts/measure.py (the post of
review/full_cal.toml) takes each mean as the trapezoid over the simulator's
points with both window edges interpolated. The bench fails if DONE rises
later than 50 us before the offset reading starts. The deck and the post
print the figures in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - found_code
     - CODE4 to CODE0 at the end of the run
   * - done_ms
     - time from PGOOD to DONE, ms
   * - sat
     - SAT at the end of the run
   * - out_zero, out_plus, out_minus
     - the three readings, V (post)
   * - gain_db
     - gain from the +10 mV and -10 mV readings (post)
   * - offset_uv
     - output with no input divided by the gain, signed, uV at the input
       (post)

The bench also writes calibration.txt, with the averager differential
(VAP - VAN), CAL, DONE, DEC and the code bits sampled every 5 us. The
samples fall on the rising CLK edges, so each DEC sample is the decision
that the logic takes at that edge. scripts/plot_calibration.py plots the
file.

Two settings differ from the channel benches.

- ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE
  devices are present. The bench sets ``xtrtol=7`` to keep the time-step
  control of the other channel benches.
- The logic holds code 0 for the first 650 us, where the delay line's ramp
  falls four times as fast as at code 12. The fixture of the top cell
  bounds the ramp step from 0.80 VDD down instead of from 0.62 VDD
  (doc/failures.md, 23).

4. Running
==========

``make full-cal`` compiles the logic and runs

::

    signoff sim review/full_cal.toml full_cal --corner tt --samples 2 --seed 1 --out build/full_cal

review/full_cal.toml includes signoff/catchop.toml and adds the bench with
a limit of 200 minutes. It is outside signoff/ and not part of
``make check``. ``signoff sim`` refuses a single sample (it takes 0, or 2 or
more), so the target runs two mismatch samples side by side on two cores.

5. Results
==========

The figures below come from ``make full-cal`` on 2026-12-25, on the
circuits of commit be9f3f0 (which 993f65e keeps), at the typical corner
(3.3 V, 27 C, VDDD 1.2 V) with the 4.3 kOhm bridge, on mismatch samples
10001 and 10002 of seed 1. The amplifier and the input modulator are their
extracted layouts with merged fingers, as in the sign-off. The two runs
shared the machine with other work, one core each, and took 83.9 CPU
minutes together (GNU time of the target). offset_uv and gain_db were read
from the runs' output.txt by the post of review/full_cal.toml. The deck of
that run still read them with ``meas avg`` as well, which gave -0.160 and
+0.062 uV (doc/failures.md, 27), and those lines have since been dropped.
The printed figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Sample 10001
     - Sample 10002
   * - found_code
     - 12
     - 11
   * - done_ms
     - 3.046
     - 3.046
   * - sat
     - 0
     - 0
   * - gain_db
     - 25.889
     - 26.005
   * - offset_uv
     - -0.261
     - +0.088

DONE rose 3.046 ms after PGOOD on both samples, 609.2 periods, as the
logic's count gives for PGOOD at 4 us.

CAL falls at DONE, and the offset is read 60 to 70 us later. The means of the
periods from DONE on, input-referred with each sample's gain, are listed in
the following table (scripts/measure.py, period means over output.txt).
From the fourth period on they move by 0.03 uV on sample 10001 and 0.05 uV
on sample 10002, and the last four agree within 0.015 uV, so the reading is
settled to the 0.1 uV asked.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Period after DONE
     - Sample 10001 (uV)
     - Sample 10002 (uV)
   * - 1
     - -4.385
     - +1.444
   * - 2
     - -0.678
     - +0.309
   * - 3
     - -0.339
     - +0.165
   * - 4
     - -0.284
     - +0.139
   * - 8
     - -0.271
     - +0.108
   * - 11
     - -0.259
     - +0.096
   * - 12
     - -0.259
     - +0.090
   * - 13
     - -0.254
     - +0.087
   * - 14
     - -0.268
     - +0.088

The decisions of each bit are read from calibration.txt and listed in the
following table, with the averager differential at the end of the 64
settling periods. They are the same as in the first run of this bench, on
commit a8008b2, whose circuits are the same.

.. list-table::
   :header-rows: 1
   :widths: 10 14 20 12 14 18 12

   * - Bit
     - 10001 trial
     - VAP - VAN (uV)
     - High of 32
     - 10002 trial
     - VAP - VAN (uV)
     - High of 32
   * - 4
     - 16
     - -541.7
     - 0
     - 16
     - -566.5
     - 0
   * - 3
     - 8
     - +715.6
     - 32
     - 8
     - +703.3
     - 32
   * - 2
     - 12
     - +40.5
     - 32
     - 12
     - +20.5
     - 0
   * - 1
     - 14
     - -275.9
     - 0
     - 10
     - +348.7
     - 32
   * - 0
     - 13
     - -125.1
     - 0
     - 11
     - +172.3
     - 32

Every bit was decided by all 32 decisions alike, and the averager
differential at the end of settling equalled its mean over the decisions
within 0.3 uV, so 64 periods settle the averager fully. Near code 12 the CAL
output falls by 150 to 166 uV a code at the averager, which puts the CAL null
at code 12.24 on sample 10001 and 12.14 on sample 10002. Sample 10002 read
low at +20.5 uV, so its comparator threshold lies between +20.5 and
+172.3 uV at the averager, and its search returned code 11 instead of the
code just below the null. The cal bench's search rows allow such a
threshold up to 200 uV. The residual offset is under 0.27 uV at both codes.

The cal bench on samples 10001 and 10002 of seed 1 at typical (make
review-settle, doc/design_review.rst, section 3.4) found code 12 on both,
with offsets of -0.300 and +0.135 uV and gains of 25.92 and 26.03 dB.
Sample 10001 agrees with this run within 0.04 uV at the same code. Sample
10002 is read at code 12 there and at code 11 here. The gains differ by up
to 0.03 dB, and the cal bench reads 25 to 30 us after the mode change with
a preset, this bench 60 to 70 us after it without one.

The calibration sequence of sample 10001 up to the end of the offset
reading is shown below (scripts/plot_calibration.py with ``--until 3.12``,
from the calibration.txt of the same run). CAL is shaded.

.. image:: full_calibration_tt.png

6. Runs that failed
===================

The runs that failed or were stopped are listed here, with their cost.

- A proof run of the deck on a copy of the project outside the repository,
  with the waits of the logic shortened to 8, 4 and 3 periods and a majority
  of 2 of 3, and done_at set to the 225 us that the shortened sequence
  takes. Its first start ran with trtol 1 and was stopped after 2 minutes to
  add ``xtrtol``. The second finished the transient on samples 10001 and
  10002 (413 CPU seconds each), through every code change of a search,
  with DONE at 221 us after PGOOD. The run then failed on the sampled file,
  because the deck built the sample times from a vector of the transient
  plot after leaving it. The deck was corrected and the correction was
  checked on a small deck before the long run. Its figures are those of a
  shortened sequence and are not results.
- The first run of ``make full-cal`` on commit c3dc7ca. Sample 10001
  stopped with "timestep too small" at 432.5 us (409 CPU seconds) while the
  logic held code 0 (doc/failures.md, 23). A rerun of its deck to 432.6 us
  with every node saved reproduced the stop (479 CPU seconds). With the ramp
  bound from 0.80 VDD the same rerun passed 440 us (445 CPU seconds).
  Sample 10002 had passed the code-0 phase when it was stopped after
  31 CPU minutes, so that both samples could run again on the corrected
  fixture.

The following were not run: other corners, the 2 kOhm and 8 kOhm bridges,
nominal devices, and more samples. The channel fixture
(spice/fixture.spice) has bounded the ramp from 0.80 VDD as well since
commit 39ebbf7 (doc/failures.md, 29).
