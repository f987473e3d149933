* ---------------------------------------------------------------------------
* catchop_analog.spice   analog channel of catchop, leaf cells joined
* ---------------------------------------------------------------------------
* Hand-written. CLK, CAL and CODE0..CODE4 are VDDD-level inputs and DEC is the
* comparator decision at VDDD level. DEC high means that the demodulator delay
* is too short, so the search keeps the trial bit.

.subckt catchop_analog VDD VSS VDDD IBIAS CLK CAL CODE0 CODE1 CODE2 CODE3 CODE4
+ BRT BRB INP INN OUTP OUTN DEC

* bias and bridge servo
xbias   IBIAS IAMP ISERVO IPRE VDD VSS bias
xservo  INP INN BRT BRB VREF ISERVO VDD VSS servo

* level shifters into the VDD domain, the fast one for the clock only
xup_clk  CLK   CK    CKN   VDDD VDD VSS level_up
xup_cal  CAL   CALH  CALB  VDDD VDD VSS level_static
xup_c0   CODE0 C0    C0N   VDDD VDD VSS level_static
xup_c1   CODE1 C1    C1N   VDDD VDD VSS level_static
xup_c2   CODE2 C2    C2N   VDDD VDD VSS level_static
xup_c3   CODE3 C3    C3N   VDDD VDD VSS level_static
xup_c4   CODE4 C4    C4N   VDDD VDD VSS level_static

* clock phases and demodulator delay
xphase  CK DL CALH M MB D DB DLIN LAT AZ AZB PIL VDD VSS phase_gen
xdelay  DLIN DL C0 C1 C2 C3 C4 VDD VSS delay_line

* signal path
xmod    INP INN AP AN M MB CALH CALB PIL VDD VSS chopper_in
xamp    AP AN AOP AON AOP AON VREF IAMP VDD VSS amp
xshape  AOP AON SP SN VSS shaper
xdemod  SP SN DP DN D DB VDD VSS chopper_out
xlpf    DP DN OUTP OUTN VSS outlpf

* calibration comparator
xavg    OUTP OUTN VAP VAN VSS averager
xpre    VAP VAN POP PON AZ AZB VREF IPRE VDD VSS preamp
xlatch  POP PON LAT Q QB VDD VSS strongarm
xdown   Q DEC VDD VDDD VSS level_down
.ends catchop_analog
