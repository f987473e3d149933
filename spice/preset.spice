* ---------------------------------------------------------------------------
* preset.spice   averager preset switches of the offset benches
* ---------------------------------------------------------------------------
* Bench only. Four 10 mS conductances tie the averager's inner and outer nodes
* to presetp and presetn while presetc is high; presetc comes through 1 kOhm
* and 10 pF, so the switches close and open over about 30 ns. A bench sets
* the levels with alter vpp, vpn and vpc.
*
* alter takes a value through a control variable, which keeps six digits, so
* a level near 1.96 V would land on a 10 uV grid. A bench that needs finer
* levels sets a round base with vpb once and alters vpp and vpn by the
* difference from it.

VPB   presetb 0 0
VPP   presetp presetb 0
VPN   presetn presetb 0
VPC   presetcs 0 0
RPC   presetcs presetc 1k
CPC   presetc 0 10p
BPRE1 xfix.xdut.xavg.mp presetp i = v(xfix.xdut.xavg.mp, presetp)*10m*max(0, min(1, v(presetc)))
BPRE2 xfix.xdut.vap     presetp i = v(xfix.xdut.vap, presetp)*10m*max(0, min(1, v(presetc)))
BPRE3 xfix.xdut.xavg.mn presetn i = v(xfix.xdut.xavg.mn, presetn)*10m*max(0, min(1, v(presetc)))
BPRE4 xfix.xdut.van     presetn i = v(xfix.xdut.van, presetn)*10m*max(0, min(1, v(presetc)))
