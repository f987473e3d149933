* cmrr   common-mode rejection of the channel, quasi-static
* ---------------------------------------------------------------------------
* Common-mode steps of +-100 mV and differential steps of +-10 mV stand in
* for a 1 kHz tone, which would need a whole millisecond of simulation. At
* 1 kHz the channel and its servo are within a few percent of their DC
* response. The servo answers the common-mode steps as it would on the chip.
*
* Each stop has a second one, `stop when time >` the same time, as in
* benches/cal.sp, because after a resume ngspice may drop a breakpoint
* that lies within 5 ps after a time point.
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture.spice
.csparam start_cm={0.595*vdd}

VDD   vdd 0 pwl(0 0 2u {vdd})
VDDD  vddd 0 pwl(0 0 2u {vddd})
VCM   cm 0 pwl(0 0 15u 0 15.1u 0.1 27u 0.1 27.1u -0.1 39u -0.1 39.1u 0)
VSIG  sig 0 pwl(0 0 39u 0 39.1u 10m 51u 10m 51.1u -10m)
xfix  sig cm vdd vddd outp outn dec fixture code=12

.include $ROOT/spice/preset.spice

.control
save outp outn
option reltol=1e-3

* averager at the output common mode once the supplies are up. Left to
* recover from the ramp, its recharge current through the output low-pass
* moved the common-mode readings of mismatch samples by up to 8 uV.
stop when time = 2.2u
tran 5n 65u 0 100n uic
alter vpp dc = $&start_cm
alter vpn dc = $&start_cm
alter vpc dc = 1
stop when time = 2.5u
stop when time > 2.5u
resume
delete all
alter vpc dc = 0

* last period of each 12 us level, integrated over the points between two
* stops by the trapezoid rule; meas avg does not interpolate an edge between
* two points and read some blocks off even between stops
let level = 0
while level < 3.5
  let tfrom = 22u + 12u*level
  let tnow = tfrom + 5u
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
  let out = v(outp) - v(outn)
  let span = time[first+1,last] - time[first,last-1]
  let level$&level = mean((out[first+1,last] + out[first,last-1])*span)*length(span)/2/(time[last] - time[first])
  if (abs(time[first] - tfrom) > 5p) | (abs(time[last] - tnow) > 5p)
    echo "cmrr: a window edge at $&tfrom or $&tnow lies more than 5 ps from a time point"
    quit 1
  end
  let level = level + 1
end
let cm_high = level0
let cm_low = level1
let dm_high = level2
let dm_low = level3
let dm_gain = (dm_high - dm_low)/20m
let cm_gain = abs(cm_high - cm_low)/0.2
let cmrr_db = 20*log10(dm_gain/cm_gain)
print dm_gain cm_gain cmrr_db

* output table for the means of each period
set wr_singlescale
set wr_vecnames
wrdata cmrr.txt v(outp) v(outn)
.endc
.end
