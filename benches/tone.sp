* tone   1 kHz tone through the whole channel at code 12
* ---------------------------------------------------------------------------
* The tone starts at 100 us, when the servo and the output common mode have
* settled from the supply ramp, and the harmonics are read over the last
* millisecond, whole tone periods, from the simulator's own points
* (scripts/thd.py). The 200 kHz ripple is the tone's 200th harmonic and stays
* out of the reading.
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture.spice
.param tone_amp=20m tone_reltol=1e-3
.csparam tone_reltol={tone_reltol}

VDD   vdd 0 pwl(0 0 2u {vdd})
VDDD  vddd 0 pwl(0 0 2u {vddd})
VSIG  sig 0 sin(0 {tone_amp} 1k 100u)
xfix  sig 0 vdd vddd outp outn dec fixture code=12

.control
save outp outn
option reltol=$&tone_reltol
tran 5n 1.2m 0 100n uic
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(outp) v(outn)
.endc
.end
