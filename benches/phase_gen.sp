* ---------------------------------------------------------------------------
* phase_gen.sp   clock path from CLK to the demodulator phases
* ---------------------------------------------------------------------------
.options method=gear reltol=1e-4
.csparam supply = {vdd}

* supplies, phase_gen on its own source for its current
Vdd   vdd  0 {vdd}
Vddp  vddp 0 {vdd}
Vddd  vddd 0 {vddd}

* logic clock and calibration mode
Vclk  clk  0 pulse(0 {vddd} 100n 2n 2n 2498n 5000n)
Rclk  clk  clka 200
Vcal  cal  0 {vdd}

* code 12
Vc0   c0   0 0
Vc1   c1   0 0
Vc2   c2   0 {vdd}
Vc3   c3   0 {vdd}
Vc4   c4   0 0

Xup   clka ck ckb vddd vdd 0 level_up
Xph   ck dl cal m mb d db dlin lat az azb pil vddp 0 phase_gen
Xdl   dlin dl c0 c1 c2 c3 c4 vdd 0 delay_line

* switch gates and comparator loads
Cm    m    0 0.3p
Cmb   mb   0 0.3p
Cd    d    0 0.3p
Cdb   db   0 0.3p
Clat  lat  0 50f
Caz   az   0 100f
Cazb  azb  0 100f
Cpil  pil  0 100f
Cckb  ckb  0 10f

.control
set num_threads=1
save v(m) v(mb) v(d) v(db) i(vddp)
let half = supply / 2
tran 1n 7.9u

* second period
let m_rise = -1
let m_fall = -1
let mb_rise = -1
let mb_fall = -1
let d_rise = -1
let d_fall = -1
let db_rise = -1
let db_fall = -1
let idd_avg = 1
meas tran m_rise  when v(m)=$&half  rise=2
meas tran m_fall  when v(m)=$&half  fall=2
meas tran mb_rise when v(mb)=$&half rise=2
meas tran mb_fall when v(mb)=$&half fall=2
meas tran d_rise  when v(d)=$&half  rise=2
meas tran d_fall  when v(d)=$&half  fall=2
meas tran db_rise when v(db)=$&half rise=2
meas tran db_fall when v(db)=$&half fall=2
meas tran idd_avg avg i(vddp) from=2.6u to=7.6u

let failed = 0
if (m_rise < 5u) | (m_fall < 7.5u) | (mb_rise < 7.5u) | (mb_fall < 5u)
  let failed = 1
end
if (d_rise < 5u) | (d_fall < 7.5u) | (db_rise < 7.5u) | (db_fall < 5u)
  let failed = 1
end
if idd_avg >= 0
  let failed = 1
end

if failed = 0
  let skew_m_ns = abs(m_rise - mb_fall) * 1e9
  let other = abs(m_fall - mb_rise) * 1e9
  if other > skew_m_ns
    let skew_m_ns = other
  end
  let skew_d_ns = abs(d_rise - db_fall) * 1e9
  let other = abs(d_fall - db_rise) * 1e9
  if other > skew_d_ns
    let skew_d_ns = other
  end
  let delay_md_ns = (d_rise - m_rise) * 1e9
  let duty_m_ns = (m_fall - m_rise) * 1e9 - 2500
  let duty_d_ns = (d_fall - d_rise) * 1e9 - 2500
  let idd_ua = -idd_avg * 1e6
  print skew_m_ns skew_d_ns delay_md_ns duty_m_ns duty_d_ns idd_ua
else
  echo "phase_gen: a measurement failed, no figures"
end
.endc
.end
