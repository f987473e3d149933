* bw   multi-tone bandwidth of the whole channel at code 12
* ---------------------------------------------------------------------------
* Seven 1 mV tones on a 12.5 kHz grid, so an 80 us window holds whole periods
* of each. No tone sits at 200 kHz less another, so chopper images fall
* between them. The run uses reltol 1e-3.
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture.spice

VDD   vdd 0 pwl(0 0 2u {vdd})
VDDD  vddd 0 pwl(0 0 2u {vddd})
BSIG  sig 0 v = 1m*(sin(2*pi*12.5k*time) + sin(2*pi*25k*time) + sin(2*pi*50k*time) + sin(2*pi*75k*time)
+ + sin(2*pi*112.5k*time) + sin(2*pi*137.5k*time) + sin(2*pi*162.5k*time))
xfix  sig 0 vdd vddd outp outn dec fixture code=12

.control
save outp outn
option reltol=1e-3
tran 5n 95u 0 100n uic
set wr_singlescale
set wr_vecnames
wrdata tones.txt v(outp) v(outn)
.endc
.end
