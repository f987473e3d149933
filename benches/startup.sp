* startup   settling of every loop from a supply ramp and from preset outputs
* ---------------------------------------------------------------------------
* VDD and VDDD ramp from zero in 10 us with every node at zero. At 60 us the
* amplifier outputs are clamped to VSS for 0.5 us, and at 95 us to VDD, by
* bench switches. The run uses reltol 1e-3. The table holds the servo, amplifier and output common-mode
* errors against VREF and the output difference.
.include $ROOT/spice/catchop_analog.spice
.include $ROOT/spice/bridge.spice
.include $ROOT/spice/fixture.spice

VDD   vdd 0 pwl(0 0 10u {vdd})
VDDD  vddd 0 pwl(0 0 10u {vddd})
VSIG  sig 0 0
xfix  sig 0 vdd vddd outp outn dec fixture code=12

* output clamps, bench only: 10 Ohm to the rail while the control is at 1,
* with 10 ns ramps
VLOW  clamp_low 0 pwl(0 0 60u 0 60.01u 1 60.5u 1 60.51u 0)
VHIGH clamp_high 0 pwl(0 0 95u 0 95.01u 1 95.5u 1 95.51u 0)
BCL1  xfix.xdut.aop 0   i = v(xfix.xdut.aop)*0.1*v(clamp_low)
BCL2  xfix.xdut.aon 0   i = v(xfix.xdut.aon)*0.1*v(clamp_low)
BCH1  xfix.xdut.aop vdd i = v(xfix.xdut.aop, vdd)*0.1*v(clamp_high)
BCH2  xfix.xdut.aon vdd i = v(xfix.xdut.aon, vdd)*0.1*v(clamp_high)

.control
save xfix.inp xfix.inn xfix.xdut.vref xfix.xdut.aop xfix.xdut.aon outp outn
option reltol=1e-3
tran 5n 130u 0 100n uic
let servo = (v(xfix.inp) + v(xfix.inn))/2 - v(xfix.xdut.vref)
let amp = (v(xfix.xdut.aop) + v(xfix.xdut.aon))/2 - v(xfix.xdut.vref)
let output = (v(outp) + v(outn))/2 - v(xfix.xdut.vref)
let difference = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata startup.txt servo amp output difference
.endc
.end
