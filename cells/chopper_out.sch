v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopper_out.sch   demodulator, four transmission gates} 0 -560 0 0 0.4 0.4 {}
T {Typed out by cells/tg_array.py, edit that script. The gates drive the output low-pass,
whose 88 kOhm makes their Ron negligible. Cw1 and Cw2 are wire-load estimates.} 0 -520 0 0 0.25 0.25 {}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=INP}
C {ipin.sym} 200 -380 0 0 {name=p2 lab=INN}
C {opin.sym} 400 -380 0 0 {name=p3 lab=OUTP}
C {opin.sym} 600 -380 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 0 -340 0 0 {name=p5 lab=D}
C {ipin.sym} 200 -340 0 0 {name=p6 lab=DB}
C {iopin.sym} 400 -340 0 0 {name=p7 lab=VDD}
C {iopin.sym} 600 -340 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=OUTP}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
T {small: Ron adds to 88 kOhm, charge injection stays low} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MP1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=DB}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=INP}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {PMOS twice as wide for equal Ron} 550 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 150 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 120 120 0 1 {name=l9 lab=INN}
C {lab_pin.sym} 80 150 0 0 {name=l10 lab=D}
C {lab_pin.sym} 120 180 0 1 {name=l11 lab=OUTN}
C {lab_pin.sym} 120 150 0 1 {name=l12 lab=VSS}
T {as MN1} 150 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 150 0 0 {name=MP2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u}
C {lab_pin.sym} 520 120 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} 480 150 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 520 180 0 1 {name=l15 lab=INN}
C {lab_pin.sym} 520 150 0 1 {name=l16 lab=VDD}
T {PMOS twice as wide for equal Ron} 550 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 120 270 0 1 {name=l17 lab=INP}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=DB}
C {lab_pin.sym} 120 330 0 1 {name=l19 lab=OUTN}
C {lab_pin.sym} 120 300 0 1 {name=l20 lab=VSS}
T {crossed, as MN1} 150 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=MP3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u}
C {lab_pin.sym} 520 270 0 1 {name=l21 lab=OUTN}
C {lab_pin.sym} 480 300 0 0 {name=l22 lab=D}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=INP}
C {lab_pin.sym} 520 300 0 1 {name=l24 lab=VDD}
T {PMOS twice as wide for equal Ron} 550 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 450 0 0 {name=MN4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 120 420 0 1 {name=l25 lab=INN}
C {lab_pin.sym} 80 450 0 0 {name=l26 lab=DB}
C {lab_pin.sym} 120 480 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 120 450 0 1 {name=l28 lab=VSS}
T {crossed, as MN1} 150 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 450 0 0 {name=MP4 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u}
C {lab_pin.sym} 520 420 0 1 {name=l29 lab=OUTP}
C {lab_pin.sym} 480 450 0 0 {name=l30 lab=D}
C {lab_pin.sym} 520 480 0 1 {name=l31 lab=INN}
C {lab_pin.sym} 520 450 0 1 {name=l32 lab=VDD}
T {PMOS twice as wide for equal Ron} 550 440 0 0 0.2 0.2 {}
C {capa.sym} 1300 0 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l33 lab=OUTP}
C {lab_pin.sym} 1300 30 0 0 {name=l34 lab=VSS}
C {capa.sym} 1450 0 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 1450 -30 0 0 {name=l35 lab=OUTN}
C {lab_pin.sym} 1450 30 0 0 {name=l36 lab=VSS}
