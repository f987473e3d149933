* supply   supply current of the channel without the bridge
* ---------------------------------------------------------------------------
* Averaged over whole chopping periods after start-up, at reltol 1e-3. The
* 10 uA bias and the VDDD current are counted, the 100 uA into the bridge is
* not.
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture.spice

VDD   vdd 0 pwl(0 0 2u {vdd})
VDDD  vddd 0 pwl(0 0 2u {vddd})
VSIG  sig 0 0
xfix  sig 0 vdd vddd outp outn dec fixture code=12

.control
save i(vdd) i(vddd) i(v.xfix.vbrt) outp xfix.xdut.vap
option reltol=1e-3
tran 5n 30u 0 100n uic
meas tran ivdd avg i(vdd) from=20u to=30u
meas tran ivddd avg i(vddd) from=20u to=30u
meas tran ibridge avg i(v.xfix.vbrt) from=20u to=30u
meas tran vavg find v(xfix.xdut.vap) at=30u
let bridge_ua = ibridge*1e6
let idd_ma = (-ivdd - ivddd - ibridge)*1e3
print bridge_ua idd_ma vavg
.endc
.end
