v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo.sch   bridge common-mode servo and VREF} 0 -420 0 0 0.4 0.4 {}
T {The top source feeds the bridge with 100 uA. The error amplifier compares the
mean of INP and INN with VREF on split gates, so it loads no bridge node, and
drives the bottom sink through a follower, which keeps
the amplifier output above its own tail at every corner. Cm splits the poles of the amplifier and the bridge node.
Cw1 to Cw9 are wire-load estimates, BRT and BRB include the route to the bridge pads.} 0 -380 0 0 0.25 0.25 {}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -230 0 0 {name=p2 lab=INN}
C {opin.sym} 200 -260 0 0 {name=p3 lab=BRT}
C {opin.sym} 200 -230 0 0 {name=p4 lab=BRB}
C {opin.sym} 200 -200 0 0 {name=p5 lab=VREF}
C {ipin.sym} 0 -200 0 0 {name=p6 lab=ISERVO}
C {iopin.sym} 400 -260 0 0 {name=p7 lab=VDD}
C {iopin.sym} 400 -230 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=ISERVO}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=ISERVO}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VSS}
T {10 uA reference diode, 4/4 as in bias} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 250 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 120 220 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 80 250 0 0 {name=l6 lab=ISERVO}
C {lab_pin.sym} 120 280 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 250 0 1 {name=l8 lab=VSS}
T {error amplifier tail, 10 uA} 150 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 120 370 0 1 {name=l9 lab=PTOP}
C {lab_pin.sym} 80 400 0 0 {name=l10 lab=ISERVO}
C {lab_pin.sym} 120 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 400 0 1 {name=l12 lab=VSS}
T {10 uA into the top-source diode} 150 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 520 70 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l14 lab=PTOP}
C {lab_pin.sym} 520 130 0 1 {name=l15 lab=PTOP}
C {lab_pin.sym} 520 100 0 1 {name=l16 lab=VDD}
T {top-source diode, one unit finger} 550 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 250 0 0 {name=M5 l=2u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6p ad=6p ps=43u pd=43u}
C {lab_pin.sym} 520 220 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 250 0 0 {name=l18 lab=PTOP}
C {lab_pin.sym} 520 280 0 1 {name=l19 lab=BRT}
C {lab_pin.sym} 520 250 0 1 {name=l20 lab=VDD}
T {top source, ten unit fingers for 100 uA, saturated down to 0.8 V} 550 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 920 70 0 1 {name=l21 lab=XL}
C {lab_pin.sym} 880 100 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 920 130 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 920 100 0 1 {name=l24 lab=VSS}
T {sense half, INP} 950 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 920 220 0 1 {name=l25 lab=XL}
C {lab_pin.sym} 880 250 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 920 280 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 920 250 0 1 {name=l28 lab=VSS}
T {sense half, INN} 950 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=M8 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u}
C {lab_pin.sym} 920 370 0 1 {name=l29 lab=XO}
C {lab_pin.sym} 880 400 0 0 {name=l30 lab=VREF}
C {lab_pin.sym} 920 430 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 920 400 0 1 {name=l32 lab=VSS}
T {reference side, the width of M6 and M7 together} 950 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 100 0 0 {name=M9 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1320 70 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1280 100 0 0 {name=l34 lab=XL}
C {lab_pin.sym} 1320 130 0 1 {name=l35 lab=XL}
C {lab_pin.sym} 1320 100 0 1 {name=l36 lab=VDD}
T {mirror diode} 1350 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 250 0 0 {name=M10 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1320 220 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1280 250 0 0 {name=l38 lab=XL}
C {lab_pin.sym} 1320 280 0 1 {name=l39 lab=XO}
C {lab_pin.sym} 1320 250 0 1 {name=l40 lab=VDD}
T {mirror output, drives the follower} 1350 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 0 0 {name=M11 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
C {lab_pin.sym} 1320 370 0 1 {name=l41 lab=BRB}
C {lab_pin.sym} 1280 400 0 0 {name=l42 lab=SG}
C {lab_pin.sym} 1320 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1320 400 0 1 {name=l44 lab=VSS}
T {bottom sink, 100 uA near 1 V gate, gm sets the second pole} 1350 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 100 0 0 {name=C1 model=cap_cmim w=63e-6 l=63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 0 {name=l45 lab=BRB}
C {lab_pin.sym} 1700 130 0 0 {name=l46 lab=XZ}
T {Miller cap, 6 pF puts the crossover near 1 MHz} 1730 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 300 0 0 {name=R1 w=1e-6 l=95.18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 270 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1700 330 0 0 {name=l48 lab=VREF}
T {upper divider leg, 135 kOhm} 1730 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 450 0 0 {name=R2 w=1e-6 l=137.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 420 0 0 {name=l49 lab=VREF}
C {lab_pin.sym} 1700 480 0 0 {name=l50 lab=VSS}
T {lower leg, 195 kOhm: VREF = 0.591 VDD, 1.95 V at 3.3 V} 1730 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 600 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l51 lab=VREF}
C {lab_pin.sym} 1700 630 0 0 {name=l52 lab=VSS}
T {VREF decoupling, 2 pF, pole near 400 kHz} 1730 590 0 0 0.2 0.2 {}
C {capa.sym} 300 600 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 300 570 0 0 {name=l53 lab=XO}
C {lab_pin.sym} 300 630 0 0 {name=l54 lab=VSS}
C {capa.sym} 450 600 0 0 {name=Cw2 value=10f m=1}
C {lab_pin.sym} 450 570 0 0 {name=l55 lab=XL}
C {lab_pin.sym} 450 630 0 0 {name=l56 lab=VSS}
C {capa.sym} 600 600 0 0 {name=Cw3 value=20f m=1}
C {lab_pin.sym} 600 570 0 0 {name=l57 lab=TAIL}
C {lab_pin.sym} 600 630 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 550 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1320 520 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1280 550 0 0 {name=l60 lab=XO}
C {lab_pin.sym} 1320 580 0 1 {name=l61 lab=SG}
C {lab_pin.sym} 1320 550 0 1 {name=l62 lab=VSS}
T {follower, shifts the sink gate one VGS below XO} 1350 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 700 0 0 {name=M13 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1320 670 0 1 {name=l63 lab=SG}
C {lab_pin.sym} 1280 700 0 0 {name=l64 lab=ISERVO}
C {lab_pin.sym} 1320 730 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1320 700 0 1 {name=l66 lab=VSS}
T {follower load, 10 uA} 1350 690 0 0 0.2 0.2 {}
C {capa.sym} 750 600 0 0 {name=Cw4 value=20f m=1}
C {lab_pin.sym} 750 570 0 0 {name=l67 lab=SG}
C {lab_pin.sym} 750 630 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/rppd.sym} 1700 750 0 0 {name=R3 w=1e-6 l=38.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 720 0 0 {name=l69 lab=XO}
C {lab_pin.sym} 1700 780 0 0 {name=l70 lab=XZ}
T {10 kOhm nulling resistor, its zero near 3 MHz offsets the bridge pole} 1730 740 0 0 0.2 0.2 {}
C {capa.sym} 300 800 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 300 770 0 0 {name=l71 lab=PTOP}
C {lab_pin.sym} 300 830 0 0 {name=l72 lab=VSS}
C {capa.sym} 450 800 0 0 {name=Cw6 value=30f m=1}
C {lab_pin.sym} 450 770 0 0 {name=l73 lab=BRT}
C {lab_pin.sym} 450 830 0 0 {name=l74 lab=VSS}
C {capa.sym} 600 800 0 0 {name=Cw7 value=30f m=1}
C {lab_pin.sym} 600 770 0 0 {name=l75 lab=BRB}
C {lab_pin.sym} 600 830 0 0 {name=l76 lab=VSS}
C {capa.sym} 750 800 0 0 {name=Cw8 value=20f m=1}
C {lab_pin.sym} 750 770 0 0 {name=l77 lab=VREF}
C {lab_pin.sym} 750 830 0 0 {name=l78 lab=VSS}
C {capa.sym} 900 800 0 0 {name=Cw9 value=2f m=1}
C {lab_pin.sym} 900 770 0 0 {name=l79 lab=XZ}
C {lab_pin.sym} 900 830 0 0 {name=l80 lab=VSS}
