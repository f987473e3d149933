* cal   delay search on transistors, then offset and gain at the found code
* ---------------------------------------------------------------------------
* One continuous run per mismatch sample, stopped between steps to change the
* code, the mode or the input. The averager is far slower than the rest, so
* the bench switches preset its nodes to the mean of OUTP and OUTN over the
* last period, a few times in a row, which stands in for the 64 periods that
* the search logic waits. Per bit, from the most significant down, the
* channel runs in CAL at the trial code, then the transistor comparator takes
* three decisions and the majority is kept (DEC high keeps the bit). Normal
* mode at the found code then gives the offset with no input and the gain from
* +-10 mV steps, and normal mode at code 12 the offset there.
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture.spice
.param rbridge=4.3k

VDD   vdd 0 pwl(0 0 2u {vdd})
VDDD  vddd 0 pwl(0 0 2u {vddd})
VSIG  sig 0 0
xfix  sig 0 vdd vddd outp outn dec fixture code=16 cal=1 rbridge={rbridge}

* averager preset, bench only, closed while presetc is high
VPP   presetp 0 0
VPN   presetn 0 0
VPC   presetc 0 0
S1    xfix.xdut.xavg.mp presetp presetc 0 preset_switch
S2    xfix.xdut.vap     presetp presetc 0 preset_switch
S3    xfix.xdut.xavg.mn presetn presetc 0 preset_switch
S4    xfix.xdut.van     presetn presetc 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

.control
save outp outn dec vddd

* warm-up in CAL at the first trial code; the run keeps one plot, which holds
* every vector below
stop when time = 15u
tran 5n 400u 0 20n uic
let tnow = 15u
let vd = v(vddd)[length(time)-1]
meas tran meanp avg v(outp) from=10u to=15u
meas tran meann avg v(outn) from=10u to=15u
let mp = meanp
let mn = meann

* search, most significant bit first
let code = 0
let bit = 16
while bit > 0.5
  let trial = code + bit
  let b0 = trial - 2*floor(trial/2)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b4 = floor(trial/16)
  alter v.xfix.vc0 dc = $&b0*$&vd
  alter v.xfix.vc1 dc = $&b1*$&vd
  alter v.xfix.vc2 dc = $&b2*$&vd
  alter v.xfix.vc3 dc = $&b3*$&vd
  alter v.xfix.vc4 dc = $&b4*$&vd
  repeat 2
    alter vpp dc = $&mp
    alter vpn dc = $&mn
    alter vpc dc = 1
    let tstop = tnow + 0.2u
    stop when time = $&tstop
    resume
    alter vpc dc = 0
    let tfrom = tnow + 5u
    let tnow = tnow + 10u
    stop when time = $&tnow
    resume
    meas tran meanp avg v(outp) from=$&tfrom to=$&tnow
    meas tran meann avg v(outn) from=$&tfrom to=$&tnow
    let mp = meanp
    let mn = meann
  end
  let cal_uv = (mp - mn)*1e6
  let high = 0
  let low = 0
  repeat 3
    let tnow = tnow + 5u
    stop when time = $&tnow
    resume
    let tread = tnow - 4.5u
    meas tran decision find v(dec) at=$&tread
    let high = high + (decision gt 0.7*vd)
    let low = low + (decision lt 0.3*vd)
  end
  echo "trial $&trial: CAL output $&cal_uv uV, decisions high $&high low $&low of 3"
  if high + low < 2.5
    echo "cal: a decision at trial $&trial is neither high nor low"
    quit 1
  end
  if high > 1.5
    let code = trial
  end
  let bit = bit/2
end
let found_code = code
let sat = (code lt 0.5) + (code gt 30.5)
print found_code sat

* normal mode: no input, +10 mV, -10 mV at the found code, no input at code 12
alter v.xfix.vcal dc = 0
let step = 0
while step < 3.5
  let level = 0
  if step = 1
    let level = 10m
  end
  if step = 2
    let level = -10m
  end
  alter vsig dc = $&level
  if step = 3
    alter v.xfix.vc0 dc = 0
    alter v.xfix.vc1 dc = 0
    alter v.xfix.vc2 dc = $&vd
    alter v.xfix.vc3 dc = $&vd
    alter v.xfix.vc4 dc = 0
  end
  if step = 0
    let b0 = code - 2*floor(code/2)
    let b1 = floor(code/2) - 2*floor(code/4)
    let b2 = floor(code/4) - 2*floor(code/8)
    let b3 = floor(code/8) - 2*floor(code/16)
    let b4 = floor(code/16)
    alter v.xfix.vc0 dc = $&b0*$&vd
    alter v.xfix.vc1 dc = $&b1*$&vd
    alter v.xfix.vc2 dc = $&b2*$&vd
    alter v.xfix.vc3 dc = $&b3*$&vd
    alter v.xfix.vc4 dc = $&b4*$&vd
  end
  repeat 3
    alter vpp dc = $&mp
    alter vpn dc = $&mn
    alter vpc dc = 1
    let tstop = tnow + 0.2u
    stop when time = $&tstop
    resume
    alter vpc dc = 0
    let tfrom = tnow + 5u
    let tnow = tnow + 10u
    stop when time = $&tnow
    resume
    meas tran meanp avg v(outp) from=$&tfrom to=$&tnow
    meas tran meann avg v(outn) from=$&tfrom to=$&tnow
    let mp = meanp
    let mn = meann
  end
  let out$&step = mp - mn
  let step = step + 1
end
let gain = (out1 - out2)/20m
let gain_db = 20*log10(gain)
let offset_signed_uv = out0/gain*1e6
let offset_uv = abs(offset_signed_uv)
let offset_code12_uv = abs(out3/gain*1e6)
print gain_db offset_signed_uv offset_uv offset_code12_uv
.endc
.end
