v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outlpf.sch   output low-pass, rppd and cap_cmim} 0 -300 0 0 0.4 0.4 {}
T {44 kOhm into 26 pF here and the 10 pF external load puts the pole near 100 kHz.
The low resistance keeps the load of the averager below 2% up to 40 kHz.
Cw1 and Cw2 are wire-load estimates, small beside C1 and C2.} 0 -260 0 0 0.25 0.25 {}
C {ipin.sym} 0 -170 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -140 0 0 {name=p2 lab=INN}
C {opin.sym} 200 -170 0 0 {name=p3 lab=OUTP}
C {opin.sym} 200 -140 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 400 -170 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1 w=1e-6 l=180.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=OUTP}
T {44 kOhm, 1 um wide for matching} 130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=1e-6 l=180.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=OUTN}
T {as R1} 430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 150 0 0 {name=C1 model=cap_cmim w=131.7e-6 l=131.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 120 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 100 180 0 0 {name=l6 lab=VSS}
T {26 pF, with the 10 pF load} 130 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=C2 model=cap_cmim w=131.7e-6 l=131.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 120 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 400 180 0 0 {name=l8 lab=VSS}
T {as C1} 430 140 0 0 0.2 0.2 {}
C {capa.sym} 600 150 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 600 120 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 600 180 0 0 {name=l10 lab=VSS}
C {capa.sym} 750 150 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 750 120 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 750 180 0 0 {name=l12 lab=VSS}
