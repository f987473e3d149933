# Design failures

Each entry is a failure met while the blocks were designed, with its cause and
the fix that is now in the schematic.

## 1. Servo: bridge common mode 254 mV low at the fast corner

The first servo drove the bottom sink straight from its error amplifier. The
amplifier output cannot fall below its own tail, about 1.2 V, while the sink
needs only about 0.8 V of gate voltage for 100 uA at the fast corner. The sink
went into triode and pulled the bridge down. A source follower now shifts the
sink gate one VGS below the amplifier output, and the common-mode error is
below 4 mV at every corner (servo_loop bench).

## 2. Servo: 44 deg phase margin

With the Miller capacitor alone the loop had 44 deg at the fast corner. The
bridge arms and the sense-node capacitance (bridge, modulator and input
capacitors) add a pole near 9 MHz. A 10 kOhm nulling resistor in series with
the 6 pF Miller capacitor gives a left-half-plane zero near 3 MHz, and the
margin is now 62 to 80 deg over corners and bridges (servo_loop bench).

## 3. Amplifier: 49 deg common-mode margin

The feedback pair's large devices put about 1.7 pF on their common source.
Above a few MHz this capacitance feeds the output common mode back with the
wrong sign, a right-half-plane zero near the CM crossover. A 1.2 pF capacitor
across the CMFB degeneration resistor cancels it, and the CM margin is 66 to
80 deg (amp_loop bench).

## 4. Amplifier: operating point only by source stepping

The amplifier's operating point does not converge by gmin stepping. ngspice
falls back to source stepping and finds the right point. No change was made.

## 5. Delay line: duty error of 2.6 to 5.3 ns with mismatch

The first delay line was the planned even chain of two current-starved
stages. It met every figure without mismatch, but three mismatch samples at
typical gave a rise-to-fall delay difference of 2.6 to 5.3 ns against the
1 ns that the demodulator allows, because separate NMOS and PMOS current
sources set the two edges. The line now resets one ramp on every input edge
and reads it with one detector and latch, so both edges share every device
(0.04 to 0.21 ns over three samples, delay_line bench).

## 6. Comparator: 59 uV systematic offset

A NAND set-reset latch loaded the two StrongARM outputs differently,
depending on its state. Inverter buffers now isolate the outputs, followed by
a NOR latch.

## 7. Comparator: kickback wiped out the decision at the slow corner

The floating StrongARM inputs saw only a few tens of fF through the offset
storage capacitors, and the latch kickback overwhelmed a 60 mV input. A 1 pF
capacitor on each second-stage output holds them.

## 8. Comparator bench: offsets rounded to 10 uV

ngspice control variables keep six digits, so node voltages near 1.95 V were
stored to 10 uV and a known +100 uV input read -80 uV. The bench now stores
differences from VREF.

## 9. Whole channel: no DC operating point

ngspice finds no operating point for the whole channel: gmin stepping,
source stepping and the transient operating point all fail. The offset
storage nodes of the preamplifier and the StrongARM latch float between
auto-zero phases, and the clock chain adds many high-gain stages. The channel
benches therefore start from a 2 us supply ramp with uic, with the averager
and the output low-pass preset to VREF, which is where they settle. The
noise bench, which needs an operating point, holds the signal path in one
phase with static sources and presets the floating nodes with .ic.

## 10. Whole channel: 11 s of CPU per chopping period

The first whole-channel run took about 11 s of CPU per chopping period. The
seven level shifters held 196 of the 427 devices, although five of them only
carry static code bits. CAL and CODE now use a plain cross-coupled shifter
(level_static, 10 devices), and the fast shifter is kept for CLK alone. A
period still costs 9 to 10 s (channel bench at typical, 220 us in 7.4 CPU
minutes), most of it in the clock path, whose slow ramp and pulse edges set
the time step. The benches are over the plan's CPU budget by this factor.

## 11. Channel: the averager loads the output low-pass

The averager's first resistor (0.95 MOhm) hung on the 88 kOhm output
low-pass, so above a few kHz the channel gain dropped by about 8% (0.7 dB):
the 5 kHz tone gain was 25.4 dB against a DC gain of 26.0 dB at typical. The
output low-pass is now 44 kOhm with 26 pF, the same pole with the 10 pF load,
and the averager starts with 5.5 MOhm and 3 pF, then 4.2 MOhm and 4 pF. The
avg_load bench gives a worst drop of 0.97, 0.75 and 1.27% from 1 to 40 kHz
at typical, slow and fast (`signoff sim ... avg_load`), and the channel bench
at typical gives 25.93 dB. The larger averager resistance lets the
preamplifier's input charge leave more offset on the averager: 2.7 uV at
most referred to the channel input, on six mismatch samples at typical
(comparator bench, charge_offset_uv).

## 12. Whole channel: time step too small

The first full sign-off run lost 8 of 39 transient runs to "timestep too
small", and a repeat of 15 cal runs at typical and slow lost 6 more, at
7.6 to 283 us. A simulator shunt (rshunt=1e10) did not cure it.

A Verilog-A probe that prints every Newton iteration showed the cause. The
kit's MOS models run through OSDI, which applies no voltage limiting and no
predictor, so each retry after a rejected time step starts from the last
iterate of the rejected attempt. Where one step spans a slow node that trips
a chain of fast stages (the ramp reaching the delay line's detector, the end
of its reset-pulse chain, the clock input edge), the iteration ran away to
hundreds of volts and then to NaN, and every shorter retry started from the
NaN. The fix has three parts.

- The channel fixture bounds the time step where such a trip can come
  (benches/step_guard.va, a bench element that carries no current): 0.2 ns
  for 4 ns after each clock edge, 0.5 ns while a code or mode input crosses
  its shifter, 2 ns while the ramp nears the detector (0.42 to 0.62 VDD),
  0.3 ns during the detector's steep rise (0.12 to 0.75 VDD), and 0.5 and
  0.3 ns while the last two stages of the reset-pulse chain switch. One run
  in about 16 still stopped at the end of the reset-pulse chain, where a
  retry from a state 0.15 ns later diverged, so the detector and the last
  chain stage get 0.1 ns steps between 0.35 and 0.65 VDD. A first set with
  wider windows cost 2.7 times the time points of a run. This set adds time
  points but little CPU, because the short steps converge in fewer
  iterations: 25 us of the channel at typical took 30.7 s, against 34.4 s
  with the clock bound alone, and the 0.1 ns steps add 5% (the channel bench
  at typical, 133 s against 127 s). With them, 18 of 18 cal runs at typical
  and slow (seeds 11 and 12, three bridges) finished.
- The delay line's latch keeper now acts through 0.95 MOhm of rhigh with a
  75 fF hold capacitor, where a keeper gate fought the pass gate and the
  iteration cycled between the latch's two states. phase_gen's weak
  cross-coupled pairs, another regenerative loop on the same path, are gone.
- Every step that a bench makes has an edge: code and mode through 2 kOhm
  and 2 pF in the fixture, the cal signal through 1 kOhm and 5 pF, and the
  averager preset and start-up clamps as conductances that ramp with their
  control instead of ideal switches. XSPICE switches were not used because
  ngspice cuts trtol to 1 when they are present.

After the resize of the modulator, the averager and the output low-pass, the
cal bench ran at eight further mismatch samples (seed 4) at each of typical,
slow and fast, at 4.3 kOhm, on the cells of commit 76a52b5 with the
amplifier and modulator extracted. All 24 runs
finished, none stopped by ngspice, with offsets of at most 1.80, 1.98 and
3.13 uV and found codes 11 to 12, 9 to 10 and 13 to 14 at the three corners.
An earlier attempt at the same count, started beside other jobs with a load
near 50, lost 19 runs to the sign-off's 30-minute time-out. Those were
time-outs of a starved machine, not simulator stops, and the count above was
made on a quiet one.

## 13. Whole channel: demodulator edge 8 ns early

The same probe showed that the delay line's output switched up to 8.6 ns
before its latch enable, at typical with code 12 (DL at 102 ns, T at 111 ns
after the clock edge). A rejected 9 ns step had flipped the weak latch, and
the retry started from the flipped state and stayed there, so the channel's
effective delay depended on the step history. The delay_line bench was not
affected because it limits the step to 2 ns. With the step bound of entry 12
the latch follows T within 0.3 ns. Every channel figure before this fix,
including the found codes and offsets in the earlier results, carried this
error.

## 14. cal bench: offset at code 12 read in the tail of a signal step

The cal bench gave 35 to 37 uV at code 12 on every sample and corner, with
the nominal devices too, while the null-code sweep in normal mode read
-2.45 uV at every code from 8 to 22 on nominal devices (both with the
simulator shunt of entry 16). benches/step_tail.sp (make review-tail),
which repeats the cal bench's normal-mode steps with three 9 us blocks each
(typical, nominal devices), showed the cause: the code-12 step followed the
-10 mV step, and after a 10 mV step the blocks read -371, -37 and -6.5 uV
against -2.45 uV settled, although each block presets the averager. The
code-12 figure was the second block of that tail. The bench now reads both
offsets before the signal steps (found code, then code 12), gives the first
step after CAL three blocks, and takes the gain from the +-10 mV steps last;
two blocks leave the gain 0.04 dB low.

## 15. comparator bench: time step too small at a clock edge

The comparator bench at fast stopped with "timestep too small" at 140 us of
its first 300 us settling run, at the start of a CLK edge, in the first
full sign-off run with the cal bench of entry 14. Its preamplifier and
StrongARM switch on the CLK and AZ edges as the channel's clock path does,
so the cause is the one of entry 12. The bench now holds the same step
bound, 0.2 ns for 4 ns after each CLK and AZ edge. With it the bench
finished at typical (nominal and three samples), slow and fast, with the
same offsets at typical as before.

## 16. Channel benches: the simulator shunt moved the offset

The channel fixture carried rshunt=1e10 (100 pS from every node to ground),
added while runs stopped on time-step failures. It did not cure those
(entry 12), and it was a bench artefact of its own: the cal bench on nominal
devices at typical gave -2.567 uV with it and -0.101 uV without it, the
same commit otherwise (the .ci/run of commit 460c315 and a full
`signoff run` of that commit with the shunt removed). In that run every
simulator run finished, the offsets fell from 1.3 to 6.5 uV to 0.15 to
1.8 uV, and the run took 122 CPU minutes against 135. The fixture no longer
sets rshunt.

## 17. cal bench: first decision wrong after start-up

The cal bench starts its first trial (code 16) 10 us after the supply ramp.
In the .ci/run of commit 460c315, 11 of 18 runs split the three decisions
of that trial, and one (fast, sample 1) kept the bit on a majority of high
decisions at a CAL output of -79 uV. Printing each decision showed that the
first decision after start-up is the wrong one: at typical on nominal
devices it came high at -348 uV of CAL output and the next two low, and the
same with the trial 20 us after the ramp. With 30 us all three were right at
typical, but two of three runs at slow (nominal and two samples) still had
one high decision at -1.5 and -1.9 mV. With the first trial at 10 us and four
decisions printed, slow gave the first one high in two of three runs and
every later one right. The first trial now takes four decisions and drops
the first; the later trials, whose three decisions agreed in every run of
that .ci/run, keep three. The search logic on the chip takes a majority of
32 decisions a bit after power-good, where one wrong decision counts once.

## 18. Channel: extracted blocks cost half again the CPU

Magic writes every finger of a drawn transistor as its own device: the drawn
amplifier came out with 145 transistors against 21 in the schematic, and the
input modulator with 216 against 16. With the extracted amplifier alone, the
channel bench at typical took 207 s of CPU against 137 s on the schematic,
which would have put the cal runs far over their share. scripts/merge_fingers.py
now joins fingers that share gate, bulk, length and the pair of source and
drain nets into one device with ng fingers, sums their widths and junction
areas per net, drops the shorted dummies and keeps every extracted
capacitor. The channel simulates that netlist (layout/extract.toml, then
the merge). The 5 kHz tone gain was 25.9384 dB with the fingers apart and
25.9386 dB merged, and a 25 us channel run took 34.5 s with both blocks
extracted and merged against 35.1 s on the schematics (typical, one thread,
quiet machine).

## 19. null_sweep: division by zero on a flat sweep

In review-normal at typical on the cells of commit 9bef45e (extracted
channel with the shields), the normal-mode sweep at 2 kOhm read 0 uV at two
neighbouring codes, and the interpolation of the null
divided by their zero difference, so ngspice reported an error and the
sign-off voided the run. Two equal readings at zero now put the null
midway between their codes.

## 20. Planted servo fault no longer caught

The first planted circuit fault ties the servo's Miller capacitor past its
10 kOhm nulling resistor. It failed servo_pm in an earlier trial (44.65 deg
at typical), but in the fault run of `signoff run` on commit c91b02f the
servo kept 48.7 to 52.5 deg against the 45 deg limit, so no item failed. It
stays as a listed miss in signoff/pending, and a second fault, the Miller
capacitor drawn 20 um square instead of 63 um, takes the loop down to 14.9
to 22.5 deg.

## 21. Input modulator: clock track beside one internal node

In the first drawing of chopper_in the M track lay next to MIN, so the
extracted netlist of commit 76a52b5 coupled 19.7 fF from M into MIN against
10.4 fF into MIP, a differential charge at every clock edge. A VSS shield
track now runs between MIN and the clock tracks and a second one below MIP,
so each clock track couples into both nodes alike to within 0.02 fF
(commit 1a7fabe, finding L1 of doc/design_review.rst).

## 22. Channel benches: the averager preset lost in the supply ramp

The supply bench read the averager outputs at 1.41 V at 30 us, 0.5 V below
the output common mode, at typical and at every crossing. A 60 us waveform
at typical (the supply deck of commit 577de99) showed the preset of the
fixture lost within 100 ns: the preamplifier's input PMOS drains clamp the
averager outputs to its unpowered n-well during the ramp. The shift is
common mode only and the cal bench presets the averager after start-up, so
no circuit changed. The fixture says so, and the search logic must wait
about 100 us after power-good (finding A1 of doc/design_review.rst).

## 23. Full calibration: time step too small at code 0

The first run of the full_cal bench (commit c3dc7ca, typical, sample 10001
of seed 1) stopped with "timestep too small" at 432.5 us, 43 ns after a
falling clock edge, while the search logic still held code 0 after PGOOD. A
rerun of that deck to the same point, saving every node, showed the delay
line's ramp falling at about 75 mV/ns. At code 0 it charges only its fixed
131 um2 of cap_cmim, against 527 um2 at code 12, so it falls four times as
fast. The last accepted step (4.9 ns) ended at 0.66 VDD, above the ramp
bound (0.42 to 0.62 VDD), with the detector output already at 0.05 V, and
the next step spanned the detector's trip, the failure of entry 12. The
sign-off's channel benches run at code 8 or above and the review sweeps
start at code 2, so none had met code 0. The top cell's fixture
(spice/fixture_top.spice) now bounds the ramp step from 0.80 VDD down, and
the same rerun then passed 440 us. The channel fixture kept 0.62 VDD until
entry 29.

## 24. Model: calibration null 0.4 codes early

The first model with its block parameters (scripts/model_params.py at
commit 8e5fc75, typical) put the calibration-mode null at code 12.03, while
the agree deck on transistors read it at 12.43, so the model read about
5.8 uV low at every code and the agreement ratio was 1.27 against its limit
of 1. A waveform of the whole channel in CAL at code 12 (30 us, nominal
devices) gave the shaper's spike a median of 111.8 ns after the M edge,
against 109.7 ns for the cascade of the fitted blocks. Two causes were found.
The modulator run used a 10 ns step bound, which cut the kick's tail. At
2 ns its median moved from 12.85 to 13.35 ns, as in the channel. The
second-order fit of the amplifier's step also missed a pole-zero doublet of
the Miller stage, and a fit with a zero and a third pole brought the misfit
from 0.56% to 0.03% and the cascade's median 0.7 ns later. With both
changes (commit 03cb776) the null lies at 12.29 and the worst error is
0.45 of the limit.

## 25. delay_line bench: 96 CPU seconds a corner

The delay_line bench ran 32 separate transients at a fixed 2 ns step and
took 96 CPU s a corner, 4.8 CPU minutes of the sign-off. It now runs one
continuous transient with one clock period per code, set between edges,
under the fixture's time-step bounds, and takes 43 s at typical. Its figures
at typical moved by at most 0.03 ns (duty error 0.13 against 0.11 ns).

## 26. noise, amp_loop, avg_load: operating point only through fallbacks

With auto-zero open the preamplifier's second-stage gates and outputs have
no DC path, so the DC matrix of noise and avg_load was singular, and the .ic
on those nodes did not hold them. ngspice fell back to a 10 us transient
operating point, which left the averager outputs near 0.13 V and the
preamplifier's input pair off, so .noise and .ac ran at a wrong bias point.
The OSDI models also have no voltage limiting, so Newton from zero ran away
in the bias chain and in the loops of the amplifier, servo and
preamplifier, which alone sent amp_loop to source stepping. The benches now
tie those storage nodes to VREF through noiseless 1 GOhm resistors, which
hold them within 0.1 mV against the switch leakage at 85 C, and preset 2 to
15 nodes with .nodeset values from the typical operating point, written
against VDD or VREF. Every operating point of the three benches converges
directly at tt, slow and fast. No figure moved by more than 0.02 points of
averager load, and the noise density by less than 0.001 nV/rtHz
(`signoff sim` of each bench before and after, at the three corners).

## 27. Offset and CMRR benches: the mean of a period read wrong

On a mismatch sample the DDA's own offset is DC at its output, the
demodulator turns it into a 200 kHz square wave, and the output low-pass
passes most of it: 33 mV peak to peak at the output of sample 10001 of
seed 1 at typical, 6.4 mV on 10002. The cal, null_sweep, step_tail and cmrr
benches read the output as `meas tran avg` over one period, and that read
was wrong in three ways.

- `meas avg` does not interpolate a window edge that falls between two time
  points, which cost about 1% of the ripple. The cal bench's 9 us blocks
  put the window start at a new place every time, so its one-period
  readings jumped by 5 to 12 uV (input-referred) from block to block, and
  one run of the .ci/run of be9f3f0 read code 12 twice as +2.21 and
  0.30 uV.
- Its result keeps seven digits, 1 uV at an output near 2 V, which is
  0.05 uV at the input. The offsets of that .ci/run are all multiples of
  it.
- With stops at both edges it still read some blocks off. In a
  review-settle run with `meas avg`, the held readings of sample 10001
  read 1.13 to 1.15 uV low in 7 of 30 blocks and 4.8 and 9.3 uV low in two
  more, and those of sample 10002 0.22 and 0.65 uV high in the same
  blocks, about 7e-4 of each sample's ripple. The trapezoid over the
  points between the same stops, in the run that replaced it, kept every
  held block within 0.021 uV. With a breakpoint instead of a
  stop at the end, it also ran on past the window's end on a small deck.

The averager preset, applied every 9 us, also landed at a new clock phase
each time and left a residue on the averager's first node that followed
that phase, and `alter` set each preset level to six digits, 10 uV near
1.96 V.

Every mean of the output is now the trapezoid over the simulator's own
points between two stops at the window edges, computed in the bench, with
the difference and the common mode taken apart. Blocks are two periods long
with every edge 1.99 us after a rising CLK edge, and a preset closes at a
block edge and opens 0.3 us later, where the ripple on the averager's first
node crosses its mean. Preset levels are set as a difference from a round
base. The full calibration writes its output difference, and
scripts/measure.py reads its offset and gain from it.

The figures that came from the old reading were, in the .ci/run of 8b598b9:
residual offsets of 0.70, 2.21 and 2.21 uV at typical, 1.17, 0.25 and
0.51 uV at slow and 1.60, 2.65 and 1.89 uV at fast (4.3 kOhm), 0.55, 2.31
and 1.05 uV at 2 kOhm and 0.91, 2.27 and 2.46 uV at 8 kOhm, and a CMRR with
mismatch of 94.2, 96.3 and 99.3 dB. review-mismatch gave a normal-mode
scatter of 2.25 to 11.5 uV over codes 8 to 22, review-clock +0.90 and
+1.01 uV against -1.36 and -0.91 uV, and the full calibration -0.106 and
+0.057 uV. The figures that replace them are in the README, section 3, and
doc/design_review.rst, sections 3.4 and 4.

## 28. cal bench: the search started before the channel settled

The cal bench read its first trial (code 16) over 5 to 10 us, while the
channel still settled from the supply ramp. The preamplifier's input drains
pull the averager low during the ramp (entry 22), and the averager then
recharges for some 50 us. In a 100 us diagnostic run of the channel in CAL
at code 16 (typical, nominal devices, no preset; its deck is not kept) that
recovery moved VREF by 1.7 mV with a time constant near 40 us, and the CAL
output of the first period read 290 uV off its settled value. The first preset of the
averager then took that reading, so the first decisions could go either way.
With seed 777 at fast, sample 3 read +7 uV at trial 16 against -246 uV
settled, kept the bit and returned code 16 beside a CAL null at 14.86
(make review-early-start, doc/design_review.rst, section 3.4).

The bench now presets the averager to 0.595 VDD, the output common mode,
from 2.2 to 2.5 us, right after the supply ramp. In diagnostic runs of the
same kind on samples 10001 and 10002 of seed 1 at every corner, VREF and the
CAL output then settled within about 20 us, to 2.4 uV at slow, and the first trial is read over 21.99 to
26.99 us, 5 us later than the first block's end before, which costs about
6 CPU seconds a run against the 50 us that waiting would cost. With this
start seed 777 returned codes 9 to 10 at slow and 13 to 14 at fast, within
0.34 to 1.20 codes below each CAL null (make review-seed). The search rows bound the
found code against the CAL outputs read at it and at the next code after
the search, and the early start fails them with 245.6 uV against 200 uV.

## 29. Channel: time step too small in a long tone at slow

A 1.2 ms tone through the channel at slow stopped on mismatch sample 10002
of seed 1 with "Timestep too small" at 1.0576 ms, trouble with node
xfix.ibias. Its deck, run again with more nodes saved, stopped at the same
time after the same 131174 points. IBIAS was a bare gate node fed by the
fixture's ideal 10 uA source, so it was suspected first, and the bias cell
got 2 pF of cap_cmim from IBIAS to VSS (CB), which a bias input on a chip
has anyway against the reference's noise and the kickback through the
mirror. The same deck then ran through, but the next make thd run stopped
sample 10001 at slow at 1.0876 ms, again naming xfix.ibias, so the capacitor
had only moved the time points.

Every saved node was quiet at the stop: IBIAS held 1.11475 V and the bias
outputs moved by less than 0.1 mV. The named node is the first one that
ngspice checks, and it fails when the whole iterate has run away, as in
entry 12. The stop came 100.9 ns after a falling clock edge, where the delay
line's ramp had just fallen through 0.62 VDD (1.869 V at 3.0 V) at 15 mV/ns
after a step of 20 ns. The ramp's step bound acted only between 0.42 and
0.62 VDD, so a step that began just above 0.62 VDD was free to run 20 ns,
past the detector's threshold, and the detector, the latch and the phase
drivers all switched inside one step, which is the runaway of entry 12.
It is the stop of entry 23, met there at code 0 with a fast ramp and met
here at code 12 with a long unbounded step. The short CI benches seldom put
a time point there, and at slow the ramp's last unbounded step is longest.

The channel fixture now bounds the step to 2 ns from 0.8 VDD down to
0.42 VDD, as the top cell's fixture has since entry 23, so the ramp enters
the bound at least 0.18 VDD (about 36 ns at slow) before the threshold. The
two runs of make thd on commit 39ebbf7 finished every tone, both samples at
slow included. The 2 pF on IBIAS stays as the input's decoupling.

CB also changed the mismatch samples. The kit's mismatch draws depend on
the device list, which CB extends in the first cell, and the DDA output offset of sample 10001 of seed 1
at typical went from +31.5 to +5.9 mV and that of 10002 from -6.2 to
+13.8 mV, so figures of a sample number before and after commit 2c8e9aa
belong to different parts.

## 30. Channel: THD on transistors 27 dB worse than the model

A 1 kHz tone of 20 mV peak through the whole channel at code 12 (the tone
bench of make thd on the circuits of 66e3cd9, read over 0.2 to 1.2 ms) gave
HD3 of -80.9 and -83.4 dBc on mismatch samples 10001 and 10002 at typical,
against -110 dBc from the model, whose only odd term was the amplifier's
cubic from its DC sweep (k3 = -0.032 /V2). The channel was taken apart with
these runs on the same circuits, at typical on nominal devices (their decks
are not kept):

| Run | HD2 (dBc) | HD3 (dBc) | HD5 (dBc) |
|---|---|---|---|
| whole channel, 0.2 to 1.2 ms | -104.3 | -82.9 | -93.6 |
| whole channel, 2.2 ms run read over 1.2 to 2.2 ms | -116.6 | -82.7 | -91.7 |
| averager driven from VREF, so that it does not load the output | -115.7 | -87.4 | -124.5 |
| averager of ideal resistors and capacitors of the same values | -109.0 | -83.2 | -92.7 |
| ideal averager and ideal demodulator switches (1 kOhm) | -107.5 | -83.7 | -92.6 |
| preamplifier held in auto-zero, its inputs open | -87.6 | -83.7 | -92.7 |
| preamplifier inputs on VREF, the averager's far end open | -87.7 | -83.9 | -91.5 |

Chopped DC levels from -25 to +25 mV through the bridge, modulator,
amplifier, shaper, demodulator and output low-pass (no averager), read per
period, gave a static HD3 at 20 mV of -85.7 dBc at the output, -86.4 dBc
from the shaper output demodulated at the same delay, -86.2 dBc with ideal
switches for the demodulator, and -92.3 dBc from the amplifier output
demodulated at the same delay. The amplifier's DC sweep alone gives
-110 dBc. So the main term is the amplifier's settling after each chopping
edge, where its input steps by twice the signal (40 mV at 20 mV peak) and its
pairs leave their linear range until the feedback catches up. Its
demodulated area grows less than linearly with the step, and the shaper
carries that settling to the demodulator. It belongs to the technique: in
a chopper the amplifier settles from a full signal step twice a period.

The model now takes its cubic term from such a block run
(benches/model/chop.sp, eleven chopped levels demodulated at the delay of
code 12, about 50 CPU seconds), and gives -87.2 dBc at typical against
-87.4 dBc for the channel without the averager's load. The amp_half_feedback_tail fault still moves the model's THD,
to -48.7 dBc at typical.

The averager's load on the output adds the rest, about 4 to 5 dB of HD3 and
an HD5 near -92 dBc. Taken from the period means of the two runs, the
added HD3 lies 84 to 97 deg from the phase of a static term, so it has
memory, unlike the static term. The averager is linear on its own (a 1 kHz tone of 0.2 V from
ideal sources into it gave no harmonic above -176 dBc of its current), the
ideal averager gives the same distortion, and so does the averager with its
far end open, so neither the preamplifier's switched input nor the
averager's resistors cause it, and ideal demodulator switches leave it as
it is. The 2.2 ms run reads the same HD3 as the 1.2 ms run, so it is not a
start-up transient in the window either (the HD2 near -104 dBc of the
shorter run was one). How a linear load of some
10 nA on each output raises the odd harmonics was not found. The model
therefore stays 4.2 to 5.2 dB better than the transistors at typical and
fast and 2.1 to 3.4 dB worse at slow (make thd on 39ebbf7 against the thd
bench of the .ci/run of c0c22c8). The three attempts are recorded in
doc/design_review.rst (finding 24).

## 31. Averager: lower pole under the calibration's 3.2 kHz

The calibration waits 64 periods (320 us) a bit, which the design takes as
6.6 averager time constants at a slow-corner pole of 3.2 kHz. Each section
of the drawn averager alone sits near that figure, but the two sections
load each other, so the ladder's lower pole is 2.83, 1.78 and 4.75 kHz at
typical, slow and fast (averager bench on the extracted block,
signoff/averager.toml), and the wait is 3.6 time constants at slow. The
search rows still find the null within the comparator's budget. Three
sizings were tried on the schematic with the same bench:

1. As drawn (R1 5.7 MOhm, C1 3 pF, R2 4.4 MOhm, C2 4 pF): 2.84 and 1.79 kHz
   at typical and slow.
2. C1 39.1 um and C2 36.5 um square, R2 with 68 bends: 4.13 and 2.62 kHz.
3. C1 30 um and C2 31.6 um square, R2 63.5 um with 70 bends: 5.43, 3.46
   and 8.99 kHz, which meets the row. Its ripple at 200 kHz reaches the
   comparator 2.6 times larger (AC response of the ladder at typical), so
   the worst sample of the cal runs (13.6 mV of ripple at fast) would put
   about 150 uV on the comparator's input beside its own offset of up to
   83 uV, over the 200 uV budget, and kT/C on C2 rises to 52 uV.

Within the other limits of the block, no two-section ladder meets the
row. With the output capacitor at 4 pF or more (kT/C of 32 uV), R1 at 0.64
of its value or more (2% load on the output low-pass at fast) and the
ripple attenuation at 200 kHz no worse than 1.84 times the present one
(ripple and comparator offset within 200 uV), the best lower pole is 1.45
times the present one, about 2.6 kHz at slow. The row stays unmet in
signoff/pending; a longer wait would break the 4 ms of cal_time.

## 32. Channel: the extracted averager cost a sixth of the channel's time

Magic writes each of the averager's 106 rhigh segments as its own device,
and the kit's rhigh is an r3_cmc device with a thermal node, so the
extracted averager added 778 equations to the channel's 2537. With the
six new blocks extracted as they are, the channel bench at typical took
188 s against 154 s with the averager as its schematic, and 144 s with
only the amplifier and the modulator drawn (one thread each, three runs
side by side). scripts/merge_series.py now joins each chain of unbent
rhigh segments into one device of the summed length, moves the
capacitance of every joint to the chain's ends by its place along the
chain, and drops shorted dummies. The merged device lacks the contact ends
of the joints, 0.08% of the averager's resistance at typical (an operating
point of 30 segments against one device of their length).

The drawn blocks still cost the channel about a fifth of its time, because
ngspice loads every capacitor in every iteration however small it is.
merge_series.py therefore also drops wiring capacitors under 0.1 fF: 610
of the 1271 left in the seven blocks, holding 19 fF of the 5.4 pF that
Magic finds. A 30 us channel run took 43 to 48 s with them and 38 to 44 s
without them, as much as with only the amplifier and the modulator drawn
(37.6 to 43.2 s; three runs of each, four side by side). The modulator
keeps all of its capacitors, whose clock couplings into MIN and MIP are
matched to 0.02 fF. The channel tone at typical read 25.9319 dB with and
without the small capacitors, and 25.9313 dB before the series merge. The
cal bench at typical on nominal devices found code 12 in both, with the
CAL null at 12.52208 and 12.52225, the offset at code 12 at 0.0046 and
0.0043 uV and the gain at 25.99025 and 25.99024 dB (with and without), in
414 and 372 CPU seconds.

## 33. Model: the two-pole fit missed the drawn averager by 25%

With the averager drawn, the .ci/run of 20d9438 failed cal_time and
model_agreement: scripts/model_params.py fits the averager's response from
10 Hz to 10 MHz with two real poles and stops above a misfit of 1%, and the
extracted block missed by 25%. Above about 40 kHz its phase fell behind the
fit's, by 4 degrees at 200 kHz, as from a right-half-plane zero near
2.6 MHz. The extraction had 14.6 fF from MP to OUTN and 12.6 fF from MN to
OUTP, which feed each half's middle node forward to the other half's
output, and so inverted. Most of it came from two places: the M3 risers of
MP and OUTN (and of MN and OUTP) ran side by side for about 100 um, 0.9 um
apart, and in the channel between the third and fourth capacitor rows the
OUTN bus lay beside the MP bus, whose twin pair had no such neighbour, so
the halves differed by 2 fF. Moving the four couplings to VSS in a copy of
the netlist brought the misfit up to 200 kHz from 1.06% to 0.12%.

The layout now has a VSS M3 shield between the risers of the two halves
and an M4 one between each input line and the other half's middle line,
and the channel's buses lie beside a bus of their own half or their twin
only. MP to OUTN fell to 8.3 fF and MN to OUTP to 8.1 fF, and the P to N
difference of the poles from 0.20% to 0.011% at typical. The rest comes
from the interleaved resistor segments, whose halves run in opposite
directions so that the block mirrors, and stays. The model steps the
averager once per half period, so it holds nothing above the chopping
frequency, and the fit now takes the band up to 200 kHz only, where it
misses the drawn averager by 0.5% (two poles at 2.78 and 23.3 kHz at
typical, against 2.86 and 21.3 kHz from the whole sweep before the
change).

## 34. Bench: a stop at a window edge never fired after a resume

In the .ci/run of 3c52eb4 the cal run at typical with the 8 kOhm bridge
and mismatch sample 1 took 25 minutes and then quit on its window check:
its stop at 131.99 us never fired, and it ran on to the end of its
transient at 2 ms. The run had stepped at its largest step of 100 ns from
a point 3.96 ps short of the 100 ns grid through the edge, and reached
131.98999604 us. On a resume ngspice drops every breakpoint that lies
within 5e-5 of the largest step (5 ps) after the present time point, so
the edge's breakpoint went, the step was not cut to it, and `stop when
time = 131.99u` found no point equal to its time. A test deck of one RC
showed the same after a resume at 4 ps and not at 6 ps, and on a first
run not at all; `.options minbreak` and an `option` in the control block
did not change it. With some 1,300 window edges in a .ci/run, each with
a chance of about 5 ps in 100 ns, about one run in fifteen meets it; the
averager's new layout moved this run's steps onto it.

Each stop in the benches that read windows (cal, cmrr, psrr, step_tail,
null_sweep, agree) now has a second stop, `stop when time >` the same
time, which fires on the first point past it, and `delete all` after the
resume clears both, since a stop stays armed once it has fired. A window
edge that was passed so is taken at the point before it, which lies within
5 ps, and the window check allows each edge 5 ps from its time instead of
1 ps. Over 5 us that moves a mean by at most 2e-6 of the ripple, under 2 nV
at the input. A first try with the second stop 6 ps before the edge stopped
5.4 ps early wherever that stop was written out in full, because such a
stop sets a breakpoint of its own, and `$&` writes a time with six digits
only, which put the second stop of every window edge on the edge itself.
The copy of the failed run with the second stops finished in the normal
time, its passed edge taken 3.96 ps early.
