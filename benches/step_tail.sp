* step_tail   offsets before and after +-10 mV steps, three blocks a step
* ---------------------------------------------------------------------------
* Design-review run, outside the sign-off. Normal mode from a 10 us warm-up,
* six steps of three 9 us blocks each: code 14 with no input, code 12 with no
* input, +10 mV and -10 mV at code 14, then code 12 and code 14 with no
* input. Each block presets the averager to the mean of the block before (the
* first block of a signal step to the predicted value) and prints the input-
* referred output over its last 5 us. settled_uv is the third block at code
* 12 before the signal steps, tail_uv the second block at code 12 after them
* minus settled_uv.
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture.spice
.param rbridge=4.3k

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
let tnow = 10u
stop when time = $&tnow
tran 5n 400u 0 100n uic
let vd = v(vddd)[length(time)-1]
meas tran meanp avg v(outp) from=5u to=10u
meas tran meann avg v(outn) from=5u to=10u
let mp = meanp
let mn = meann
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
    alter vpp dc = $&mp
    alter vpn dc = $&mn
    alter vpc dc = 1
    let tstop = tnow + 0.3u
    stop when time = $&tstop
    resume
    alter vpc dc = 0
    let tfrom = tnow + 4u
    let tnow = tnow + 9u
    stop when time = $&tnow
    resume
    meas tran meanp avg v(outp) from=$&tfrom to=$&tnow
    meas tran meann avg v(outn) from=$&tfrom to=$&tnow
    let mp = meanp
    let mn = meann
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
