* averager.sp   poles of the two-pole averager, each side
* ---------------------------------------------------------------------------
* Each side is a ladder R1, C1, R2, C2, so 1/H(s) = 1 + a s + b s^2 and its
* poles are the roots of b s^2 + a s + 1. a and b are read from one ac point
* well below the first pole, where the higher terms that the resistors' own
* capacitance adds stay below 1e-3 of the result: Im(1/H) = a w and
* Re(1/H) = 1 - b w^2.
.csparam supply = {vdd}
.param vref = {0.591 * vdd}
.param frequency = 300
.csparam fprobe = {frequency}

* supply
Vdd   vdd  0 {vdd}

* inputs at the output common mode, the block unloaded as on the preamplifier's gates
Vinp  inp 0 dc {vref} ac 1
Vinn  inn 0 dc {vref} ac 1
Xavg  inp inn outp outn 0 averager

.control
set num_threads=1
save v(outp) v(outn) v(xavg.mp) v(xavg.mn)
ac lin 1 $&fprobe $&fprobe
let w = 2 * pi * fprobe
let hp = 1 / v(outp)
let hn = 1 / v(outn)
let ap = imag(hp) / w
let bp = (1 - real(hp)) / (w * w)
let an = imag(hn) / w
let bn = (1 - real(hn)) / (w * w)
if (ap <= 0) | (bp <= 0) | (an <= 0) | (bn <= 0) | (ap * ap < 4 * bp) | (an * an < 4 * bn)
  echo "averager: the ladder gave no two real poles, no figures"
  quit 1
end

* poles in kHz, the low one from the stable form of the root
let low_p_khz = 1e-3 * 2 / (ap + sqrt(ap * ap - 4 * bp)) / (2 * pi)
let high_p_khz = 1e-3 * (ap + sqrt(ap * ap - 4 * bp)) / (2 * bp) / (2 * pi)
let low_n_khz = 1e-3 * 2 / (an + sqrt(an * an - 4 * bn)) / (2 * pi)
let high_n_khz = 1e-3 * (an + sqrt(an * an - 4 * bn)) / (2 * bn) / (2 * pi)
let pole_low_khz = low_p_khz
if low_n_khz < pole_low_khz
  let pole_low_khz = low_n_khz
end
let pole_high_khz = high_p_khz
if high_n_khz < pole_high_khz
  let pole_high_khz = high_n_khz
end
let pole_diff_pct = 100 * abs(low_p_khz - low_n_khz) / pole_low_khz
if 100 * abs(high_p_khz - high_n_khz) / pole_high_khz > pole_diff_pct
  let pole_diff_pct = 100 * abs(high_p_khz - high_n_khz) / pole_high_khz
end
print pole_low_khz pole_high_khz pole_diff_pct low_p_khz low_n_khz high_p_khz high_n_khz
.endc
.end
