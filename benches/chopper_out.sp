* chopper_out.sp   on-resistance and clock coupling of the demodulator
* ---------------------------------------------------------------------------
* With D high, gate 1 (MN1, MP1) joins INP to OUTP. A test current of
* +-itest is drawn from OUTP at three input levels, VREF and VREF +-0.3 V,
* and each on-resistance is the change of V(INP) - V(OUTP) over the change
* of the current, which cancels any offset.
*
* Two more copies hold every pin on a source and drive one clock with a
* 1 V ac signal. The current that it pushes into the OUTP and OUTN sources
* gives the coupling capacitance of that clock into each output.
.csparam supply = {vdd}
.param vref = {0.591 * vdd}
.param itest = 10u
.csparam current = {itest}
.csparam minus = {-itest}
.csparam step = {2 * itest}
.csparam low = {vref - 0.3}
.csparam high = {vref + 0.3}
.param frequency = 1meg
.csparam fprobe = {frequency}

* supply
Vdd   vdd  0 {vdd}

* ---------------------------------------------------------------------------
* on-resistance, D high
* ---------------------------------------------------------------------------
Vd    d  0 {vdd}
Vdb   db 0 0
Vinp  inp 0 {vref}
Vinn  inn 0 {vref}
Itest outp 0 0
Xron  inp inn outp outn d db vdd 0 chopper_out

* ---------------------------------------------------------------------------
* clock coupling, D high, one clock driven at a time
* ---------------------------------------------------------------------------
Vcd    cd    0 dc {vdd} ac 1
Vcdb   cdb   0 0
Vcip   cip   0 {vref}
Vcin   cin   0 {vref}
Vcop   cop   0 {vref}
Vcon   con   0 {vref}
Xcd    cip cin cop con cd cdb vdd 0 chopper_out

Vkd    kd    0 {vdd}
Vkdb   kdb   0 dc 0 ac 1
Vkip   kip   0 {vref}
Vkin   kin   0 {vref}
Vkop   kop   0 {vref}
Vkon   kon   0 {vref}
Xcdb   kip kin kop kon kd kdb vdd 0 chopper_out

.control
set num_threads=1

* drop at -itest and +itest, each input level
dc Itest $&minus $&current $&step Vinp $&low $&high 0.3
let drop = v(inp) - v(outp)
if length(drop) <> 6
  echo "chopper_out: the sweep gave $&length(drop) points, not 6, no figures"
  quit 1
end
let ron_low_ohm = (drop[1] - drop[0]) / (2 * current)
let ron_mid_ohm = (drop[3] - drop[2]) / (2 * current)
let ron_high_ohm = (drop[5] - drop[4]) / (2 * current)
let ron_ohm = ron_low_ohm
if ron_mid_ohm > ron_ohm
  let ron_ohm = ron_mid_ohm
end
if ron_high_ohm > ron_ohm
  let ron_ohm = ron_high_ohm
end
print ron_ohm ron_low_ohm ron_mid_ohm ron_high_ohm

* coupling, C = Im(I) / (2 pi f), current into each output source
ac lin 1 $&fprobe $&fprobe
let scale = 1e15 / (2 * pi * fprobe)
let d_outp_ff = imag(i(vcop)) * scale
let d_outn_ff = imag(i(vcon)) * scale
let db_outp_ff = imag(i(vkop)) * scale
let db_outn_ff = imag(i(vkon)) * scale
let coupling_diff_ff = abs(d_outp_ff - d_outn_ff)
if abs(db_outp_ff - db_outn_ff) > coupling_diff_ff
  let coupling_diff_ff = abs(db_outp_ff - db_outn_ff)
end
print d_outp_ff d_outn_ff db_outp_ff db_outn_ff coupling_diff_ff
.endc
.end
