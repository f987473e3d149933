* cal   delay search on transistors, then offset and gain at the found code
* ---------------------------------------------------------------------------
* One continuous run per mismatch sample, stopped at block edges to change
* the code, the mode or the input. A block is two chopping periods, every
* block edge lies at the same clock phase (phase after a rising CLK edge),
* and the output is read as its mean over the last period of a block: a stop
* at each window edge makes both edges time points, and the bench integrates
* the output difference and common mode over the points between them by the
* trapezoid rule. meas avg is not used, because it does not interpolate an
* edge between two points, it read some blocks off even between stops, and
* it keeps seven digits, 1 uV on an output near 2 V.
*
* After a resume, ngspice drops a breakpoint that lies within 5e-5 of the
* largest step (5 ps) after an accepted time point, and a `stop when time
* =` at it then never fires: one run went on to 2 ms. Every stop therefore
* has a second one, `stop when time >` the same time, which fires on the
* first point past it, and `delete all` clears both once the run has
* stopped. A window edge that was passed so is taken at the point before,
* which lies within 5 ps of it; the check below allows that and no more.
* Over 5 us the two edges move a mean by at most 2e-6 of the ripple.
*
* The averager is far slower than the rest, so the bench presets its nodes
* through bench conductances (spice/preset.spice). Right after the supply
* ramp they are set to the output common mode, which otherwise takes some
* 50 us to recover from the ramp and holds VREF and the CAL output off their
* settled values for as long. Later presets take the mean just read, close
* at a block edge and open 0.3 us after it, where the ripple on the
* averager's first node crosses its mean, so every preset leaves the same
* small residue.
*
* Per bit, from the most significant down, the channel runs one block in CAL
* at the trial code, the averager is preset, and the transistor comparator
* takes three decisions; the majority is kept (DEC high keeps the bit). The
* CAL outputs at the found code and the next one, read in the same way, give
* the interpolated CAL null and the smallest comparator offset that explains
* the found code (search_error_uv). Normal mode then gives the offset with
* no input at the found code and at code 12, and the gain from +-10 mV steps
* at the found code. The whole run uses reltol cal_reltol (1e-3), which a
* review run halves; ngspice keeps the reltol of a stopped run when it
* resumes, so one run has one reltol. hold_blocks, for review runs, keeps
* each offset reading running that many blocks more without presets and
* prints how far the output moves (settle_drift_uv, input-referred).
* drift_first and drift_last, also for review runs, read the offset at each
* code of that range after code 12 and print it as offset_code_N_uv, so that
* runs at other temperatures give the offset at the code found at 27 C.
*
* The last block at the found code also gives the output ripple, peak to
* peak and as its 200 kHz amplitude over the period, and the DDA output
* offset as the mean of AOP - AON over the same period.
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture.spice
.param rbridge=4.3k
.param cal_reltol=1e-3 warmup=15u phase=1.99u hold_blocks=0
.param drift_first=0 drift_last=-1
.csparam cal_reltol={cal_reltol}
.csparam warmup={warmup}
.csparam phase={phase}
.csparam hold_blocks={hold_blocks}
.csparam drift_first={drift_first}
.csparam drift_last={drift_last}
.csparam start_cm={0.595*vdd}

VDD   vdd 0 pwl(0 0 2u {vdd})
VDDD  vddd 0 pwl(0 0 2u {vddd})
VSIG  sigs 0 0
RSIG  sigs sig 1k
CSIG  sig 0 5p
xfix  sig 0 vdd vddd outp outn dec fixture code=16 cal=1 rbridge={rbridge}

.include $ROOT/spice/preset.spice

.control
save outp outn dec vddd xfix.xdut.aop xfix.xdut.aon
option reltol=$&cal_reltol
if (drift_first <= drift_last) & ((drift_first < 0) | (drift_last > 31))
  echo "cal: the code range $&drift_first to $&drift_last is not within 0 to 31"
  quit 1
end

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

* search, most significant bit first. The first trial runs from warmup on,
* its code set from the start, and drops the first of its four decisions
* (doc/failures.md, 17). DEC changes just after each rising CLK edge and is
* read 0.5 us before a block edge.
let tnow = warmup + phase
let cal_out = vector(32)*0
let code = 0
let bit = 16
while bit > 0.5
  let trial = code + bit
  let b0 = trial - 2*floor(trial/2)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b4 = floor(trial/16)
  if bit < 15
    alter v.xfix.vc0 dc = $&b0*$&vd
    alter v.xfix.vc1 dc = $&b1*$&vd
    alter v.xfix.vc2 dc = $&b2*$&vd
    alter v.xfix.vc3 dc = $&b3*$&vd
    alter v.xfix.vc4 dc = $&b4*$&vd
  end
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
    echo "cal: a window edge at $&tfrom or $&tnow lies more than 5 ps from a time point"
    quit 1
  end
  let mp = meanc + meand/2
  let mn = meanc - meand/2
  let cal_out[trial] = (mp - mn)*1e6
  let cal_uv = cal_out[trial]

  * averager preset, then the decisions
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
    stop when time > $&tnow
    resume
    delete all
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

* CAL outputs at the found code and the next, one block each, read again
* because the search's own reading of a code may come from its first trial
let lower = found_code
if lower > 30.5
  let lower = 30
end
let pair = 0
while pair < 1.5
  let trial = lower + pair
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
    echo "cal: a window edge at $&tfrom or $&tnow lies more than 5 ps from a time point"
    quit 1
  end
  let mp = meanc + meand/2
  let mn = meanc - meand/2
  let cal_out[trial] = (mp - mn)*1e6
  let cal_uv = cal_out[trial]
  echo "code $&trial: CAL output $&cal_uv uV"
  let pair = pair + 1
end

* CAL null between the pair, and the comparator offset that the found code
* needs: a kept code c has a CAL output above -offset, the rejected code c + 1
* one below it
let cal_lower_uv = cal_out[lower]
let cal_upper_uv = cal_out[lower + 1]
let null_code = lower + 0.5
if cal_lower_uv ne cal_upper_uv
  let null_code = lower + cal_lower_uv/(cal_lower_uv - cal_upper_uv)
end
let code_error = found_code - null_code
let search_error_uv = 0
if (found_code > 0.5) & (-cal_out[found_code] > search_error_uv)
  let search_error_uv = -cal_out[found_code]
end
if (found_code < 30.5) & (cal_out[found_code + 1] > search_error_uv)
  let search_error_uv = cal_out[found_code + 1]
end
print found_code sat null_code code_error cal_lower_uv cal_upper_uv search_error_uv

* normal mode: no input at the found code and then at code 12, then +10 mV
* and -10 mV at the found code. Each block presets the averager to the
* reading before it, the first block of a step to the value predicted from
* the steps before, and reads the output over its last period. The first
* step after CAL takes three blocks, the others two. After a 10 mV step the
* first block still reads 3.7% of the step (doc/failures.md, 14), so no
* offset is read after a signal step.
alter v.xfix.vcal dc = 0
let b0 = found_code - 2*floor(found_code/2)
let b1 = floor(found_code/2) - 2*floor(found_code/4)
let b2 = floor(found_code/4) - 2*floor(found_code/8)
let b3 = floor(found_code/8) - 2*floor(found_code/16)
let b4 = floor(found_code/16)
let mp = (mp + mn)/2
let mn = mp
let settle_drift_uv = 0
let step = 0
while step < 3.5
  let blocks = 2
  if step = 0
    let blocks = 3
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
      echo "cal: a window edge at $&tfrom or $&tnow lies more than 5 ps from a time point"
      quit 1
    end
    let mp = meanc + meand/2
    let mn = meanc - meand/2
    let block_uv = (mp - mn)*1e6
    echo "step $&step block $&block: output $&block_uv uV"
    let block = block + 1
  end
  let mp$&step = mp
  let mn$&step = mn
  let out$&step = mp - mn

  * ripple and DDA offset at the found code
  if step = 0
    let ripple_pp_mv = (vecmax(outd[first,last]) - vecmin(outd[first,last]))*1e3
    let chop_angle = 2*pi*(time - time[first])/(time[last] - time[first])
    let ripple_cos = outd*cos(chop_angle)
    let ripple_sin = outd*sin(chop_angle)
    let ripple_a = mean((ripple_cos[first+1,last] + ripple_cos[first,last-1])*span)*length(span)/(time[last] - time[first])
    let ripple_b = mean((ripple_sin[first+1,last] + ripple_sin[first,last-1])*span)*length(span)/(time[last] - time[first])
    let ripple_200k_mv = sqrt(ripple_a^2 + ripple_b^2)*1e3
    let dda_out = v(xfix.xdut.aop) - v(xfix.xdut.aon)
    let dda_offset_mv = mean((dda_out[first+1,last] + dda_out[first,last-1])*span)*length(span)/2/(time[last] - time[first])*1e3
  end

  * review only: the offset reading held on, without presets
  if step < 1.5
    let block = 0
    while block < hold_blocks - 0.5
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
        echo "cal: a window edge at $&tfrom or $&tnow lies more than 5 ps from a time point"
        quit 1
      end
      let drift_uv = (meand - out$&step)/20*1e6
      echo "step $&step held block $&block: input-referred drift $&drift_uv uV"
      if abs(drift_uv) > settle_drift_uv
        let settle_drift_uv = abs(drift_uv)
      end
      let block = block + 1
    end
  end

  * review only: offset at each code from drift_first to drift_last, read
  * before the signal steps because a 10 mV step leaves a tail of several
  * blocks (doc/failures.md, 14)
  if step = 1
    let drift_out = vector(32)*0
    let drift_code = drift_first
    while drift_code < drift_last + 0.5
      let bit0 = drift_code - 2*floor(drift_code/2)
      let bit1 = floor(drift_code/2) - 2*floor(drift_code/4)
      let bit2 = floor(drift_code/4) - 2*floor(drift_code/8)
      let bit3 = floor(drift_code/8) - 2*floor(drift_code/16)
      let bit4 = floor(drift_code/16)
      alter v.xfix.vc0 dc = $&bit0*$&vd
      alter v.xfix.vc1 dc = $&bit1*$&vd
      alter v.xfix.vc2 dc = $&bit2*$&vd
      alter v.xfix.vc3 dc = $&bit3*$&vd
      alter v.xfix.vc4 dc = $&bit4*$&vd
      let block = 0
      while block < 1.5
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
          echo "cal: a window edge at $&tfrom or $&tnow lies more than 5 ps from a time point"
          quit 1
        end
        let mp = meanc + meand/2
        let mn = meanc - meand/2
        let block_uv = (mp - mn)*1e6
        echo "drift code $&drift_code block $&block: output $&block_uv uV"
        let block = block + 1
      end
      let drift_out[drift_code] = mp - mn
      let drift_code = drift_code + 1
    end
  end
  let step = step + 1
end
let gain = (out2 - out3)/20m
let gain_db = 20*log10(gain)
let offset_signed_uv = out0/gain*1e6
let offset_uv = abs(offset_signed_uv)
let offset_code12_uv = abs(out1/gain*1e6)
print gain_db offset_signed_uv offset_uv offset_code12_uv ripple_pp_mv ripple_200k_mv dda_offset_mv
if hold_blocks > 0.5
  print settle_drift_uv
end

* offsets of the code range, signed and input-referred
let drift_code = drift_first
while drift_code < drift_last + 0.5
  let offset_code_{$&drift_code}_uv = drift_out[drift_code]/gain*1e6
  print offset_code_{$&drift_code}_uv
  let drift_code = drift_code + 1
end
.endc
.end
