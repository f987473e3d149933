v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_down.sch   VDD to VDDD level shifter} 0 -560 0 0 0.4 0.4 {}
T {Typed out by cells/clock_sch.py, edit that script. Both output devices are NMOS with VDD-level
gates, so Y rises and falls at similar speed without a weak PMOS running from VDDD.
Cw1 to Cw3 are wire-load estimates.} 0 -520 0 0 0.25 0.25 {}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=A}
C {opin.sym} 200 -380 0 0 {name=p2 lab=Y}
C {iopin.sym} 400 -380 0 0 {name=p3 lab=VDD}
C {iopin.sym} 600 -380 0 0 {name=p4 lab=VDDD}
C {iopin.sym} 0 -340 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=AB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {threshold near VDD/2} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=AB}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {twice MN1 for equal edges} 450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=AA}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=AB}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {true phase for the pull-up} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=AB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=AA}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {twice MN2} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=VDDD}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=AA}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {follower, 2 V of drive left at VDDD} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=AB}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
T {pull-down, matched to MN3} 450 190 0 0 0.2 0.2 {}
C {capa.sym} 800 200 0 0 {name=Cw1 value=2f m=1}
C {lab_pin.sym} 800 170 0 0 {name=l25 lab=AB}
C {lab_pin.sym} 800 230 0 0 {name=l26 lab=VSS}
C {capa.sym} 1200 200 0 0 {name=Cw2 value=2f m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l27 lab=AA}
C {lab_pin.sym} 1200 230 0 0 {name=l28 lab=VSS}
C {capa.sym} 0 400 0 0 {name=Cw3 value=10f m=1}
C {lab_pin.sym} 0 370 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 0 430 0 0 {name=l30 lab=VSS}
