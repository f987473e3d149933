* amp_loop.sp   loop gain of the amplifier, DM and CM
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* supplies, reference, bias
* ---------------------------------------------------------------------------
Vdd      vdd   0     {vdd}
Vref     vref  0     {vdd/2+0.3}
Ibias    0     ibn   10u

* ---------------------------------------------------------------------------
* source: modulated bridge, 2.15 kOhm and 3 pF per side
* ---------------------------------------------------------------------------
Vsigp    sp    vref  dc 0 ac 0
Vsign    sn    vref  dc 0 ac 0
Rsrcp    sp    inp   2.15k
Rsrcn    sn    inn   2.15k
Cbrp     inp   0     3p
Cbrn     inn   0     3p

* ---------------------------------------------------------------------------
* amplifier, shaper load, loop-breaking probe
* ---------------------------------------------------------------------------
Xamp     inp inn outp outn fbp fbn vref ibn vdd 0  amp
Xshaper  outp outn shp shn 0                       shaper
Vinjp    fbp   outp  dc 0 ac 0.5
Vinjn    fbn   outn  dc 0 ac 0.5 180

* operating-point hints
* The OSDI models have no voltage limiting, so Newton from zero runs away in
* the bias diode and both loops. Typical values, written against VDD and VREF.
.nodeset v(ibn)=0.885 v(xamp.xp)={vdd-0.957} v(xamp.xn)={vdd-0.957}
+        v(outp)={vdd/2+0.316} v(outn)={vdd/2+0.316}

.options method=gear reltol=1e-4
.save v(outp) v(outn) v(fbp) v(fbn) i(vdd)

.control
set num_threads=1

* operating point
op
let idd = -i(vdd)
if idd gt 0
  let idd_ua = idd*1e6
  print idd_ua
end

* DM loop: equal and opposite injection
ac dec 40 1k 1g
let tdm = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
let tdm_db = db(tdm)
let tdm_ph = cph(tdm)*180/pi
let fdm = -1
meas ac fdm when tdm_db=0 fall=1 > meas.log
if fdm gt 0
  let ugf_dm_mhz = fdm/1e6
  let phdm = -1e9
  meas ac phdm find tdm_ph at=fdm > meas.log
  if phdm gt -1e8
    let pm_dm_deg = 180+phdm
    print ugf_dm_mhz pm_dm_deg
  end
end

* CM loop: equal injection
alter @vinjn[acphase] = 0
ac dec 40 1k 1g
let tcm = -(v(outp)+v(outn))/(v(fbp)+v(fbn))
let tcm_db = db(tcm)
let tcm_ph = cph(tcm)*180/pi
let fcm = -1
meas ac fcm when tcm_db=0 fall=1 > meas.log
if fcm gt 0
  let ugf_cm_mhz = fcm/1e6
  let phcm = -1e9
  meas ac phcm find tcm_ph at=fcm > meas.log
  if phcm gt -1e8
    let pm_cm_deg = 180+phcm
    print ugf_cm_mhz pm_cm_deg
  end
end

* closed loop: probe shorted, differential input
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @vsigp[acmag] = 0.5
alter @vsign[acmag] = 0.5
alter @vsign[acphase] = 180
ac dec 10 100 10k
let acl = db(v(outp)-v(outn))
let gcl = -1e9
meas ac gcl find acl at=100 > meas.log
if gcl gt -1e8
  let gain_db = gcl
  print gain_db
end
.endc
.end
