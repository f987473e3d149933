* ---------------------------------------------------------------------------
* fixture.spice   catchop_analog as every channel bench drives it
* ---------------------------------------------------------------------------
* IBIAS from a 10 uA source, CLK at VDDD level through 200 Ohm with 2 ns edges,
* CODE and CAL from VDDD-level sources set by parameters, the bridge fixture
* with its differential signal v(SIG) and common-mode signal v(CM), and 10 pF
* on each output. VDD and VDDD
* come from the bench, so that it can ramp them or measure their current. The
* bridge current is measured by VBRT. CLK is high for clkhigh, measured at
* mid-swing; a bench can move it with a later .param clkhigh.
*
* The full channel has no DC operating point that ngspice finds reliably (the
* output offset storage of the preamplifier floats between auto-zero phases),
* so benches start from a 2 us supply ramp with uic. The averager is the one
* slow state, so its nodes and the output low-pass start at VREF below. The
* averager's outputs do not keep it: the preamplifier's input PMOS drains
* clamp them to its unpowered n-well in the first 100 ns, and they recharge
* toward the output common mode with time constants near 17 us (1.41 V at
* 30 us at typical). That is common mode only, and the cal bench presets the
* averager again after start-up. The benches must name this instance xfix and
* its outputs outp and outn.

.param clkhigh=2.5u
.param bound_input=0.5n bound_ramp=2n bound_trip=0.3n bound_slow=0.5n bound_edge=0.3n bound_steep=0.1n

.subckt fixture SIG CM VDD VDDD OUTP OUTN DEC code=12 rbridge=4.3k cal=0 noisy=1

* bias and clock
IB    VDD ibias 10u
VCLK  clks 0 pulse(0 {vddd} 0 2n 2n {clkhigh-2n} 5u)
RCLK  clks clk 200

* delay code and mode, each through 2 kOhm and 2 pF so that a step made by
* alter reaches the level shifters as a 4 ns edge
VCAL  cals  0 {vddd*cal}
VC0   code0s 0 {vddd*(code - 2*floor(code/2))}
VC1   code1s 0 {vddd*(floor(code/2) - 2*floor(code/4))}
VC2   code2s 0 {vddd*(floor(code/4) - 2*floor(code/8))}
VC3   code3s 0 {vddd*(floor(code/8) - 2*floor(code/16))}
VC4   code4s 0 {vddd*floor(code/16)}
RCAL  cals   calin 2k
RC0   code0s code0 2k
RC1   code1s code1 2k
RC2   code2s code2 2k
RC3   code3s code3 2k
RC4   code4s code4 2k
CCAL  calin 0 2p
CC0   code0 0 2p
CC1   code1 0 2p
CC2   code2 0 2p
CC3   code3 0 2p
CC4   code4 0 2p

* bridge and channel
xbridge brtb brb inp inn SIG CM bridge rbridge={rbridge} noisy={noisy}
VBRT  brt brtb 0
xdut  VDD 0 VDDD ibias clk calin code0 code1 code2 code3 code4 brt brb inp inn OUTP OUTN DEC catchop_analog
CLP   OUTP 0 10p
CLN   OUTN 0 10p

* time-step bounds where a node trips a chain of fast stages: 4 ns after each
* clock edge, the code and mode inputs, the ramp nearing the delay line's
* detector, the detector's rise, and the last two slow stages of the delay
* line's reset-pulse chain, with 0.1 ns steps across the steepest part of the
* last two. The ramp's bound starts at 0.8 VDD, so that a step of up to
* 20 ns cannot carry it past the detector's threshold (doc/failures.md, 29).
NCLK  clk            VDDD step_clock
NCAL  calin          VDDD step_input
NC0   code0          VDDD step_input
NC1   code1          VDDD step_input
NC2   code2          VDDD step_input
NC3   code3          VDDD step_input
NC4   code4          VDDD step_input
NRAMP xdut.xdelay.r  VDD  step_ramp
NTRIP xdut.xdelay.t1 VDD  step_trip
NSLOW xdut.xdelay.h3 VDD  step_slow
NEDGE xdut.xdelay.h4 VDD  step_edge
NSTP1 xdut.xdelay.t1 VDD  step_steep
NSTP2 xdut.xdelay.h4 VDD  step_steep
.model step_clock step_guard low=1 high=1 bound=0.2n period=5u delay={clkhigh} window=4n
.model step_input step_guard low=0.05 high=0.95 bound={bound_input}
.model step_ramp  step_guard low=0.42 high=0.8  bound={bound_ramp}
.model step_trip  step_guard low=0.12 high=0.75 bound={bound_trip}
.model step_slow  step_guard low=0.2  high=0.8  bound={bound_slow}
.model step_edge  step_guard low=0.1  high=0.97 bound={bound_edge}
.model step_steep step_guard low=0.35 high=0.65 bound={bound_steep}

* precharge of the averager and the output low-pass to VREF in the first
* 10 ns, while the supplies are still below 20 mV. uic starts the inner plate
* of every cap_cmim, behind the model's 55 mOhm, at 0 V whatever the .ic on
* its labelled net, and the extracted netlists give those plates no name.
BPC1  xdut.xavg.mp 0 i = (v(xdut.xavg.mp) - {0.591*vdd})*max(0, 1 - time/10n)
BPC2  xdut.vap     0 i = (v(xdut.vap) - {0.591*vdd})*max(0, 1 - time/10n)
BPC3  xdut.xavg.mn 0 i = (v(xdut.xavg.mn) - {0.591*vdd})*max(0, 1 - time/10n)
BPC4  xdut.van     0 i = (v(xdut.van) - {0.591*vdd})*max(0, 1 - time/10n)
BPC5  OUTP         0 i = (v(OUTP) - {0.591*vdd})*max(0, 1 - time/10n)
BPC6  OUTN         0 i = (v(OUTN) - {0.591*vdd})*max(0, 1 - time/10n)
.ends fixture

.ic v(xfix.xdut.xavg.mp)={0.591*vdd} v(xfix.xdut.vap)={0.591*vdd} v(xfix.xdut.xavg.mn)={0.591*vdd}
+ v(xfix.xdut.van)={0.591*vdd} v(outp)={0.591*vdd} v(outn)={0.591*vdd}

* simulator options of every channel bench; no rshunt, whose 100 pS on every
* node moved the calibrated offset by -2.47 uV (doc/failures.md, 16)
.options method=gear reltol=1e-4
