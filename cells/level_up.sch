v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_up.sch   VDDD to VDD level shifter} 0 -560 0 0 0.4 0.4 {}
T {Typed out by cells/clock_sch.py, edit that script. Cw1 to Cw12 are wire-load estimates.
A rising pulls X down through MN3 and A falling pulls XB down through MN4, both driven from AA.
Y follows Q and YB follows QB through two inverters each, and no two drivers share an output.
Q rises right after X falls but falls only after the slow rise of X through MP3, about 0.2 ns later.
The weak MN9 and MN11 and the strong MP9 and MP11 delay the early edge by as much, so Y keeps the
duty of A. YB is balanced less closely (0.2 to 0.3 ns), because QB rises about 0.4 ns early.} 0 -520 0 0 0.25 0.25 {}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=A}
C {opin.sym} 200 -380 0 0 {name=p2 lab=Y}
C {opin.sym} 400 -380 0 0 {name=p3 lab=YB}
C {iopin.sym} 600 -380 0 0 {name=p4 lab=VDDD}
C {iopin.sym} 0 -340 0 0 {name=p5 lab=VDD}
C {iopin.sym} 200 -340 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=AI}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input inverter at VDDD} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP1 l=0.4u w=5.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.65p ad=0.825p ps=12.2u pd=6.1u}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=AI}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDD}
T {width balances the two edges} 450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN2 l=0.45u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.7p ad=1.8p ps=19.8u pd=13.2u}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=AA}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=AI}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {sinks the XB pull-down current} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.4u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.2p ps=13.8u pd=9.2u}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=AI}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=AA}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDDD}
T {charges the MN3 gate fast} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN3 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=0.9p ps=13.2u pd=6.6u}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=X}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=AA}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {wins against MP3 at 1.08 V} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN4 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=0.9p ps=13.2u pd=6.6u}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=XB}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=VDDD}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=AA}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
T {source-driven, both edges from AA} 450 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MP3 l=0.8u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.18p ad=0.18p ps=1.8u pd=1.8u}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=XB}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=X}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=VDD}
T {weak cross-coupled load} 850 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MP4 l=0.8u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.18p ad=0.18p ps=1.8u pd=1.8u}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=X}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=XB}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=VDD}
T {weak cross-coupled load} 1250 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MP5 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=X}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=Q}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
T {latch, responds to the first falling edge} 50 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MP6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=QB}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=Q}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=VDD}
T {latch feedback} 450 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 370 0 1 {name=l41 lab=Q}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=X}
C {lab_pin.sym} 820 430 0 1 {name=l43 lab=N1}
C {lab_pin.sym} 820 400 0 1 {name=l44 lab=VSS}
T {small, light load on X} 850 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1220 370 0 1 {name=l45 lab=N1}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 1220 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l48 lab=VSS}
T {latch feedback} 1250 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=XB}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=QB}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
T {twin of the Q gate} 50 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MP8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=Q}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=QB}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VDD}
T {latch feedback} 450 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=QB}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=XB}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=N2}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VSS}
T {small, light load on XB} 850 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MN8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=N2}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=Q}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VSS}
T {latch feedback} 1250 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MN9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=QI}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=Q}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=VSS}
T {weak, delays Y rise after the fast Q rise} 50 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MP9 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
C {lab_pin.sym} 420 770 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l70 lab=Q}
C {lab_pin.sym} 420 830 0 1 {name=l71 lab=QI}
C {lab_pin.sym} 420 800 0 1 {name=l72 lab=VDD}
T {strong, QI follows the late Q fall} 450 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MN10 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
C {lab_pin.sym} 820 770 0 1 {name=l73 lab=Y}
C {lab_pin.sym} 780 800 0 0 {name=l74 lab=QI}
C {lab_pin.sym} 820 830 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l76 lab=VSS}
T {Y driver, strong fall} 850 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MP10 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1220 770 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l78 lab=QI}
C {lab_pin.sym} 1220 830 0 1 {name=l79 lab=Y}
C {lab_pin.sym} 1220 800 0 1 {name=l80 lab=VDD}
T {Y driver, phase_gen input and wire} 1250 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MN11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=QBI}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=VSS}
T {twin of MN9, equal load on Q and QB} 50 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=MP11 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
C {lab_pin.sym} 420 970 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l86 lab=QB}
C {lab_pin.sym} 420 1030 0 1 {name=l87 lab=QBI}
C {lab_pin.sym} 420 1000 0 1 {name=l88 lab=VDD}
T {twin of MP9} 450 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MN12 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
C {lab_pin.sym} 820 970 0 1 {name=l89 lab=YB}
C {lab_pin.sym} 780 1000 0 0 {name=l90 lab=QBI}
C {lab_pin.sym} 820 1030 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l92 lab=VSS}
T {twin of MN10} 850 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MP12 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1220 970 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l94 lab=QBI}
C {lab_pin.sym} 1220 1030 0 1 {name=l95 lab=YB}
C {lab_pin.sym} 1220 1000 0 1 {name=l96 lab=VDD}
T {twin of MP10} 1250 990 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l97 lab=AI}
C {lab_pin.sym} 0 1230 0 0 {name=l98 lab=VSS}
C {capa.sym} 400 1200 0 0 {name=Cw2 value=3f m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l99 lab=AA}
C {lab_pin.sym} 400 1230 0 0 {name=l100 lab=VSS}
C {capa.sym} 800 1200 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l101 lab=X}
C {lab_pin.sym} 800 1230 0 0 {name=l102 lab=VSS}
C {capa.sym} 1200 1200 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l103 lab=XB}
C {lab_pin.sym} 1200 1230 0 0 {name=l104 lab=VSS}
C {capa.sym} 0 1400 0 0 {name=Cw5 value=3f m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l105 lab=Q}
C {lab_pin.sym} 0 1430 0 0 {name=l106 lab=VSS}
C {capa.sym} 400 1400 0 0 {name=Cw6 value=3f m=1}
C {lab_pin.sym} 400 1370 0 0 {name=l107 lab=QB}
C {lab_pin.sym} 400 1430 0 0 {name=l108 lab=VSS}
C {capa.sym} 800 1400 0 0 {name=Cw7 value=1f m=1}
C {lab_pin.sym} 800 1370 0 0 {name=l109 lab=N1}
C {lab_pin.sym} 800 1430 0 0 {name=l110 lab=VSS}
C {capa.sym} 1200 1400 0 0 {name=Cw8 value=1f m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l111 lab=N2}
C {lab_pin.sym} 1200 1430 0 0 {name=l112 lab=VSS}
C {capa.sym} 0 1600 0 0 {name=Cw9 value=2f m=1}
C {lab_pin.sym} 0 1570 0 0 {name=l113 lab=QI}
C {lab_pin.sym} 0 1630 0 0 {name=l114 lab=VSS}
C {capa.sym} 400 1600 0 0 {name=Cw10 value=2f m=1}
C {lab_pin.sym} 400 1570 0 0 {name=l115 lab=QBI}
C {lab_pin.sym} 400 1630 0 0 {name=l116 lab=VSS}
C {capa.sym} 800 1600 0 0 {name=Cw11 value=10f m=1}
C {lab_pin.sym} 800 1570 0 0 {name=l117 lab=Y}
C {lab_pin.sym} 800 1630 0 0 {name=l118 lab=VSS}
C {capa.sym} 1200 1600 0 0 {name=Cw12 value=10f m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l119 lab=YB}
C {lab_pin.sym} 1200 1630 0 0 {name=l120 lab=VSS}
