* ---------------------------------------------------------------------------
* bridge.spice   Wheatstone-bridge microphone fixture for the benches
* ---------------------------------------------------------------------------
* Four ideal arms of rbridge with 3 pF on each node. The differential signal
* v(SIG) enters in series with the two outputs, half on each, and the common-
* mode signal v(CM) on both, so that the source impedance stays the bridge's.
* noisy=0 makes the arms silent for the noise bench.

.subckt bridge BRT BRB INP INN SIG CM rbridge=4.3k noisy=1
R1 BRT NP  {rbridge} noisy={noisy}
R2 NP  BRB {rbridge} noisy={noisy}
R3 BRT NN  {rbridge} noisy={noisy}
R4 NN  BRB {rbridge} noisy={noisy}
E1 INP XP  SIG 0 0.5
E2 XN  INN SIG 0 0.5
E3 XP  NP  CM  0 1
E4 XN  NN  CM  0 1
C1 BRT 0 3p
C2 BRB 0 3p
C3 INP 0 3p
C4 INN 0 3p
.ends bridge
