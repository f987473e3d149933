* cmrr   common-mode rejection of the channel, quasi-static
* ---------------------------------------------------------------------------
* Common-mode steps of +-100 mV and differential steps of +-10 mV enter the
* bridge outputs one after the other, each held for 12 us and read as the
* mean of the output difference over its last period, at reltol 1e-3. The
* servo answers the common-mode steps as it would on the chip. A 1 kHz tone
* would need a whole millisecond of simulation; at 1 kHz the channel and its
* servo are within a few percent of their DC response, so the steps stand in
* for it.
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture.spice

VDD   vdd 0 pwl(0 0 2u {vdd})
VDDD  vddd 0 pwl(0 0 2u {vddd})
VCM   cm 0 pwl(0 0 15u 0 15.1u 0.1 27u 0.1 27.1u -0.1 39u -0.1 39.1u 0)
VSIG  sig 0 pwl(0 0 39u 0 39.1u 10m 51u 10m 51.1u -10m)
xfix  sig cm vdd vddd outp outn dec fixture code=12

.control
save outp outn
option reltol=1e-3
tran 5n 63u 0 100n uic
let out = v(outp) - v(outn)
meas tran cm_high avg out from=22u to=27u
meas tran cm_low avg out from=34u to=39u
meas tran dm_high avg out from=46u to=51u
meas tran dm_low avg out from=58u to=63u
let dm_gain = (dm_high - dm_low)/20m
let cm_gain = abs(cm_high - cm_low)/0.2
let cmrr_db = 20*log10(dm_gain/cm_gain)
print dm_gain cm_gain cmrr_db
.endc
.end
