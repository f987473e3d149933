* cal   delay search on transistors, then offset and gain at the found code
* ---------------------------------------------------------------------------
* One continuous run per mismatch sample, stopped between steps to change the
* code, the mode or the input. Every change reaches the channel through an RC
* of a few ns (code and mode in the fixture, the signal here). The averager is
* far slower than the rest, so after each change the bench measures the mean
* of OUTP and OUTN over one period and presets the averager nodes to it
* through switches that close over about 30 ns, which stands in for the 64
* periods that the search logic waits. Per bit, from the most significant
* down, the channel runs in CAL at the trial code, the averager is preset, and
* the transistor comparator takes three decisions; the majority is kept (DEC
* high keeps the bit). Normal mode then gives the offset with no input at
* the found code and at code 12, and the gain from +-10 mV steps at the
* found code. The whole run uses reltol cal_reltol (1e-3), which a
* review run halves; ngspice keeps the reltol of a stopped run when it
* resumes, so one run has one reltol.
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture.spice
.param rbridge=4.3k
.param cal_reltol=1e-3 warmup=10u
.csparam cal_reltol={cal_reltol}
.csparam warmup={warmup}

VDD   vdd 0 pwl(0 0 2u {vdd})
VDDD  vddd 0 pwl(0 0 2u {vddd})
VSIG  sigs 0 0
RSIG  sigs sig 1k
CSIG  sig 0 5p
xfix  sig 0 vdd vddd outp outn dec fixture code=16 cal=1 rbridge={rbridge}

.include $ROOT/spice/preset.spice

.control
save outp outn dec vddd
option reltol=$&cal_reltol
let tnow = 0
let vd = 0
let mp = 0
let mn = 0

* search, most significant bit first; the first trial also warms up, for
* warmup from the supply ramp, and drops the first of its four decisions,
* which comes before the comparator has settled (doc/failures.md, 17)
let code = 0
let bit = 16
while bit > 0.5
  let trial = code + bit
  let b0 = trial - 2*floor(trial/2)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b4 = floor(trial/16)
  if bit > 8
    let tnow = warmup
    stop when time = $&tnow
    tran 5n 400u 0 100n uic
    let vd = v(vddd)[length(time)-1]
  else
    alter v.xfix.vc0 dc = $&b0*$&vd
    alter v.xfix.vc1 dc = $&b1*$&vd
    alter v.xfix.vc2 dc = $&b2*$&vd
    alter v.xfix.vc3 dc = $&b3*$&vd
    alter v.xfix.vc4 dc = $&b4*$&vd
    let tnow = tnow + 9u
    stop when time = $&tnow
    resume
  end
  let tfrom = tnow - 5u
  meas tran meanp avg v(outp) from=$&tfrom to=$&tnow
  meas tran meann avg v(outn) from=$&tfrom to=$&tnow
  let mp = meanp
  let mn = meann
  alter vpp dc = $&mp
  alter vpn dc = $&mn
  alter vpc dc = 1
  let tstop = tnow + 0.3u
  stop when time = $&tstop
  resume
  alter vpc dc = 0
  let cal_uv = (mp - mn)*1e6
  let high = 0
  let low = 0
  let decisions = 3
  if bit > 8
    let decisions = 4
  end
  let k = 0
  while k < decisions - 0.5
    let tnow = tnow + 5u
    stop when time = $&tnow
    resume
    let tread = tnow - 0.5u
    meas tran decision find v(dec) at=$&tread
    echo "decision at $&tread: $&decision"
    if k > decisions - 3.5
      let high = high + (decision gt 0.7*vd)
      let low = low + (decision lt 0.3*vd)
    end
    let k = k + 1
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

* normal mode: no input at the found code and then at code 12, then +10 mV
* and -10 mV at the found code. Each step presets the averager to the value
* predicted from the steps before and reads the output over the last period
* of each 9 us block. After a 10 mV step the first block still reads 3.7% of
* the step (doc/failures.md), so no offset is read after a signal step, and
* the first step, which follows CAL, takes three blocks.
alter v.xfix.vcal dc = 0
let step = 0
while step < 3.5
  let blocks = 2
  if step = 0
    let blocks = 3
    let b0 = code - 2*floor(code/2)
    let b1 = floor(code/2) - 2*floor(code/4)
    let b2 = floor(code/4) - 2*floor(code/8)
    let b3 = floor(code/8) - 2*floor(code/16)
    let b4 = floor(code/16)
  end
  if step = 1
    alter v.xfix.vc0 dc = 0
    alter v.xfix.vc1 dc = 0
    alter v.xfix.vc2 dc = $&vd
    alter v.xfix.vc3 dc = $&vd
    alter v.xfix.vc4 dc = 0
    let mp = mp0
    let mn = mn0
  end
  if (step = 0) | (step = 2)
    alter v.xfix.vc0 dc = $&b0*$&vd
    alter v.xfix.vc1 dc = $&b1*$&vd
    alter v.xfix.vc2 dc = $&b2*$&vd
    alter v.xfix.vc3 dc = $&b3*$&vd
    alter v.xfix.vc4 dc = $&b4*$&vd
  end
  if step = 2
    alter vsig dc = 10m
    let mp = mp0 + 0.1
    let mn = mn0 - 0.1
  end
  if step = 3
    alter vsig dc = -10m
    let mp = 2*mp0 - mp2
    let mn = 2*mn0 - mn2
  end
  let block = 0
  while block < blocks - 0.5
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
    let block = block + 1
  end
  let mp$&step = mp
  let mn$&step = mn
  let out$&step = mp - mn
  let step = step + 1
end
let gain = (out2 - out3)/20m
let gain_db = 20*log10(gain)
let offset_signed_uv = out0/gain*1e6
let offset_uv = abs(offset_signed_uv)
let offset_code12_uv = abs(out1/gain*1e6)
print gain_db offset_signed_uv offset_uv offset_code12_uv
.endc
.end
