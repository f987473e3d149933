* full_cal   power-up calibration by the search logic, whole channel
* ---------------------------------------------------------------------------
* The top cell runs from PGOOD to DONE with no averager preset, as the logic
* does its own waiting. The signal steps are timed from the expected DONE
* (done_at, 610 periods after PGOOD), and the bench fails if DONE leaves the
* output less than 50 us to settle before the offset is read. The output
* difference is written out, and scripts/measure.py reads the offset as its
* exact mean over the last two periods before the +10 mV step and the gain
* from the +10 mV and -10 mV steps, each over the last two periods of its
* hold (review/full_cal.toml).
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/catchop.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture_top.spice

* timing
.param pgood_at=4u done_at=3.0501m offset_wait=70u hold=60u read_window=10u
.param step_at={done_at + offset_wait}
.param stop_at={step_at + 2*hold}
.csparam pgood_at={pgood_at}
.csparam done_at={done_at}
.csparam offset_wait={offset_wait}
.csparam step_at={step_at}
.csparam hold={hold}
.csparam read_window={read_window}
.csparam stop_at={stop_at}
.csparam logic_mid={vddd/2}

* supplies, power-good and signal
VDD   vdd 0 pwl(0 0 2u {vdd})
VDDD  vddd 0 pwl(0 0 2u {vddd})
VPG   pgood 0 pwl(0 0 {pgood_at} 0 {pgood_at + 2n} {vddd})
VSIG  sigs 0 pwl(0 0 {step_at} 0 {step_at + 2n} 10m {step_at + hold} 10m {step_at + hold + 2n} -10m)
RSIG  sigs sig 1k
CSIG  sig 0 5p
* window edges as breakpoints, so that each is a time point of the record
VWIN  windows 0 pwl(0 0 {step_at - read_window} 1 {step_at + hold - read_window} 0 {stop_at - read_window} 1)
RWIN  windows 0 1k

xfix  sig 0 vdd vddd pgood outp outn cal code0 code1 code2 code3 code4 done sat dec fixture_top

.control
save outp outn pgood cal done sat dec code0 code1 code2 code3 code4
+ xfix.xdut.xana.vap xfix.xdut.xana.van
option reltol=1e-3

* ngspice drops trtol from 7 to 1 when XSPICE devices are present, which
* would change the time-step control that every other channel bench runs on
set xtrtol=7
tran 5n $&stop_at 0 100n uic

* calibration sequence, every 5 us; the samples fall on the clock's rising
* edges, so dec is the decision that the logic takes there
let avg_diff = v(xfix.xdut.xana.vap) - v(xfix.xdut.xana.van)
let samples = floor(stop_at/5u) + 1
set samples = "$&samples"
setplot new
let time = vector($samples)*5u
setscale time
let avg_diff = interpolate(tran1.avg_diff)
let cal = interpolate(tran1.cal)
let done = interpolate(tran1.done)
let dec = interpolate(tran1.dec)
let code0 = interpolate(tran1.code0)
let code1 = interpolate(tran1.code1)
let code2 = interpolate(tran1.code2)
let code3 = interpolate(tran1.code3)
let code4 = interpolate(tran1.code4)
set wr_singlescale
set wr_vecnames
wrdata calibration.txt avg_diff cal done dec code0 code1 code2 code3 code4
setplot tran1

* sequence times
meas tran pgood_time when v(pgood)=$&logic_mid rise=1
meas tran done_time when v(done)=$&logic_mid rise=1
let done_ms = (done_time - pgood_time)*1e3
let latest = step_at - read_window - 50u
if done_time > latest
  echo "full_cal: DONE at $&done_time s, after $&latest s, so the offset is read too early"
  quit 1
end

* found code and SAT at the end of the run
let last = length(time) - 1
let found_code = 0
let weight = 1
let bit = 0
while bit < 4.5
  let found_code = found_code + weight*(v(code$&bit)[last] gt logic_mid)
  let weight = 2*weight
  let bit = bit + 1
end
let sat = v(sat)[last] gt logic_mid

* output difference for the offset and the gain
let out_diff = v(outp) - v(outn)
wrdata output.txt out_diff
print found_code done_ms sat
.endc
.end
