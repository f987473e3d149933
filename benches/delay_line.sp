* ---------------------------------------------------------------------------
* delay_line.sp   delay line sweep over all 32 codes
* ---------------------------------------------------------------------------
.options method=gear reltol=1e-4
.csparam supply = {vdd}

* supply and clock
Vdd   vdd 0  {vdd}
Vclk  clk 0  pulse(0 {vdd} 100n 2n 2n 2498n 5000n)
Rclk  clk in 200

* code bits, altered by the sweep
Vc0   c0  0  0
Vc1   c1  0  0
Vc2   c2  0  0
Vc3   c3  0  0
Vc4   c4  0  0

X1    in out c0 c1 c2 c3 c4 vdd 0 delay_line

* phase_gen input estimate
Cload out 0  20f

.control
set num_threads=1
save v(in) v(out) i(vdd)
let half = supply / 2

let code = 0
let failed = 0
let previous = 0
let min_step = 1
while code < 32

  * code bits
  let rest = code
  let bit = 16
  let index = 4
  while index >= 0
    let level = 0
    if rest >= bit
      let level = supply
      let rest = rest - bit
    end
    if index = 4
      alter vc4 dc = $&level
    end
    if index = 3
      alter vc3 dc = $&level
    end
    if index = 2
      alter vc2 dc = $&level
    end
    if index = 1
      alter vc1 dc = $&level
    end
    if index = 0
      alter vc0 dc = $&level
    end
    let bit = bit / 2
    let index = index - 1
  end

  * code 12 runs one full period for the supply current
  if code = 12
    tran 2n 5.1u
  else
    tran 2n 2.9u
  end

  let in_rise = -1
  let in_fall = -1
  let out_rise = -1
  let out_fall = -1
  meas tran in_rise  when v(in)=$&half  rise=1
  meas tran out_rise when v(out)=$&half rise=1
  meas tran in_fall  when v(in)=$&half  fall=1
  meas tran out_fall when v(out)=$&half fall=1
  if (in_rise <= 0) | (in_fall <= 0) | (out_rise < in_rise) | (out_fall < in_fall)
    let failed = 1
  end
  let idd_avg = 1
  if code = 12
    meas tran idd_avg avg i(vdd) from=0.1u to=5.1u
    if idd_avg >= 0
      let failed = 1
    end
  end
  let rise_ns = (out_rise - in_rise) * 1e9
  let fall_ns = (out_fall - in_fall) * 1e9
  let idd_now = idd_avg
  echo "code $&code rise $&rise_ns ns fall $&fall_ns ns"

  * results go to const, the transient plot is dropped
  set rise = "$&rise_ns"
  set fall = "$&fall_ns"
  set supply_current = "$&idd_now"
  set run_failed = "$&failed"
  setplot const
  destroy all
  let rise_ns = $rise
  let fall_ns = $fall
  let failed = $run_failed

  if code > 0
    let step = rise_ns - previous
    if step < min_step
      let min_step = step
    end
  end
  let previous = rise_ns

  if code = 0
    let delay_c0_ns = rise_ns
    let skew0 = abs(rise_ns - fall_ns)
  end
  if code = 12
    let delay_c12_ns = rise_ns
    let skew12 = abs(rise_ns - fall_ns)
    let supply_amps = $supply_current
  end
  if code = 31
    let delay_c31_ns = rise_ns
    let skew31 = abs(rise_ns - fall_ns)
  end

  let code = code + 1
end

if failed = 0
  let step_ns = (delay_c31_ns - delay_c0_ns) / 31
  let monotonic = 0
  if min_step > 0
    let monotonic = 1
  end
  let duty_error_ns = skew0
  if skew12 > duty_error_ns
    let duty_error_ns = skew12
  end
  if skew31 > duty_error_ns
    let duty_error_ns = skew31
  end
  let idd_ua = -supply_amps * 1e6
  print delay_c0_ns delay_c12_ns delay_c31_ns step_ns monotonic duty_error_ns idd_ua
else
  echo "delay_line: a measurement failed, no figures"
end
.endc
.end
