* avg_load   averager load on the output low-pass, AC
* ---------------------------------------------------------------------------
* Two copies of the output low-pass with the 10 pF output load, driven through
* the shaper's 12 kOhm and a demodulator gate's 150 Ohm; one carries the
* averager and the preamplifier's gates, the other nothing more. load_pct is
* the worst drop of the first against the second from 1 to 40 kHz.

.param vref = {vdd/2+0.3}

Vdd   vdd  0 {vdd}
Vcm   cm   0 {vref}
Ib    vdd  ibn 10u
Vaz   az   0 0
Vazb  azb  0 {vdd}

* ---------------------------------------------------------------------------
* low-pass with averager and preamplifier
* ---------------------------------------------------------------------------
Vinp  ip   cm dc 0 ac 0.5
Vinn  in   cm dc 0 ac 0.5 180
Rsp   ip   dp 12.15k
Rsn   in   dn 12.15k
Xlpf  dp dn outp outn 0 outlpf
Clp   outp 0 10p
Cln   outn 0 10p
Xavg  outp outn avp avn 0 averager
Xpre  avp avn pp pn az azb cm ibn vdd 0 preamp

* ---------------------------------------------------------------------------
* reference: low-pass and load only
* ---------------------------------------------------------------------------
Vrp   rp   cm dc 0 ac 0.5
Vrn   rn   cm dc 0 ac 0.5 180
Rrp   rp   rdp 12.15k
Rrn   rn   rdn 12.15k
Xref  rdp rdn refp refn 0 outlpf
Crp   refp 0 10p
Crn   refn 0 10p

* preamplifier storage nodes, bench only
* With auto-zero open these nodes have no DC path. 1 GOhm to VREF holds them
* within 0.1 mV of it against the switch leakage at 85 C.
RHB1P xpre.b1p cm 1e9
RHB1N xpre.b1n cm 1e9
RHP   pp       cm 1e9
RHN   pn       cm 1e9

* operating-point hints
* Typical values. Without them the slow corner needs gmin stepping.
.nodeset v(ibn)=0.920 v(xpre.t2)={vref-0.904}

.options method=gear reltol=1e-4
.save v(outp) v(outn) v(refp) v(refn)

.control
set num_threads=1
ac dec 40 1k 40k
let ratio = mag(v(outp)-v(outn))/mag(v(refp)-v(refn))
let drop = 100*(1 - ratio)
meas ac load_pct max drop from=1k to=40k
meas ac load_5k_pct find drop at=5k
print load_pct load_5k_pct
.endc
.end
