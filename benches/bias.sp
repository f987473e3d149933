* bias.sp   output currents of the bias mirror
* ---------------------------------------------------------------------------
* Each output feeds a copy of the NMOS diode that takes it: the amplifier's
* 5/2 um, the servo's 4/4 um and the preamplifier's 4/2 um. A zero-volt
* source in each load reads its current.
.options method=gear reltol=1e-4

* supply and reference
Vdd    vdd 0 {vdd}
Ibias  vdd ibias 10u

Xdut   ibias iamp iservo ipre vdd 0 bias

* block diodes
Vamp   iamp   amp_d   0
Vservo iservo servo_d 0
Vpre   ipre   pre_d   0
Xamp   amp_d   amp_d   0 0 sg13_hv_nmos w=5u l=2u ng=1 m=1
Xservo servo_d servo_d 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
Xpre   pre_d   pre_d   0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1

.control
set num_threads=1
op
let iamp_ua = 1e6 * i(vamp)
let iservo_ua = 1e6 * i(vservo)
let ipre_ua = 1e6 * i(vpre)
let amp_load_v = v(iamp)
let servo_load_v = v(iservo)
let pre_load_v = v(ipre)

* largest and smallest output
let iout_max_ua = iamp_ua
let iout_min_ua = iamp_ua
if iservo_ua > iout_max_ua
  let iout_max_ua = iservo_ua
end
if ipre_ua > iout_max_ua
  let iout_max_ua = ipre_ua
end
if iservo_ua < iout_min_ua
  let iout_min_ua = iservo_ua
end
if ipre_ua < iout_min_ua
  let iout_min_ua = ipre_ua
end
print iout_max_ua iout_min_ua iamp_ua iservo_ua ipre_ua amp_load_v servo_load_v pre_load_v
.endc
.end
