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
* slow state, so its nodes, the output low-pass and the inner plates of their
* capacitors start at VREF below. The benches must name this instance xfix and
* its outputs outp and outn.

.param clkhigh=2.5u

.subckt fixture SIG CM VDD VDDD OUTP OUTN DEC code=12 rbridge=4.3k cal=0 noisy=1

* bias and clock
IB    VDD ibias 10u
VCLK  clks 0 pulse(0 {vddd} 0 2n 2n {clkhigh-2n} 5u)
RCLK  clks clk 200

* delay code and mode
VCAL  calin 0 {vddd*cal}
VC0   code0 0 {vddd*(code - 2*floor(code/2))}
VC1   code1 0 {vddd*(floor(code/2) - 2*floor(code/4))}
VC2   code2 0 {vddd*(floor(code/4) - 2*floor(code/8))}
VC3   code3 0 {vddd*(floor(code/8) - 2*floor(code/16))}
VC4   code4 0 {vddd*floor(code/16)}

* bridge and channel
xbridge brtb brb inp inn SIG CM bridge rbridge={rbridge} noisy={noisy}
VBRT  brt brtb 0
xdut  VDD 0 VDDD ibias clk calin code0 code1 code2 code3 code4 brt brb inp inn OUTP OUTN DEC catchop_analog
CLP   OUTP 0 10p
CLN   OUTN 0 10p
.ends fixture

.ic v(xfix.xdut.xavg.mp)={0.591*vdd} v(xfix.xdut.xavg.xc1.1)={0.591*vdd} v(xfix.xdut.xavg.xc2.1)={0.591*vdd}
+ v(xfix.xdut.vap)={0.591*vdd} v(xfix.xdut.xavg.xc3.1)={0.591*vdd}
+ v(xfix.xdut.xavg.mn)={0.591*vdd} v(xfix.xdut.xavg.xc4.1)={0.591*vdd} v(xfix.xdut.xavg.xc5.1)={0.591*vdd}
+ v(xfix.xdut.van)={0.591*vdd} v(xfix.xdut.xavg.xc6.1)={0.591*vdd}
+ v(outp)={0.591*vdd} v(xfix.xdut.xlpf.xc1.1)={0.591*vdd}
+ v(outn)={0.591*vdd} v(xfix.xdut.xlpf.xc2.1)={0.591*vdd}

* simulator options of every channel bench
* rshunt gives every node 100 pS, so that the floating offset storage keeps the
* matrix conditioned at the clock edges; it shifts the cal offset by about 2.5 uV
.options method=gear reltol=1e-4 rshunt=1e10
