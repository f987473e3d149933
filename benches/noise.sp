* noise   input noise of the channel, .noise estimate in one chopper phase
* ---------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this is an estimate. The signal
* path is held in its straight phase by static phase sources (M and D high),
* the clocking is left out, and the comparator path is present as a load.
* Chopping moves the channel's noise near 200 kHz to baseband, so the figure
* is the input-referred density averaged over 150 to 250 kHz, where flicker
* noise is gone. The bridge arms are silent. lowband_nv is the unchopped 20 Hz
* to 20 kHz density, printed for comparison. Two lone 10 kOhm poly resistors
* show that the kit's rppd and rhigh make thermal noise (12.9 nV/rtHz at 27 C).
.include $ROOT/spice/bridge.spice

* supplies, bias, static phases
VDD   vdd 0 {vdd}
IB    vdd ibias 10u
VM    m 0 {vdd}
VMB   mb 0 0
VD    d 0 {vdd}
VDB   db 0 0
VCAL  cal 0 0
VCALB calb 0 {vdd}
VPIL  pil 0 0
VAZ   az 0 0
VAZB  azb 0 {vdd}

* bridge and signal path as in catchop_analog
VSIG  sig 0 dc 0 ac 1
xbridge brt brb inp inn sig 0 bridge noisy=0
xbias  ibias iamp iservo ipre vdd 0 bias
xservo inp inn brt brb vref iservo vdd 0 servo
xmod   inp inn ap an m mb cal calb pil vdd 0 chopper_in
xamp   ap an aop aon aop aon vref iamp vdd 0 amp
xshape aop aon sp sn 0 shaper
xdemod sp sn dp dn d db vdd 0 chopper_out
xlpf   dp dn outp outn 0 outlpf
xavg   outp outn vap van 0 averager
xpre   vap van pop pon az azb vref ipre vdd 0 preamp
CLP   outp 0 10p
CLN   outn 0 10p

* preamplifier storage nodes, bench only
* With auto-zero open these nodes have no DC path, so the DC matrix is
* singular. 1 GOhm to VREF holds them within 0.1 mV of it against the switch
* leakage at 85 C, and the resistors make no noise.
RHB1P xpre.b1p vref 1e9 noisy=0
RHB1N xpre.b1n vref 1e9 noisy=0
RHOP  pop      vref 1e9 noisy=0
RHON  pon      vref 1e9 noisy=0

* operating-point hints
* The OSDI models have no voltage limiting, so Newton from zero runs away in
* the bias chain, the amplifier and servo loops and the preamplifier's tails.
* Values are the typical operating point, written against VDD or VREF. Errors
* of up to 30 mV in each of them still converge directly at every corner.
.nodeset v(ibias)=1.052 v(xbias.pgate)={vdd-1.265} v(iamp)=0.887 v(iservo)=1.055 v(ipre)=0.922
+ v(xamp.xp)={vdd-0.959} v(xamp.xn)={vdd-0.959} v(aop)={0.591*vdd+0.015} v(aon)={0.591*vdd+0.015}
+ v(vref)={0.591*vdd} v(brb)={0.591*vdd-0.220} v(xservo.xo)=2.124 v(xservo.sg)=1.057
+ v(xpre.t1)={0.591*vdd-0.892} v(xpre.t2)={0.591*vdd-0.910}

* resistor noise check, 10 kOhm each
VRP   rpa 0 dc 0 ac 1
xrp   rpa rpb 0 rppd w=1e-6 l=38.7e-6
VRH   rha 0 dc 0 ac 1
xrh   rha rhb 0 rhigh w=1e-6 l=7.0e-6

.options method=gear reltol=1e-4
.control
* each noise run leaves a spectrum plot and an integrated one
noise v(outp,outn) vsig lin 51 150k 250k
let density_nv = sqrt(mean(noise1.inoise_spectrum^2))*1e9
print density_nv
noise v(outp,outn) vsig dec 10 20 20k
let lowband_nv = sqrt(mean(noise3.inoise_spectrum^2))*1e9
print lowband_nv
noise v(rpb) vrp lin 3 1meg 2meg
let rppd_noise_nv = mean(noise5.onoise_spectrum)*1e9
print rppd_noise_nv
noise v(rhb) vrh lin 3 1meg 2meg
let rhigh_noise_nv = mean(noise7.onoise_spectrum)*1e9
print rhigh_noise_nv

* spectrum for the datasheet, 20 Hz to 1 MHz
noise v(outp,outn) vsig dec 10 20 1meg
setplot noise9
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum
.endc
.end
