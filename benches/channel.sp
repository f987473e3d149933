* channel   5 kHz tone through the whole channel at code 12
* ---------------------------------------------------------------------------
* The gain is fitted over half a tone period, 15 to 115 us, at reltol 1e-3.
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture.spice

VDD   vdd 0 pwl(0 0 2u {vdd})
VDDD  vddd 0 pwl(0 0 2u {vddd})
VSIG  sig 0 sin(0 10m 5k)
xfix  sig 0 vdd vddd outp outn dec fixture code=12

.control
save outp outn
option reltol=1e-3
tran 5n 115u 0 100n uic
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(outp) v(outn)
.endc
.end
