comparator path offset search
* ---------------------------------------------------------------------------
* comparator.sp   averager, preamp and strongarm offset search
* ---------------------------------------------------------------------------

.param vref = {vdd/2+0.3}
.param vin  = 0
.param kmp  = 1
.param kmn  = 1
.param kop  = 1
.param kon  = 1
.param emp  = 0
.param emn  = 0
.param eop  = 0
.param eon  = 0

* ---------------------------------------------------------------------------
* supplies and bias
* ---------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 1k
Cref vref 0 10p
Ibn  vdd  ibn 10u

* ---------------------------------------------------------------------------
* channel output: shaper and output low-pass resistance, their capacitance
* and the 10 pF load
* ---------------------------------------------------------------------------
Vsp  sp  0 {vref+vin/2}
Vsn  sn  0 {vref-vin/2}
Rsp  sp  chp 56k
Rsn  sn  chn 56k
Cchp chp 0 36p
Cchn chn 0 36p

* ---------------------------------------------------------------------------
* phases: CLK high decides, AZ is CLK delayed by 100 ns
* ---------------------------------------------------------------------------
* CLK first rises at 5 us so that the first decision follows a whole AZ and
* amplify cycle. AZ starts high, so the operating point holds the reset state.
Vclk  clks  0 pulse(0 {vdd} 5u 2n 2n 2.498u 5u)
Vaz   azs   0 pulse({vdd} 0 2.6u 2n 2n 2.498u 5u)
Vazb  azbs  0 pulse(0 {vdd} 2.6u 2n 2n 2.498u 5u)
Rclk  clks  clk 200
Raz   azs   az  200
Razb  azbs  azb 200

* time-step bounds of 0.2 ns for 4 ns after each CLK and AZ edge (at 0, 0.1,
* 2.5 and 2.6 us of each period), where a step that spans the edge sent the
* Newton iteration to NaN (doc/failures.md, 12 and 15)
NGCK  clk vdd step_clock
NGAZ  clk vdd step_az
NGAZB clk vdd step_azb
.model step_clock step_guard low=1 high=1 bound=0.2n period=5u delay=2.5u window=4n
.model step_az    step_guard low=1 high=1 bound=0.2n period=5u delay=0.1u window=4n
.model step_azb   step_guard low=1 high=1 bound=0.2n period=5u delay=2.6u window=4n

* ---------------------------------------------------------------------------
* comparator path
* ---------------------------------------------------------------------------
Xavg chp chn avp avn 0 averager
Vqp  avp avpi 0
Vqn  avn avni 0
Xpre avpi avni pp pn az azb vref ibn vdd 0 preamp
Xsa  pp pn clk q qb vdd 0 strongarm

* level_down input, estimated
Cq  q  0 10f
Cqb qb 0 10f

* averager starts settled, latch starts reset
.ic v(chp)={vref+vin/2} v(xavg.mp)={vref+kmp*vin/2+emp} v(avp)={vref+kop*vin/2+eop}
.ic v(chn)={vref-vin/2} v(xavg.mn)={vref-kmn*vin/2+emn} v(avn)={vref-kon*vin/2+eon}
.ic v(q)=0 v(qb)={vdd}

.options method=gear reltol=1e-4 trtol=1

.control
set num_threads=1

* Vectors made by let live in the plot of the last run, so the search state
* is kept in variables and read back with $.
let supply = @vdd[dc]
let vrefv = @vref[dc]
set supply = $&supply
set vrefv = $&vrefv
set vtop = 2m
set vbot = -2m
set steps = 12
set bad = 0

* ---------------------------------------------------------------------------
* settled averager at zero and 1 mV
* ---------------------------------------------------------------------------
* The preamp input switches pump a little charge into the averager every
* period, and the gate capacitance they connect loads it like a switched
* resistor. Both are found from two long runs, one at zero input and one at
* 1 mV, and every trial starts from the settled state that they give.
* Node voltages go into variables only as differences from VREF, because a
* variable keeps six digits.
save v(xavg.mp) v(xavg.mn) v(avp) v(avn) i(vqp) i(vqn)
set probe = 1m

alterparam vin = 0
reset
tran 10n 300u 0 20n
let last = length(time) - 1
if time[last] < 299u
  set bad = 1
  echo "comparator: settling run at zero input did not finish"
end
let zmp = v(xavg.mp)[last] - $vrefv
let zmn = v(xavg.mn)[last] - $vrefv
let zop = v(avp)[last] - $vrefv
let zon = v(avn)[last] - $vrefv
set zmp = $&zmp
set zmn = $&zmn
set zop = $&zop
set zon = $&zon

* net differential charge per period into the preamplifier's inputs, over
* the last ten periods, and the offset that it leaves on the averager,
* referred to the channel input with the nominal gain of 20
let iqd = i(vqp) - i(vqn)
meas tran iq_avg avg iqd from=250u to=300u
let charge_fc = iq_avg*5u*1e15
let charge_offset_uv = (v(avp)[last] - v(avn)[last])/20*1e6
set charge_fc = $&charge_fc
set charge_offset_uv = $&charge_offset_uv
destroy all

alterparam vin = $probe
reset
tran 10n 300u 0 20n
let last = length(time) - 1
if time[last] < 299u
  set bad = 1
  echo "comparator: settling run at 1 mV did not finish"
end
let kmp = 2*(v(xavg.mp)[last] - $vrefv - $zmp)/$probe
let kmn = -2*(v(xavg.mn)[last] - $vrefv - $zmn)/$probe
let kop = 2*(v(avp)[last] - $vrefv - $zop)/$probe
let kon = -2*(v(avn)[last] - $vrefv - $zon)/$probe
let emp = $zmp
let emn = $zmn
let eop = $zop
let eon = $zon
let settled_uv = (eop - eon)*1e6
let ratio = (kop + kon)/2
echo "comparator: averager settles $&settled_uv uV off at zero input, ratio $&ratio"
alterparam kmp = $&kmp
alterparam kmn = $&kmn
alterparam kop = $&kop
alterparam kon = $&kon
alterparam emp = $&emp
alterparam emn = $&emn
alterparam eop = $&eop
alterparam eon = $&eon
destroy all

* ---------------------------------------------------------------------------
* both ends of the range must decide
* ---------------------------------------------------------------------------
* Decisions fall at 5 us and 10 us, and q is read after the second one.
save v(q) v(clk) i(vdd)
alterparam vin = $vtop
reset
tran 2n 12.6u 0 20n
let last = length(time) - 1
let qtop = v(q)[last]
if time[last] < 12.5u or qtop < 0.8*$supply
  set bad = 1
  echo "comparator: no high decision at the top of the range"
end
destroy all

alterparam vin = $vbot
reset
tran 2n 12.6u 0 20n
let last = length(time) - 1
let qbot = v(q)[last]
if time[last] < 12.5u or qbot > 0.2*$supply
  set bad = 1
  echo "comparator: no low decision at the bottom of the range"
end
destroy all

* ---------------------------------------------------------------------------
* binary search
* ---------------------------------------------------------------------------
set high = $vtop
set low = $vbot
set n = 0
while $n < $steps
  let mid = ($high + $low)/2
  set mid = $&mid
  alterparam vin = $mid
  reset
  tran 2n 12.6u 0 20n
  let last = length(time) - 1
  let qmid = v(q)[last]
  if time[last] < 12.5u
    set bad = 1
    echo "comparator: trial run did not finish"
    break
  end
  if qmid > 0.8*$supply
    set high = $mid
  else
    if qmid < 0.2*$supply
      set low = $mid
    else
      set bad = 1
      echo "comparator: latch output between levels in the search"
      break
    end
  end
  echo "comparator: vin = $mid q = $&qmid"
  destroy all
  let n = $n + 1
  set n = $&n
end

* ---------------------------------------------------------------------------
* 20 uV either side of the threshold
* ---------------------------------------------------------------------------
let above = ($high + $low)/2 + 20u
let below = ($high + $low)/2 - 20u
set above = $&above
set below = $&below

alterparam vin = $above
reset
tran 2n 12.6u 0 20n
let last = length(time) - 1
let tclk = -1
let tq = -1
meas tran tclk when v(clk)=$&supply/2 rise=1
meas tran tq when v(q)=0.9*$&supply rise=1
if time[last] < 12.5u or v(q)[last] < 0.8*$supply or tclk < 0 or tq < tclk
  set bad = 1
  echo "comparator: no clean high decision 20 uV above the threshold"
end
let small = (tq - tclk)*1e9
set small = $&small
destroy all

alterparam vin = $below
reset
tran 2n 12.6u 0 20n
let last = length(time) - 1
if time[last] < 12.5u or v(q)[last] > 0.2*$supply
  set bad = 1
  echo "comparator: no clean low decision 20 uV below the threshold"
end
destroy all

* ---------------------------------------------------------------------------
* decision time and supply current at 1 mV
* ---------------------------------------------------------------------------
alterparam vin = 1m
reset
tran 2n 12.6u 0 20n
let tclk = -1
let tq = -1
let iavg = 1
meas tran tclk when v(clk)=$&supply/2 rise=1
meas tran tq when v(q)=0.9*$&supply rise=1
meas tran iavg avg i(vdd) from=5u to=10u
if tclk < 0 or tq < tclk or iavg > 0
  set bad = 1
  echo "comparator: no decision time or supply current at 1 mV"
end

if $bad = 0
  let offset_uv = ($high + $low)/2*1e6
  let decide_ns = (tq - tclk)*1e9
  let idd_ua = -iavg*1e6
  let decide_20uv_ns = $small
  print offset_uv
  let charge_fc = $charge_fc
  let charge_offset_uv = $charge_offset_uv
  print charge_fc charge_offset_uv
  print decide_20uv_ns
  print decide_ns
  print idd_ua
end
.endc

.end
