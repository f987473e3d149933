model chop: chopped input levels through amplifier and shaper
* ---------------------------------------------------------------------------
* chop.sp   chopped amplifier and shaper at DC input levels
* ---------------------------------------------------------------------------
* The modulator chops the bridge signal as in normal mode, and DL is a copy
* of the clock held back by ddem, so that the demodulator switches the output
* low-pass at the delay of the code that the THD run uses. The bridge signal
* starts at -30 mV and rises in equal steps of 5 mV through eleven levels up
* to +25 mV, each held 20 us. The output low-pass loads the shaper and still
* leaves a few microvolts of each step unsettled there, the same at every
* level because every step is the same. The fit demodulates
* the shaper output at the measured delay, which keeps the amplifier's large
* steps at each chopping edge in the reading.
*@include header
*@include netlist
*@include spice/bridge.spice
*@param ddem

.param vref = {vdd/2+0.3}

* supply, bias, servo
Vdd   vdd  0 {vdd}
IB    vdd  ibias 10u
xbias ibias iamp iservo ipre vdd 0 bias
xsrv  inp inn brt brb vref iservo vdd 0 servo

* clock, phases and the held-back demodulator clock
Vck   cks  0 pulse(0 {vdd} 0.5u 0.5n 0.5n 2.4995u 5u)
Rck   cks  ck 100
Vdl   dl   0 pulse(0 {vdd} {0.5u+ddem} 0.5n 0.5n 2.4995u 5u)
Vcal  cal  0 0
Vcalb calb 0 {vdd}
xph   ck dl cal m mb d db dlin lat az azb pil vdd 0 phase_gen
Clat  lat  0 50f
Caz   az   0 100f
Cazb  azb  0 100f

* bridge signal, eleven levels from 20 us on
Vsig  sig  0 pwl(0 -30m 20u -30m 20.2u -25m 40u -25m 40.2u -20m 60u -20m 60.2u -15m 80u -15m
+ 80.2u -10m 100u -10m 100.2u -5m 120u -5m 120.2u 0 140u 0 140.2u 5m 160u 5m
+ 160.2u 10m 180u 10m 180.2u 15m 200u 15m 200.2u 20m 220u 20m 220.2u 25m)
xbr   brt brb inp inn sig 0 bridge rbridge=4.3k

* modulator, amplifier, shaper, demodulator and output low-pass
xmod  inp inn ap an m mb cal calb pil vdd 0 chopper_in
xamp  ap an aop aon aop aon vref iamp vdd 0 amp
xsh   aop aon sp sn 0 shaper
xdem  sp sn dp dn d db vdd 0 chopper_out
xlpf  dp dn outp outn 0 outlpf
Cop   outp 0 10p
Con   outn 0 10p

* operating-point hints for the amplifier and bias, as in modulator.sp
.nodeset v(xamp.xp)={vdd-1} v(xamp.xn)={vdd-1} v(xamp.vc)={vdd-0.95} v(xamp.dr)={vdd-0.95}
+ v(xamp.tail1)={vref-0.95} v(xamp.tail2)={vref-0.95} v(xamp.sc1)={vref-1.1} v(xamp.sc2)={vref-1.1}
+ v(aop)={vref} v(aon)={vref} v(iamp)=0.92 v(xbias.pgate)={vdd-1.3} v(ibias)=1.08
+ v(vref)={vref} v(brt)={vref+0.215} v(brb)={vref-0.215} v(inp)={vref} v(inn)={vref}

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(m) v(d) v(sp) v(sn)
tran 0.1n 240.5u 0 10n
wrdata chop.txt v(m) v(d) v(sp,sn)
.endc
.end
