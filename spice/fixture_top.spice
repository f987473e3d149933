* ---------------------------------------------------------------------------
* fixture_top.spice   top cell catchop as the full calibration drives it
* ---------------------------------------------------------------------------
* The channel fixture (fixture.spice) with the search logic in the loop: the
* logic drives CODE and CAL, and PGOOD comes from the bench. The bias, clock,
* bridge, output loads, time-step guards, start-up state and options are
* those of the channel fixture, with the guard nodes one level deeper. The
* benches must name this instance xfix and its outputs outp and outn.

.param clkhigh=2.5u
.param bound_input=0.5n bound_ramp=2n bound_trip=0.3n bound_slow=0.5n bound_edge=0.3n bound_steep=0.1n

.subckt fixture_top SIG CM VDD VDDD PGOOD OUTP OUTN CAL CODE0 CODE1 CODE2 CODE3 CODE4
+ DONE SAT DEC rbridge=4.3k noisy=1

* bias and clock
IB    VDD ibias 10u
VCLK  clks 0 pulse(0 {vddd} 0 2n 2n {clkhigh-2n} 5u)
RCLK  clks clk 200

* bridge and channel
xbridge brtb brb inp inn SIG CM bridge rbridge={rbridge} noisy={noisy}
VBRT  brt brtb 0
xdut  VDD 0 VDDD ibias clk PGOOD CAL CODE0 CODE1 CODE2 CODE3 CODE4 DONE SAT
+     brt brb inp inn OUTP OUTN DEC catchop vlogic={vddd}
CLP   OUTP 0 10p
CLN   OUTN 0 10p

* time-step bounds of the channel fixture; the code and mode inputs now come
* from the logic's bridges with 1 ns edges. The ramp bound starts at 0.80 VDD
* instead of 0.62 VDD, because the logic holds code 0 for 128 periods after
* PGOOD, where the ramp falls four times as fast as at code 12 and a step
* from just above 0.62 VDD spanned the detector's trip.
NCLK  clk                 VDDD step_clock
NCAL  CAL                 VDDD step_input
NC0   CODE0               VDDD step_input
NC1   CODE1               VDDD step_input
NC2   CODE2               VDDD step_input
NC3   CODE3               VDDD step_input
NC4   CODE4               VDDD step_input
NRAMP xdut.xana.xdelay.r  VDD  step_ramp
NTRIP xdut.xana.xdelay.t1 VDD  step_trip
NSLOW xdut.xana.xdelay.h3 VDD  step_slow
NEDGE xdut.xana.xdelay.h4 VDD  step_edge
NSTP1 xdut.xana.xdelay.t1 VDD  step_steep
NSTP2 xdut.xana.xdelay.h4 VDD  step_steep
.model step_clock step_guard low=1 high=1 bound=0.2n period=5u delay={clkhigh} window=4n
.model step_input step_guard low=0.05 high=0.95 bound={bound_input}
.model step_ramp  step_guard low=0.42 high=0.80 bound={bound_ramp}
.model step_trip  step_guard low=0.12 high=0.75 bound={bound_trip}
.model step_slow  step_guard low=0.2  high=0.8  bound={bound_slow}
.model step_edge  step_guard low=0.1  high=0.97 bound={bound_edge}
.model step_steep step_guard low=0.35 high=0.65 bound={bound_steep}

* precharge of the channel fixture, one level deeper
BPC1  xdut.xana.xavg.mp 0 i = (v(xdut.xana.xavg.mp) - {0.591*vdd})*max(0, 1 - time/10n)
BPC2  xdut.xana.vap     0 i = (v(xdut.xana.vap) - {0.591*vdd})*max(0, 1 - time/10n)
BPC3  xdut.xana.xavg.mn 0 i = (v(xdut.xana.xavg.mn) - {0.591*vdd})*max(0, 1 - time/10n)
BPC4  xdut.xana.van     0 i = (v(xdut.xana.van) - {0.591*vdd})*max(0, 1 - time/10n)
BPC5  OUTP              0 i = (v(OUTP) - {0.591*vdd})*max(0, 1 - time/10n)
BPC6  OUTN              0 i = (v(OUTN) - {0.591*vdd})*max(0, 1 - time/10n)
.ends fixture_top

.ic v(xfix.xdut.xana.xavg.mp)={0.591*vdd} v(xfix.xdut.xana.vap)={0.591*vdd} v(xfix.xdut.xana.xavg.mn)={0.591*vdd}
+ v(xfix.xdut.xana.van)={0.591*vdd} v(outp)={0.591*vdd} v(outn)={0.591*vdd}

.options method=gear reltol=1e-4
