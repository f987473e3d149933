* shaper.sp   time constant of each shaper side and their difference
* ---------------------------------------------------------------------------
* A differential step of +-10 mV from VDD/2 + 0.3 V with a 10 ps edge, so
* that the coupling between the outputs counts as it does for a spike. Each
* output is timed to 63.2% of its step from the middle of the edge. The
* shaper is on its own, with no load on its outputs. tau_ns is printed once
* for each side, so both are judged.
.param cm = {vdd / 2 + 0.3}
.param step = 10m
.param start = 10n
.param edge = 10p
.csparam rise_level = {cm + (1 - exp(-1)) * step}
.csparam fall_level = {cm - (1 - exp(-1)) * step}
.csparam origin = {start + edge / 2}

Vinp  inp 0 pwl(0 {cm} {start} {cm} {start + edge} {cm + step})
Vinn  inn 0 pwl(0 {cm} {start} {cm} {start + edge} {cm - step})

Xdut  inp inn outp outn 0 shaper

.options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set num_threads=1
save v(outp) v(outn)
tran 20p 200n 0 20p

let crossing_p = -1
let crossing_n = -1
meas tran crossing_p when v(outp)=$&rise_level rise=1
meas tran crossing_n when v(outn)=$&fall_level fall=1

if (crossing_p > origin) & (crossing_n > origin)
  let tau_p_ns = (crossing_p - origin) * 1e9
  let tau_n_ns = (crossing_n - origin) * 1e9
  let tau_split_ns = tau_p_ns - tau_n_ns
  let tau_ns = tau_p_ns
  print tau_ns
  let tau_ns = tau_n_ns
  print tau_ns
  print tau_split_ns tau_p_ns tau_n_ns
else
  echo "shaper: an output never reached 63.2% of the step, no figures"
end
.endc
.end
