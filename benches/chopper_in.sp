* chopper_in.sp   on-resistance of one input modulator gate
* ---------------------------------------------------------------------------
* The modulator switches at 200 kHz in normal mode. In each of three M phases
* the bridge common mode sits at one level of VDD/2 + 0.3 V +-50 mV, and a
* +-10 uA test current drawn from AP flows only through gate 1 (MN1, MP1).
* Its on-resistance is the change of V(MIP) - V(AP) over the change of the
* current, which cancels any offset. MIP is labelled in the layout so that the
* extracted netlist can be probed too.
.options method=gear reltol=1e-4
.csparam supply = {vdd}
.param cm = {vdd / 2 + 0.3}
.param itest = 10u
.csparam current = {itest}

* supply
Vdd   vdd  0 {vdd}

* modulator phases from VDD-level drivers, 2 ns edges
Vm    mdrv  0 pulse(0 {vdd} 100n 2n 2n 2498n 5000n)
Rm    mdrv  m 200
Vmb   mbdrv 0 pulse({vdd} 0 100n 2n 2n 2498n 5000n)
Rmb   mbdrv mb 200

* normal mode, pilot idle
Vcal  caldrv  0 0
Rcal  caldrv  cal 2k
Vcalb calbdrv 0 {vdd}
Rcalb calbdrv calb 2k
Vpil  pildrv  0 0
Rpil  pildrv  pil 200

* bridge outputs: 4.3 kOhm arms give 2.15 kOhm, levels change in the MB phase
Vbp   bpsrc 0 pwl(0 {cm - 0.05} 3.5u {cm - 0.05} 3.7u {cm} 8.5u {cm} 8.7u {cm + 0.05})
Vbn   bnsrc 0 pwl(0 {cm - 0.05} 3.5u {cm - 0.05} 3.7u {cm} 8.5u {cm} 8.7u {cm + 0.05})
Rbp   bpsrc bp 2.15k
Rbn   bnsrc bn 2.15k

Xdut  bp bn ap an m mb cal calb pil vdd 0 chopper_in

* amplifier input pair gate, 240/2.5 um
Cap   ap 0 2p
Can   an 0 2p

* test current, +itest then -itest in each M phase
Itest ap 0 pwl(0 0
+ 0.6u 0 0.62u {itest} 1.4u {itest} 1.5u {-itest} 2.4u {-itest} 2.42u 0
+ 5.6u 0 5.62u {itest} 6.4u {itest} 6.5u {-itest} 7.4u {-itest} 7.42u 0
+ 10.6u 0 10.62u {itest} 11.4u {itest} 11.5u {-itest} 12.4u {-itest} 12.42u 0)

.control
set num_threads=1
save v(xdut.mip) v(ap)
tran 1n 12.6u
let drop = v(xdut.mip) - v(ap)

* mean drop over each current plateau
let ron_low_ohm = -1
let ron_mid_ohm = -1
let ron_high_ohm = -1
let failed = 0
let index = 0
while index < 3
  let plus_from = index * 5u + 1.0u
  let plus_to = index * 5u + 1.4u
  let minus_from = index * 5u + 2.0u
  let minus_to = index * 5u + 2.4u
  let drop_plus = -1
  let drop_minus = 1
  meas tran drop_plus  avg drop from=$&plus_from  to=$&plus_to
  meas tran drop_minus avg drop from=$&minus_from to=$&minus_to
  if (drop_plus <= 0) | (drop_minus >= 0)
    let failed = 1
  end
  let ron = (drop_plus - drop_minus) / (2 * current)
  if index = 0
    let ron_low_ohm = ron
  end
  if index = 1
    let ron_mid_ohm = ron
  end
  if index = 2
    let ron_high_ohm = ron
  end
  let index = index + 1
end

if failed = 0
  let ron_ohm = ron_low_ohm
  if ron_mid_ohm > ron_ohm
    let ron_ohm = ron_mid_ohm
  end
  if ron_high_ohm > ron_ohm
    let ron_ohm = ron_high_ohm
  end
  print ron_ohm ron_low_ohm ron_mid_ohm ron_high_ohm
else
  echo "chopper_in: a test current found no drop of its sign, no figures"
end
.endc
.end
