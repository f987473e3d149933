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

The averager's first resistor (0.95 MOhm) hangs on the 88 kOhm output
low-pass, so above a few kHz the channel gain drops by about 8% (0.7 dB):
the 5 kHz tone gain is 25.5 dB against a DC gain of 26.0 dB at typical. It
is not fixed yet. A larger first averager resistor, with the capacitors
swapped between the two poles, would cut the loss to about 2%.

## 12. Whole channel: time step too small at clock edges

The first full sign-off run lost runs at the fast corner, and with trtol=1
at every corner, to "timestep too small" at CLK edges (channel, bw, cal,
cmrr). The floating offset-storage and latch nodes leave the matrix nearly
singular while the clock path switches. The channel benches now set
rshunt=1e10, 100 pS from every node to ground, which let the channel bench
run to 160 us at typical and at the fast corner. It is not a cure: the last
sign-off run still lost 8 of 39 transient runs in the same way (listed in
signoff/pending), and the shunt moved the nominal calibrated offset at
typical from +0.05 uV to -2.5 uV, so the offset figures carry a bench
artefact of that size. A proper fix is open.
