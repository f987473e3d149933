v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_static.sch   VDDD to VDD shifter for static bits} 0 -560 0 0 0.4 0.4 {}
T {Typed out by cells/clock_sch.py, edit that script. A plain cross-coupled shifter for CAL and
CODE, which change only between calibration steps, so its edge timing does not matter.
Cw1 to Cw5 are wire-load estimates.} 0 -520 0 0 0.25 0.25 {}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=A}
C {opin.sym} 200 -380 0 0 {name=p2 lab=Y}
C {opin.sym} 400 -380 0 0 {name=p3 lab=YB}
C {iopin.sym} 600 -380 0 0 {name=p4 lab=VDDD}
C {iopin.sym} 0 -340 0 0 {name=p5 lab=VDD}
C {iopin.sym} 200 -340 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=AI}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input inverter at VDDD} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=AI}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDD}
T {twice MN1} 450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=X}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {pull-down, wins over MP2 at 1.08 V} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=XB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=AI}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {pull-down, as MN2} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=X}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VDD}
T {weak cross-coupled load} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MP3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=X}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=XB}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VDD}
T {weak cross-coupled load} 450 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=Y}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=X}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=VSS}
T {output inverter} 850 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MP4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=X}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=Y}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=VDD}
T {twice MN4} 1250 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=YB}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {output inverter} 50 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MP5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=XB}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=YB}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=VDD}
T {twice MN5} 450 390 0 0 0.2 0.2 {}
C {capa.sym} 800 400 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 800 370 0 0 {name=l41 lab=AI}
C {lab_pin.sym} 800 430 0 0 {name=l42 lab=VSS}
C {capa.sym} 1200 400 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l43 lab=X}
C {lab_pin.sym} 1200 430 0 0 {name=l44 lab=VSS}
C {capa.sym} 0 600 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 0 570 0 0 {name=l45 lab=XB}
C {lab_pin.sym} 0 630 0 0 {name=l46 lab=VSS}
C {capa.sym} 400 600 0 0 {name=Cw4 value=20f m=1}
C {lab_pin.sym} 400 570 0 0 {name=l47 lab=Y}
C {lab_pin.sym} 400 630 0 0 {name=l48 lab=VSS}
C {capa.sym} 800 600 0 0 {name=Cw5 value=20f m=1}
C {lab_pin.sym} 800 570 0 0 {name=l49 lab=YB}
C {lab_pin.sym} 800 630 0 0 {name=l50 lab=VSS}
