* amp_startup.sp   start-up of the amplifier from both rails and a ramp
* ---------------------------------------------------------------------------

.param tramp=10u
.csparam tramp={tramp}

* ---------------------------------------------------------------------------
* three copies: outputs preset low, preset high, supply ramp
* ---------------------------------------------------------------------------
Vddl     vddl  0     {vdd}
Vrefl    vrefl 0     {vdd/2+0.3}
Ibiasl   0     ibnl  10u
Rsrcpl   vrefl inpl  2.15k
Rsrcnl   vrefl innl  2.15k
Cbrpl    inpl  0     3p
Cbrnl    innl  0     3p
Xampl    inpl innl outpl outnl outpl outnl vrefl ibnl vddl 0  amp
Xshl     outpl outnl shpl shnl 0                             shaper

Vddh     vddh  0     {vdd}
Vrefh    vrefh 0     {vdd/2+0.3}
Ibiash   0     ibnh  10u
Rsrcph   vrefh inph  2.15k
Rsrcnh   vrefh innh  2.15k
Cbrph    inph  0     3p
Cbrnh    innh  0     3p
Xamph    inph innh outph outnh outph outnh vrefh ibnh vddh 0  amp
Xshh     outph outnh shph shnh 0                             shaper

* the reference follows the supply as the servo's divider would
Vddr     vddr  0     pwl(0 0 {tramp} {vdd})
Erefr    vrefr 0     vddr 0  {0.5+0.3/vdd}
Ibiasr   0     ibnr  10u
Rsrcpr   vrefr inpr  2.15k
Rsrcnr   vrefr innr  2.15k
Cbrpr    inpr  0     3p
Cbrnr    innr  0     3p
Xampr    inpr innr outpr outnr outpr outnr vrefr ibnr vddr 0  amp
Xshr     outpr outnr shpr shnr 0                             shaper

.ic v(outpl)=0 v(outnl)=0 v(outph)={vdd} v(outnh)={vdd}

.options method=gear reltol=1e-4
.save v(outpl) v(outnl) v(vrefl) v(outph) v(outnh) v(vrefh) v(outpr) v(outnr) v(vrefr)

.control
set num_threads=1
tran 10n 30u

* offset and differential at the end must be those of a working amplifier
let cml = (v(outpl)+v(outnl))/2-v(vrefl)
let cmh = (v(outph)+v(outnh))/2-v(vrefh)
let cmr = (v(outpr)+v(outnr))/2-v(vrefr)
let dml = v(outpl)-v(outnl)
let dmh = v(outph)-v(outnh)
let dmr = v(outpr)-v(outnr)
let n = length(cml)-1
let okl = abs(cml[n]) lt 0.05 and abs(dml[n]) lt 0.01
let okh = abs(cmh[n]) lt 0.05 and abs(dmh[n]) lt 0.01
let okr = abs(cmr[n]) lt 0.05 and abs(dmr[n]) lt 0.01

* settled: within 5 mV of the end state, tracking VREF; the ramp copy is
* timed from the end of its ramp
let errl = abs(cml-cml[n]) + abs(dml-dml[n])
let errh = abs(cmh-cmh[n]) + abs(dmh-dmh[n])
let errr = abs(cmr-cmr[n]) + abs(dmr-dmr[n])
let tl = -1
let th = -1
let tr = -1
meas tran tl when errl=5m fall=last > meas.log
meas tran th when errh=5m fall=last > meas.log
meas tran tr when errr=5m fall=last > meas.log

if tl gt 0 and okl
  let settle_low_us = tl*1e6
  print settle_low_us
end
if th gt 0 and okh
  let settle_high_us = th*1e6
  print settle_high_us
end
if tr gt 0 and okr
  let settle_ramp_us = (tr-tramp)*1e6
  print settle_ramp_us
end

* worst of the three, printed only when all three started
if tl gt 0 and th gt 0 and tr gt 0 and okl and okh and okr
  let settle_us = settle_low_us
  if settle_high_us gt settle_us
    let settle_us = settle_high_us
  end
  if settle_ramp_us gt settle_us
    let settle_us = settle_ramp_us
  end
  print settle_us
end
.endc
.end
