* psrr   supply rejection of the channel offset
* ---------------------------------------------------------------------------
* Each supply is stepped by a PWL source in series with its ramped source,
* with 1 us edges at times fixed by the block schedule below, because a
* step made at zero time can stop ngspice (doc/failures.md, 12).
*
* CLK, CAL and the code inputs keep the fixture's levels for the nominal
* VDDD while the VDDD pin steps, as from a driver outside the channel.
*
* Each stop has a second one, `stop when time >` the same time, as in
* benches/cal.sp, because after a resume ngspice may drop a breakpoint
* that lies within 5 ps after a time point.
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture.spice
.param rbridge=4.3k

* After a supply step the first block read up to 0.8 uV off at the input and
* the second up to 0.03 uV (typical, samples 10001 to 10003 of seed 1), so
* each step takes four blocks and the last is checked against the second.
.param warmup=15u phase=1.99u blocks=4 apart=2
.param swing=0.1 block_time=10u lead=0.5u ramp=1u
.param step_time={blocks*block_time} step_start={warmup+phase+lead}
.csparam warmup={warmup}
.csparam phase={phase}
.csparam blocks={blocks}
.csparam apart={apart}
.csparam swing={swing}
.csparam start_cm={0.595*vdd}

* supplies and their steps
VDD    vddr  0 pwl(0 0 2u {vdd})
VDDD   vdddr 0 pwl(0 0 2u {vddd})
VSTEPA vdd   vddr  pwl(0 0
+ {step_start+step_time}   0        {step_start+step_time+ramp}   {swing}
+ {step_start+2*step_time} {swing}  {step_start+2*step_time+ramp} {-swing}
+ {step_start+3*step_time} {-swing} {step_start+3*step_time+ramp} 0)
VSTEPD vddd  vdddr pwl(0 0
+ {step_start+4*step_time} 0        {step_start+4*step_time+ramp} {swing}
+ {step_start+5*step_time} {swing}  {step_start+5*step_time+ramp} {-swing}
+ {step_start+6*step_time} {-swing} {step_start+6*step_time+ramp} 0)

* input and channel
VSIG  sigs 0 0
RSIG  sigs sig 1k
CSIG  sig 0 5p
xfix  sig 0 vdd vddd outp outn dec fixture code=12 cal=0 rbridge={rbridge}

.include $ROOT/spice/preset.spice

.control
save outp outn vdd vddd
option reltol=1e-3

* averager at the output common mode once the supplies are up
stop when time = 2.2u
tran 5n 2m 0 100n uic
let vdd_nominal = v(vdd)[length(time)-1]
let vddd_nominal = v(vddd)[length(time)-1]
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

let steps = 8
let readings = vector(steps*blocks)*0
let step_out = vector(steps)*0
let step_p = vector(steps)*0
let step_n = vector(steps)*0

* blocks of two periods, each preset to the reading before it (the first
* block of a signal step to the predicted value), read over the last period
let tnow = warmup + phase
let mp = start_cm
let mn = start_cm
let step = 0
while step < steps - 0.5
  if step = 6
    alter vsig dc = 10m
    let mp = step_p[3] + 0.1
    let mn = step_n[3] - 0.1
  end
  if step = 7
    alter vsig dc = -10m
    let mp = 2*step_p[3] - step_p[6]
    let mn = 2*step_n[3] - step_n[6]
  end
  let vdd_shift = (step eq 1) - (step eq 2)
  let vddd_shift = (step eq 4) - (step eq 5)
  let block = 0
  while block < blocks - 0.5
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
      echo "psrr: a window edge at $&tfrom or $&tnow lies more than 5 ps from a time point"
      quit 1
    end
    let vdd_error = v(vdd)[first] - vdd_nominal - swing*vdd_shift
    let vddd_error = v(vddd)[first] - vddd_nominal - swing*vddd_shift
    if abs(vdd_error) + abs(vddd_error) > 1u
      echo "psrr: the supplies at $&tfrom are not at the levels of step $&step"
      quit 1
    end
    let mp = meanc + meand/2
    let mn = meanc - meand/2
    let index = step*blocks + block
    let readings[index] = meand
    let block_uv = meand*1e6
    echo "step $&step block $&block: output $&block_uv uV"
    let block = block + 1
  end
  let step_out[step] = meand
  let step_p[step] = mp
  let step_n[step] = mn
  let step = step + 1
end

* input-referred offsets with the gain of the same run
let gain = (step_out[6] - step_out[7])/20m
let gain_db = 20*log10(gain)
let offset = step_out/gain*1e6
let offset_nominal_uv = offset[0]
let offset_vdd_high_uv = offset[1]
let offset_vdd_low_uv = offset[2]
let offset_return_uv = offset[3]
let offset_vddd_high_uv = offset[4]
let offset_vddd_low_uv = offset[5]

* worst of the high and low steps, against the nominal reading before them
let change_vdd_uv = abs(offset[1] - offset[0])
if abs(offset[2] - offset[0]) > change_vdd_uv
  let change_vdd_uv = abs(offset[2] - offset[0])
end
let change_vddd_uv = abs(offset[4] - offset[3])
if abs(offset[5] - offset[3]) > change_vddd_uv
  let change_vddd_uv = abs(offset[5] - offset[3])
end
let psrr_vdd_db = 20*log10(swing/(change_vdd_uv*1e-6))
let psrr_vddd_db = 20*log10(swing/(change_vddd_uv*1e-6))

* settling: the last block of each step against the block apart before it,
* and the gain from those earlier blocks
let earlier = blocks - 1 - apart
let settle_uv = 0
let step = 0
while step < 5.5
  let index = step*blocks + blocks - 1
  let before = step*blocks + earlier
  let drift_uv = (readings[index] - readings[before])/gain*1e6
  echo "step $&step: last block against block $&earlier, input-referred $&drift_uv uV"
  if abs(drift_uv) > settle_uv
    let settle_uv = abs(drift_uv)
  end
  let step = step + 1
end
let gain_earlier = (readings[6*blocks + earlier] - readings[7*blocks + earlier])/20m
let gain_settle_db = gain_db - 20*log10(gain_earlier)

* least rejection that the readings allow, with settle_uv taken as their
* resolution, for changes near the scatter of settled blocks
let psrr_vdd_min_db = 20*log10(swing/((change_vdd_uv + settle_uv)*1e-6))
let psrr_vddd_min_db = 20*log10(swing/((change_vddd_uv + settle_uv)*1e-6))
print gain_db offset_nominal_uv offset_vdd_high_uv offset_vdd_low_uv offset_return_uv
print offset_vddd_high_uv offset_vddd_low_uv change_vdd_uv change_vddd_uv
print psrr_vdd_db psrr_vddd_db psrr_vdd_min_db psrr_vddd_min_db settle_uv gain_settle_db
if settle_uv > 0.1
  echo "psrr: a step has not settled within 0.1 uV"
  quit 1
end
.endc
.end
