* servo_loop   loop gain of the bridge common-mode servo
* ---------------------------------------------------------------------------
* Middlebrook voltage injection in series with both sense inputs of the servo.
* The sense inputs are gates, so T = -v(bridge side) / v(servo side) is exact.
* The bridge is loaded by the input modulator in its normal phase.

.include $ROOT/spice/bridge.spice
.param rbridge=4.3k

* supplies and bias
VDD  vdd 0 {vdd}
IB   vdd ibias 10u
xbias ibias iamp iservo ipre vdd 0 bias
VAMP iamp 0 1
VPRE ipre 0 1

* bridge and servo, loop opened at the sense inputs
xbridge brt brb inp inn sig 0 bridge rbridge={rbridge}
VSIG sig 0 0
VINJP sp inp dc 0 ac 1
VINJN sn inn dc 0 ac 1
xservo sp sn brt brb vref iservo vdd 0 servo

* modulator load, normal mode, M high
xmod inp inn ap an m mb cal calb pil vdd 0 chopper_in
VM   m 0 {vdd}
VMB  mb 0 0
VCAL cal 0 0
VCALB calb 0 {vdd}
VPIL pil 0 0
CAP  ap 0 1p
CAN  an 0 1p

.options method=gear reltol=1e-4
.control
save inp inn sp sn vref brt brb vdd
op
let cm_error_mv = 1000*((v(inp)+v(inn))/2 - v(vref))
let vref_error_mv = 1000*(v(vref) - (v(vdd)/2 + 0.3))
print cm_error_mv vref_error_mv
ac dec 40 1k 1g
let loop = -(v(inp)+v(inn))/(v(sp)+v(sn))
let mag = db(loop)
let ph = 180/pi*cph(loop)
meas ac ugf_hz when mag=0 fall=1
meas ac phase_at_ugf find ph at=ugf_hz
meas ac dc_gain_db find mag at=1k
let pm_deg = 180 + phase_at_ugf
let ugf_mhz = ugf_hz/1e6
print dc_gain_db ugf_mhz pm_deg
.endc
.end
