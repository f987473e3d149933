v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shaper.sch   spike-shaping low-pass, rppd and cap_cmim} 0 -300 0 0 0.4 0.4 {}
T {60 ns per side: 12 kOhm into 5 pF
Cw1 and Cw2 are wire-load estimates, small beside C1 and C2.} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -170 0 0 {name=p2 lab=INN}
C {opin.sym} 200 -200 0 0 {name=p3 lab=OUTP}
C {opin.sym} 200 -170 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 400 -200 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R1 w=2e-6 l=92e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=OUTP}
T {12 kOhm, series R of the 60 ns pole} 130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=2e-6 l=92e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 100 150 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 120 0 0 {name=l5 lab=OUTP}
C {lab_pin.sym} 100 180 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 150 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 300 180 0 0 {name=l8 lab=VSS}
T {as R1} 330 -10 0 0 0.2 0.2 {}
T {5 pF, 60 ns with R1} 130 140 0 0 0.2 0.2 {}
T {as C1} 330 140 0 0 0.2 0.2 {}
C {capa.sym} 500 150 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 500 120 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 500 180 0 0 {name=l10 lab=VSS}
C {capa.sym} 650 150 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 650 120 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 650 180 0 0 {name=l12 lab=VSS}
