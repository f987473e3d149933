v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {averager.sch   two-pole rhigh and cap_cmim averager} 0 -560 0 0 0.4 0.4 {}
T {Typed out by cells/comparator_sch.py, edit that script. Sections of 5.5 MOhm with 3 pF
and 4.2 MOhm with 4 pF, poles near 3.2 and 29 kHz. The first resistor is large so that
the averager loads the 44 kOhm output low-pass by under 2% up to 40 kHz. It ends on the
preamplifier's gates.
Cw1 to Cw4 are wire-load estimates. Every net holds pF of cap_cmim, so they stay small.} 0 -520 0 0 0.25 0.25 {}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=INP}
C {ipin.sym} 200 -380 0 0 {name=p2 lab=INN}
C {opin.sym} 400 -380 0 0 {name=p3 lab=OUTP}
C {opin.sym} 600 -380 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 0 -340 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=1e-6 l=63.5e-6 model=rhigh body=VSS spiceprefix=X b=59 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=MP}
T {5.5 MOhm, first pole, light load on outlpf} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=MP}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=VSS}
T {3 pF, first pole} 430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=R2 w=1e-6 l=127.7e-6 model=rhigh body=VSS spiceprefix=X b=22 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=MP}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=OUTP}
T {4.2 MOhm, second pole} 830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=OUTP}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=VSS}
T {4 pF, second pole, kT/C 32 uV} 1230 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R3 w=1e-6 l=63.5e-6 model=rhigh body=VSS spiceprefix=X b=59 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=MN}
T {5.5 MOhm, first pole, light load on outlpf} 30 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C3 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l11 lab=MN}
C {lab_pin.sym} 400 230 0 0 {name=l12 lab=VSS}
T {3 pF, first pole} 430 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=R4 w=1e-6 l=127.7e-6 model=rhigh body=VSS spiceprefix=X b=22 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l13 lab=MN}
C {lab_pin.sym} 800 230 0 0 {name=l14 lab=OUTN}
T {4.2 MOhm, second pole} 830 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=C4 model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l15 lab=OUTN}
C {lab_pin.sym} 1200 230 0 0 {name=l16 lab=VSS}
T {4 pF, second pole, kT/C 32 uV} 1230 190 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=MP}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=VSS}
C {capa.sym} 400 400 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 400 370 0 0 {name=l19 lab=MN}
C {lab_pin.sym} 400 430 0 0 {name=l20 lab=VSS}
C {capa.sym} 800 400 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 800 370 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 800 430 0 0 {name=l22 lab=VSS}
C {capa.sym} 1200 400 0 0 {name=Cw4 value=3f m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l23 lab=OUTN}
C {lab_pin.sym} 1200 430 0 0 {name=l24 lab=VSS}
