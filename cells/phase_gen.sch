v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_gen.sch   chopper, comparator and auto-zero phases} 0 -560 0 0 0.4 0.4 {}
T {Typed out by cells/clock_sch.py, edit that script. Cw1 to Cw17 are wire-load estimates.
Each pair gets its true phase through an inverter and its complement through an always-on gate, so
both drivers switch together. No cross-coupled pair joins the outputs: its regenerative loop let
the simulator's Newton iteration diverge when a step spanned an edge.} 0 -520 0 0 0.25 0.25 {}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=CK}
C {ipin.sym} 200 -380 0 0 {name=p2 lab=DL}
C {ipin.sym} 400 -380 0 0 {name=p3 lab=CAL}
C {opin.sym} 600 -380 0 0 {name=p4 lab=M}
C {opin.sym} 0 -340 0 0 {name=p5 lab=MB}
C {opin.sym} 200 -340 0 0 {name=p6 lab=D}
C {opin.sym} 400 -340 0 0 {name=p7 lab=DB}
C {opin.sym} 600 -340 0 0 {name=p8 lab=DLIN}
C {opin.sym} 0 -300 0 0 {name=p9 lab=LAT}
C {opin.sym} 200 -300 0 0 {name=p10 lab=AZ}
C {opin.sym} 400 -300 0 0 {name=p11 lab=AZB}
C {opin.sym} 600 -300 0 0 {name=p12 lab=PIL}
C {iopin.sym} 0 -260 0 0 {name=p13 lab=VDD}
C {iopin.sym} 200 -260 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNK1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=K1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input inverter} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPK1 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=0.6p ps=9.2u pd=4.6u}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=K1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {twice the NMOS} 450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNK2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=KP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=K1}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {one inverter on this side} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPK2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=K1}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=KP}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {twice the NMOS} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MNK3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=KN}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=K1}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {always-on gate matches the inverter} 1650 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPK3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=K1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=KN}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
T {always on} 2050 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNK4 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=0.6p ps=9.2u pd=4.6u}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=M}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=KN}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VSS}
T {drives about 0.3 pF of switch gates} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPK4 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=KN}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=M}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=VDD}
T {twice the NMOS} 450 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNK5 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=0.6p ps=9.2u pd=4.6u}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=MB}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=KP}
C {lab_pin.sym} 820 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=VSS}
T {twin driver} 850 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPK5 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=KP}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=MB}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=VDD}
T {twice the NMOS} 1250 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MNJ1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=J1}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=DL}
C {lab_pin.sym} 1620 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=VSS}
T {input inverter} 1650 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MPJ1 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=0.6p ps=9.2u pd=4.6u}
C {lab_pin.sym} 2020 170 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=DL}
C {lab_pin.sym} 2020 230 0 1 {name=l47 lab=J1}
C {lab_pin.sym} 2020 200 0 1 {name=l48 lab=VDD}
T {twice the NMOS} 2050 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNJ2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=JP}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=J1}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=VSS}
T {one inverter on this side} 50 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MPJ2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=J1}
C {lab_pin.sym} 420 430 0 1 {name=l55 lab=JP}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=VDD}
T {twice the NMOS} 450 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MNJ3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 370 0 1 {name=l57 lab=JN}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 820 430 0 1 {name=l59 lab=J1}
C {lab_pin.sym} 820 400 0 1 {name=l60 lab=VSS}
T {always-on gate matches the inverter} 850 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MPJ3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=J1}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1220 430 0 1 {name=l63 lab=JN}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=VDD}
T {always on} 1250 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MNJ4 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=0.6p ps=9.2u pd=4.6u}
C {lab_pin.sym} 1620 370 0 1 {name=l65 lab=D}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=JN}
C {lab_pin.sym} 1620 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 400 0 1 {name=l68 lab=VSS}
T {drives about 0.3 pF of switch gates} 1650 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=MPJ4 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u}
C {lab_pin.sym} 2020 370 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=JN}
C {lab_pin.sym} 2020 430 0 1 {name=l71 lab=D}
C {lab_pin.sym} 2020 400 0 1 {name=l72 lab=VDD}
T {twice the NMOS} 2050 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNJ5 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=0.6p ps=9.2u pd=4.6u}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=DB}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=JP}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=VSS}
T {twin driver} 50 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPJ5 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u}
C {lab_pin.sym} 420 570 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=JP}
C {lab_pin.sym} 420 630 0 1 {name=l79 lab=DB}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=VDD}
T {twice the NMOS} 450 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 820 570 0 1 {name=l81 lab=DLIN}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=K1}
C {lab_pin.sym} 820 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l84 lab=VSS}
T {drives the delay line input buffer} 850 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MP1 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=0.6p ps=9.2u pd=4.6u}
C {lab_pin.sym} 1220 570 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=K1}
C {lab_pin.sym} 1220 630 0 1 {name=l87 lab=DLIN}
C {lab_pin.sym} 1220 600 0 1 {name=l88 lab=VDD}
T {twice MN1} 1250 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1620 570 0 1 {name=l89 lab=LAT}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=K1}
C {lab_pin.sym} 1620 630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l92 lab=VSS}
T {50 fF comparator clock} 1650 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 2020 570 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1980 600 0 0 {name=l94 lab=K1}
C {lab_pin.sym} 2020 630 0 1 {name=l95 lab=LAT}
C {lab_pin.sym} 2020 600 0 1 {name=l96 lab=VDD}
T {twice MN2} 2050 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=AZ}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=J1}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=VSS}
T {100 fF preamp switches} 50 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 420 770 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=J1}
C {lab_pin.sym} 420 830 0 1 {name=l103 lab=AZ}
C {lab_pin.sym} 420 800 0 1 {name=l104 lab=VDD}
T {twice MN3} 450 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 770 0 1 {name=l105 lab=AZB}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=AZ}
C {lab_pin.sym} 820 830 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l108 lab=VSS}
T {100 fF preamp switches} 850 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MP4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1220 770 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=AZ}
C {lab_pin.sym} 1220 830 0 1 {name=l111 lab=AZB}
C {lab_pin.sym} 1220 800 0 1 {name=l112 lab=VDD}
T {twice MN4} 1250 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 800 0 0 {name=MP5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1620 770 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1580 800 0 0 {name=l114 lab=M}
C {lab_pin.sym} 1620 830 0 1 {name=l115 lab=PN}
C {lab_pin.sym} 1620 800 0 1 {name=l116 lab=VDD}
T {NAND of M and CAL} 1650 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=MP6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2020 770 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1980 800 0 0 {name=l118 lab=CAL}
C {lab_pin.sym} 2020 830 0 1 {name=l119 lab=PN}
C {lab_pin.sym} 2020 800 0 1 {name=l120 lab=VDD}
T {small, CAL is static} 2050 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=PN}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=M}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=NP}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=VSS}
T {small load on M} 50 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 970 0 1 {name=l125 lab=NP}
C {lab_pin.sym} 380 1000 0 0 {name=l126 lab=CAL}
C {lab_pin.sym} 420 1030 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l128 lab=VSS}
T {small, CAL is static} 450 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 970 0 1 {name=l129 lab=PIL}
C {lab_pin.sym} 780 1000 0 0 {name=l130 lab=PN}
C {lab_pin.sym} 820 1030 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l132 lab=VSS}
T {100 fF pilot capacitor} 850 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MP7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1220 970 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 lab=PN}
C {lab_pin.sym} 1220 1030 0 1 {name=l135 lab=PIL}
C {lab_pin.sym} 1220 1000 0 1 {name=l136 lab=VDD}
T {twice MN7} 1250 990 0 0 0.2 0.2 {}
C {capa.sym} 1600 1000 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l137 lab=KP}
C {lab_pin.sym} 1600 1030 0 0 {name=l138 lab=VSS}
C {capa.sym} 2000 1000 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 2000 970 0 0 {name=l139 lab=KN}
C {lab_pin.sym} 2000 1030 0 0 {name=l140 lab=VSS}
C {capa.sym} 0 1200 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l141 lab=JP}
C {lab_pin.sym} 0 1230 0 0 {name=l142 lab=VSS}
C {capa.sym} 400 1200 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l143 lab=JN}
C {lab_pin.sym} 400 1230 0 0 {name=l144 lab=VSS}
C {capa.sym} 800 1200 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l145 lab=K1}
C {lab_pin.sym} 800 1230 0 0 {name=l146 lab=VSS}
C {capa.sym} 1200 1200 0 0 {name=Cw6 value=5f m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l147 lab=J1}
C {lab_pin.sym} 1200 1230 0 0 {name=l148 lab=VSS}
C {capa.sym} 1600 1200 0 0 {name=Cw7 value=30f m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l149 lab=M}
C {lab_pin.sym} 1600 1230 0 0 {name=l150 lab=VSS}
C {capa.sym} 2000 1200 0 0 {name=Cw8 value=30f m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l151 lab=MB}
C {lab_pin.sym} 2000 1230 0 0 {name=l152 lab=VSS}
C {capa.sym} 0 1400 0 0 {name=Cw9 value=20f m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l153 lab=D}
C {lab_pin.sym} 0 1430 0 0 {name=l154 lab=VSS}
C {capa.sym} 400 1400 0 0 {name=Cw10 value=20f m=1}
C {lab_pin.sym} 400 1370 0 0 {name=l155 lab=DB}
C {lab_pin.sym} 400 1430 0 0 {name=l156 lab=VSS}
C {capa.sym} 800 1400 0 0 {name=Cw11 value=10f m=1}
C {lab_pin.sym} 800 1370 0 0 {name=l157 lab=DLIN}
C {lab_pin.sym} 800 1430 0 0 {name=l158 lab=VSS}
C {capa.sym} 1200 1400 0 0 {name=Cw12 value=10f m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l159 lab=LAT}
C {lab_pin.sym} 1200 1430 0 0 {name=l160 lab=VSS}
C {capa.sym} 1600 1400 0 0 {name=Cw13 value=10f m=1}
C {lab_pin.sym} 1600 1370 0 0 {name=l161 lab=AZ}
C {lab_pin.sym} 1600 1430 0 0 {name=l162 lab=VSS}
C {capa.sym} 2000 1400 0 0 {name=Cw14 value=10f m=1}
C {lab_pin.sym} 2000 1370 0 0 {name=l163 lab=AZB}
C {lab_pin.sym} 2000 1430 0 0 {name=l164 lab=VSS}
C {capa.sym} 0 1600 0 0 {name=Cw15 value=1f m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l165 lab=PN}
C {lab_pin.sym} 0 1630 0 0 {name=l166 lab=VSS}
C {capa.sym} 400 1600 0 0 {name=Cw16 value=1f m=1}
C {lab_pin.sym} 400 1570 0 0 {name=l167 lab=NP}
C {lab_pin.sym} 400 1630 0 0 {name=l168 lab=VSS}
C {capa.sym} 800 1600 0 0 {name=Cw17 value=10f m=1}
C {lab_pin.sym} 800 1570 0 0 {name=l169 lab=PIL}
C {lab_pin.sym} 800 1630 0 0 {name=l170 lab=VSS}
