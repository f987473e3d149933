* bw   multi-tone bandwidth of the whole channel at code 12
* ---------------------------------------------------------------------------
* Seven 1 mV tones on a 10 kHz grid, so a 100 us window holds whole periods of
* each. No tone sits at 200 kHz less another, so chopper images fall between
* them.
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture.spice

VDD   vdd 0 pwl(0 0 2u {vdd})
VDDD  vddd 0 pwl(0 0 2u {vddd})
BSIG  sig 0 v = 1m*(sin(2*pi*10k*time) + sin(2*pi*20k*time) + sin(2*pi*40k*time) + sin(2*pi*60k*time)
+ + sin(2*pi*80k*time) + sin(2*pi*130k*time) + sin(2*pi*150k*time))
xfix  sig 0 vdd vddd outp outn dec fixture code=12

.control
save outp outn
tran 5n 115u 0 20n uic
set wr_singlescale
set wr_vecnames
wrdata tones.txt v(outp) v(outn)
.endc
.end
