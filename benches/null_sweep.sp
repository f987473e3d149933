* null_sweep   channel offset against delay code, CAL or normal mode
* ---------------------------------------------------------------------------
* One run per mode and bridge. The averager is set to the output common mode
* after the supply ramp, as in the cal bench, and after a 15 us warm-up the
* code steps from code_first to code_last. At each code two blocks of two
* periods run, each with the averager preset at its start to the reading
* before it, at the cal bench's clock phase, and the output difference is
* read over the last period, with both window edges on time points.
* Figures are referred to the input with the nominal gain of 20. In CAL mode
* the peak differential kick at the amplifier input is read too. A linear
* interpolation between the two codes around the sign change gives the null,
* and SAT is printed where it lies within one code of either end.
* pilot_double=1 adds a second pilot capacitor and its balancing twin.
* spike_cap plants a natural spike: a capacitor from the modulator phase M to
* one amplifier input, as an unbalanced modulator gate would give. The run
* uses reltol 1e-3, as the cal bench does.
*
* Each stop has a second one, `stop when time >` the same time, as in
* benches/cal.sp, because after a resume ngspice may drop a breakpoint
* that lies within 5 ps after a time point.
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture.spice
.param rbridge=4.3k cal_mode=0 pilot_double=0 spike_cap=0
.param code_first=4 code_last=28 code_step=2 warmup=15u phase=1.99u
.csparam code_first={code_first}
.csparam code_last={code_last}
.csparam code_step={code_step}
.csparam cal_mode={cal_mode}
.csparam warmup={warmup}
.csparam phase={phase}
.csparam start_cm={0.595*vdd}

VDD   vdd 0 pwl(0 0 2u {vdd})
VDDD  vddd 0 pwl(0 0 2u {vddd})
VSIG  sig 0 0
xfix  sig 0 vdd vddd outp outn dec fixture code={code_first} cal={cal_mode} rbridge={rbridge}

* second pilot and its twin, each the 33 fF of the cell's 4.7 um cap_cmim
CPIL2 xfix.xdut.ap xfix.xdut.pil {pilot_double*33f}
CBAL2 xfix.xdut.an 0 {pilot_double*33f}

* planted natural spike
CSPK  xfix.xdut.m xfix.xdut.ap {spike_cap}

.include $ROOT/spice/preset.spice

.control
save outp outn vddd xfix.xdut.ap xfix.xdut.an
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
  echo "null_sweep: a window edge at $&tfrom or $&tnow lies more than 5 ps from a time point"
  quit 1
end
let mp = meanc + meand/2
let mn = meanc - meand/2

let code = code_first
let count = 0
let kick_mv = 0
let previous_uv = 0
let null_code = -1
let slope_uv = 0
let low_uv = 1e9
let high_uv = -1e9
while code < code_last + 0.5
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
      echo "null_sweep: a window edge at $&tfrom or $&tnow lies more than 5 ps from a time point"
      quit 1
    end
    let mp = meanc + meand/2
    let mn = meanc - meand/2
  end
  let input_uv = (mp - mn)/20*1e6
  if cal_mode > 0.5
    let kick = v(xfix.xdut.ap) - v(xfix.xdut.an)
    meas tran kick_max max kick from=$&tfrom to=$&tnow
    meas tran kick_min min kick from=$&tfrom to=$&tnow
    if abs(kick_max)*1e3 > kick_mv
      let kick_mv = abs(kick_max)*1e3
    end
    if abs(kick_min)*1e3 > kick_mv
      let kick_mv = abs(kick_min)*1e3
    end
  end
  echo "code $&code: input-referred $&input_uv uV"
  if input_uv < low_uv
    let low_uv = input_uv
  end
  if input_uv > high_uv
    let high_uv = input_uv
  end
  if (count > 0) & (null_code < 0) & (input_uv*previous_uv <= 0)
    * two equal readings at zero put the null between them
    if input_uv eq previous_uv
      let null_code = code - code_step/2
    else
      let null_code = code - code_step*input_uv/(input_uv - previous_uv)
    end
    let slope_uv = (input_uv - previous_uv)/code_step
  end
  let previous_uv = input_uv
  let count = count + 1
  let code = code + code_step
end
let span_uv = high_uv - low_uv

* SAT as the search would raise it, and the distance from the nearer end;
* a sweep with no sign change counts as SAT
let sat = (null_code lt 1) + (null_code gt 30)
let end_margin = 31 - null_code
if null_code < end_margin
  let end_margin = null_code
end
print null_code slope_uv span_uv kick_mv sat end_margin
.endc
.end
