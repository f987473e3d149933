* step_tail   offsets before and after +-10 mV steps, three blocks a step
* ---------------------------------------------------------------------------
* Design-review run, outside the sign-off. Normal mode from the cal bench's
* start (averager at the output common mode after the ramp, 15 us warm-up),
* six steps of three 10 us blocks each: code 14 with no input, code 12 with
* no input, +10 mV and -10 mV at code 14, then code 12 and code 14 with no
* input. Each block presets the averager at the cal bench's clock phase to
* the mean of the block before (the first block of a signal step to the
* predicted value) and prints the input-referred output over its last
* period, with both window edges on time points. settled_uv is the third
* block at code 12 before the signal steps, tail_uv the second block at code
* 12 after them minus settled_uv.
*
* Each stop has a second one, `stop when time >` the same time, as in
* benches/cal.sp, because after a resume ngspice may drop a breakpoint
* that lies within 5 ps after a time point.
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture.spice
.param rbridge=4.3k warmup=15u phase=1.99u
.csparam warmup={warmup}
.csparam phase={phase}
.csparam start_cm={0.595*vdd}

VDD   vdd 0 pwl(0 0 2u {vdd})
VDDD  vddd 0 pwl(0 0 2u {vddd})
VSIG  sigs 0 0
RSIG  sigs sig 1k
CSIG  sig 0 5p
xfix  sig 0 vdd vddd outp outn dec fixture code=14 cal=0 rbridge={rbridge}

.include $ROOT/spice/preset.spice

.control
save outp outn dec vddd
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
  echo "step_tail: a window edge at $&tfrom or $&tnow lies more than 5 ps from a time point"
  quit 1
end
let mp = meanc + meand/2
let mn = meanc - meand/2
let step = 0
while step < 5.5
  if step = 1
    alter v.xfix.vc1 dc = 0
    alter v.xfix.vc2 dc = $&vd
    alter v.xfix.vc3 dc = $&vd
  end
  if step = 2
    alter v.xfix.vc1 dc = $&vd
    alter vsig dc = 10m
    let mp = mp0 + 0.1
    let mn = mn0 - 0.1
  end
  if step = 3
    alter vsig dc = -10m
    let mp = mp0 - 0.1
    let mn = mn0 + 0.1
  end
  if step = 4
    alter vsig dc = 0
    alter v.xfix.vc1 dc = 0
    let mp = mp0
    let mn = mn0
  end
  if step = 5
    alter v.xfix.vc1 dc = $&vd
  end
  let block = 0
  while block < 2.5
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
      echo "step_tail: a window edge at $&tfrom or $&tnow lies more than 5 ps from a time point"
      quit 1
    end
    let mp = meanc + meand/2
    let mn = meanc - meand/2
    let o = (mp - mn)/20*1e6
    echo "step $&step: $&o uV"
    if step = 1
      let settled_uv = o
    end
    if (step = 4) & (block = 1)
      let tail_uv = o - settled_uv
    end
    let block = block + 1
  end
  let mp$&step = mp
  let mn$&step = mn
  let step = step + 1
end
print settled_uv tail_uv
.endc
.end
