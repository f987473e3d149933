* agree   calibration-mode offset at five codes on transistors, for the model
* ---------------------------------------------------------------------------
* Reference for the model's agreement row, nominal devices at one corner.
* The averager is set to the output common mode after the supply ramp, as
* in the cal bench, and after a 15 us warm-up in CAL the code steps through
* codes 8 to 16 in steps of 2. Each code runs a block of three periods with
* the averager preset at its start to the reading before it, and the output
* difference is read over the last period, by which time the output
* low-pass has settled to well under 1%. Normal mode at code 12 then gives
* the gain from +10 mV and -10 mV, two blocks of two periods each, and every
* offset is referred to the input with that one gain, as the model's are.
* Block edges and presets follow the cal bench's clock phase, and every
* mean is the trapezoid over the points between two stops. The run uses
* reltol 1e-3, as the cal bench does.
*@include header
*@include netlist
*@include spice/catchop_analog.spice
*@include spice/bridge.spice
*@include spice/fixture.spice
*
* Each stop has a second one, `stop when time >` the same time, as in
* benches/cal.sp, because after a resume ngspice may drop a breakpoint
* that lies within 5 ps after a time point.

VDD   vdd 0 pwl(0 0 2u {vdd})
VDDD  vddd 0 pwl(0 0 2u {vddd})
VSIGS sigs 0 0
RSIG  sigs sig 1k
CSIG  sig 0 5p
xfix  sig 0 vdd vddd outp outn dec fixture code=8 cal=1 rbridge=4.3k
.param warmup=15u phase=1.99u
.csparam warmup={warmup}
.csparam phase={phase}
.csparam start_cm={0.595*vdd}

*@include spice/preset.spice

.control
save outp outn vddd
option reltol=1e-3

* averager at the output common mode once the supplies are up
stop when time = 2.2u
tran 5n 2m 0 100n uic
let vd = v(vddd)[length(time)-1]
let base = floor(start_cm*1000)/1000
let start_offset = start_cm - base
alter vpb dc = $&base
alter vpp dc = $&start_offset
alter vpn dc = $&start_offset
alter vpc dc = 1
stop when time = 2.5u
stop when time > 2.5u
resume
delete all
alter vpc dc = 0

* warm-up, read over its last period
let tnow = warmup + phase
let tfrom = tnow - 5u
stop when time = $&tfrom
stop when time > $&tfrom
resume
delete all
let first = length(time) - 1
if time[first] > tfrom + 1p
  let first = first - 1
end
stop when time = $&tnow
stop when time > $&tnow
resume
delete all
let last = length(time) - 1
if time[last] > tnow + 1p
  let last = last - 1
end
let outd = v(outp) - v(outn)
let outc = (v(outp) + v(outn))/2
let span = time[first+1,last] - time[first,last-1]
let meand = mean((outd[first+1,last] + outd[first,last-1])*span)*length(span)/2/(time[last] - time[first])
let meanc = mean((outc[first+1,last] + outc[first,last-1])*span)*length(span)/2/(time[last] - time[first])
if (abs(time[first] - tfrom) > 5p) | (abs(time[last] - tnow) > 5p)
  echo "agree: a window edge at $&tfrom or $&tnow lies more than 5 ps from a time point"
  quit 1
end
let mp = meanc + meand/2
let mn = meanc - meand/2

* calibration mode, codes 8 to 16
let code = 8
while code < 16.5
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
  let preset_p = mp - base
  let preset_n = mn - base
  alter vpp dc = $&preset_p
  alter vpn dc = $&preset_n
  alter vpc dc = 1
  let tstop = tnow + 0.3u
  stop when time = $&tstop
  stop when time > $&tstop
  resume
  delete all
  alter vpc dc = 0
  let tfrom = tnow + 10u
  let tnow = tnow + 15u
  stop when time = $&tfrom
  stop when time > $&tfrom
  resume
  delete all
  let first = length(time) - 1
  if time[first] > tfrom + 1p
    let first = first - 1
  end
  stop when time = $&tnow
  stop when time > $&tnow
  resume
  delete all
  let last = length(time) - 1
  if time[last] > tnow + 1p
    let last = last - 1
  end
  let outd = v(outp) - v(outn)
  let outc = (v(outp) + v(outn))/2
  let span = time[first+1,last] - time[first,last-1]
  let meand = mean((outd[first+1,last] + outd[first,last-1])*span)*length(span)/2/(time[last] - time[first])
  let meanc = mean((outc[first+1,last] + outc[first,last-1])*span)*length(span)/2/(time[last] - time[first])
  if (abs(time[first] - tfrom) > 5p) | (abs(time[last] - tnow) > 5p)
    echo "agree: a window edge at $&tfrom or $&tnow lies more than 5 ps from a time point"
    quit 1
  end
  let mp = meanc + meand/2
  let mn = meanc - meand/2
  let out$&code = mp - mn
  let code = code + 2
end

* normal mode at code 12, +10 mV then -10 mV
alter v.xfix.vcal dc = 0
alter v.xfix.vc0 dc = 0
alter v.xfix.vc1 dc = 0
alter v.xfix.vc2 dc = $&vd
alter v.xfix.vc3 dc = $&vd
alter v.xfix.vc4 dc = 0
let level = 1
while level > -1.5
  let vstep = 10m*level
  alter vsigs dc = $&vstep
  if level > 0
    let mp = mp + 0.1
    let mn = mn - 0.1
  else
    let mp = mp - 0.2
    let mn = mn + 0.2
  end
  repeat 2
    let preset_p = mp - base
    let preset_n = mn - base
    alter vpp dc = $&preset_p
    alter vpn dc = $&preset_n
    alter vpc dc = 1
    let tstop = tnow + 0.3u
    stop when time = $&tstop
    stop when time > $&tstop
    resume
    delete all
    alter vpc dc = 0
    let tfrom = tnow + 5u
    let tnow = tnow + 10u
    stop when time = $&tfrom
    stop when time > $&tfrom
    resume
    delete all
    let first = length(time) - 1
    if time[first] > tfrom + 1p
      let first = first - 1
    end
    stop when time = $&tnow
    stop when time > $&tnow
    resume
    delete all
    let last = length(time) - 1
    if time[last] > tnow + 1p
      let last = last - 1
    end
    let outd = v(outp) - v(outn)
    let outc = (v(outp) + v(outn))/2
    let span = time[first+1,last] - time[first,last-1]
    let meand = mean((outd[first+1,last] + outd[first,last-1])*span)*length(span)/2/(time[last] - time[first])
    let meanc = mean((outc[first+1,last] + outc[first,last-1])*span)*length(span)/2/(time[last] - time[first])
    if (abs(time[first] - tfrom) > 5p) | (abs(time[last] - tnow) > 5p)
      echo "agree: a window edge at $&tfrom or $&tnow lies more than 5 ps from a time point"
      quit 1
    end
    let mp = meanc + meand/2
    let mn = meanc - meand/2
  end
  if level > 0
    let high = mp - mn
  else
    let low = mp - mn
  end
  let level = level - 2
end
let gain = (high - low)/20m
let gain_db = 20*log10(gain)
print gain_db
let code = 8
while code < 16.5
  let offset_uv = out$&code/gain*1e6
  echo "reference code $&code offset_uv $&offset_uv"
  let code = code + 2
end
.endc
.end
