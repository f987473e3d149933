v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm.sch   StrongARM latch with set-reset latch} 0 -560 0 0 0.4 0.4 {}
T {Typed out by cells/comparator_sch.py, edit that script. Cw1 to Cw11 are wire-load estimates.} 0 -520 0 0 0.25 0.25 {}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=INP}
C {ipin.sym} 200 -380 0 0 {name=p2 lab=INN}
C {ipin.sym} 400 -380 0 0 {name=p3 lab=CLK}
C {opin.sym} 600 -380 0 0 {name=p4 lab=Q}
C {opin.sym} 0 -340 0 0 {name=p5 lab=QB}
C {iopin.sym} 200 -340 0 0 {name=p6 lab=VDD}
C {iopin.sym} 400 -340 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {offset 3.5 mV sigma, divided by preamp gain} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {offset 3.5 mV sigma, divided by preamp gain} 450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {tail switch} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=XP}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=XN}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=DP}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {regeneration} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=XN}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=XP}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=DN}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {regeneration} 1650 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=XN}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=XP}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=VDD}
T {regeneration} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=XP}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=XN}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=VDD}
T {regeneration} 450 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 170 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 820 230 0 1 {name=l31 lab=XP}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=VDD}
T {precharge} 850 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1220 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 1220 230 0 1 {name=l35 lab=XN}
C {lab_pin.sym} 1220 200 0 1 {name=l36 lab=VDD}
T {precharge} 1250 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1620 170 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 1620 230 0 1 {name=l39 lab=DP}
C {lab_pin.sym} 1620 200 0 1 {name=l40 lab=VDD}
T {precharge, clears memory} 1650 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2020 170 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1980 200 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 2020 230 0 1 {name=l43 lab=DN}
C {lab_pin.sym} 2020 200 0 1 {name=l44 lab=VDD}
T {precharge, clears memory} 2050 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 370 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=XP}
C {lab_pin.sym} 20 430 0 1 {name=l47 lab=SP}
C {lab_pin.sym} 20 400 0 1 {name=l48 lab=VDD}
T {buffer, equal load on XP and XN} 50 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 370 0 1 {name=l49 lab=SP}
C {lab_pin.sym} 380 400 0 0 {name=l50 lab=XP}
C {lab_pin.sym} 420 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l52 lab=VSS}
T {buffer, equal load on XP and XN} 450 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 370 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l54 lab=XN}
C {lab_pin.sym} 820 430 0 1 {name=l55 lab=SN}
C {lab_pin.sym} 820 400 0 1 {name=l56 lab=VDD}
T {buffer, equal load on XP and XN} 850 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1220 370 0 1 {name=l57 lab=SN}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=XN}
C {lab_pin.sym} 1220 430 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l60 lab=VSS}
T {buffer, equal load on XP and XN} 1250 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=SN}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=S1}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=VDD}
T {NOR, clears Q on SN} 50 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M17 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 570 0 1 {name=l65 lab=S1}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=QB}
C {lab_pin.sym} 420 630 0 1 {name=l67 lab=Q}
C {lab_pin.sym} 420 600 0 1 {name=l68 lab=VDD}
T {NOR} 450 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M18 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 570 0 1 {name=l69 lab=Q}
C {lab_pin.sym} 780 600 0 0 {name=l70 lab=SN}
C {lab_pin.sym} 820 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l72 lab=VSS}
T {NOR} 850 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M19 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1220 570 0 1 {name=l73 lab=Q}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 1220 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l76 lab=VSS}
T {NOR} 1250 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M20 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 770 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l78 lab=SP}
C {lab_pin.sym} 20 830 0 1 {name=l79 lab=S2}
C {lab_pin.sym} 20 800 0 1 {name=l80 lab=VDD}
T {NOR, sets Q on SP} 50 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=M21 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 770 0 1 {name=l81 lab=S2}
C {lab_pin.sym} 380 800 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 420 830 0 1 {name=l83 lab=QB}
C {lab_pin.sym} 420 800 0 1 {name=l84 lab=VDD}
T {NOR} 450 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=M22 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 770 0 1 {name=l85 lab=QB}
C {lab_pin.sym} 780 800 0 0 {name=l86 lab=SP}
C {lab_pin.sym} 820 830 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l88 lab=VSS}
T {NOR} 850 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M23 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1220 770 0 1 {name=l89 lab=QB}
C {lab_pin.sym} 1180 800 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 1220 830 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l92 lab=VSS}
T {NOR} 1250 790 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=Cw1 value=3f m=1}
C {lab_pin.sym} 0 970 0 0 {name=l93 lab=XP}
C {lab_pin.sym} 0 1030 0 0 {name=l94 lab=VSS}
C {capa.sym} 400 1000 0 0 {name=Cw2 value=3f m=1}
C {lab_pin.sym} 400 970 0 0 {name=l95 lab=XN}
C {lab_pin.sym} 400 1030 0 0 {name=l96 lab=VSS}
C {capa.sym} 800 1000 0 0 {name=Cw3 value=2f m=1}
C {lab_pin.sym} 800 970 0 0 {name=l97 lab=DP}
C {lab_pin.sym} 800 1030 0 0 {name=l98 lab=VSS}
C {capa.sym} 1200 1000 0 0 {name=Cw4 value=2f m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l99 lab=DN}
C {lab_pin.sym} 1200 1030 0 0 {name=l100 lab=VSS}
C {capa.sym} 1600 1000 0 0 {name=Cw5 value=2f m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l101 lab=TAIL}
C {lab_pin.sym} 1600 1030 0 0 {name=l102 lab=VSS}
C {capa.sym} 2000 1000 0 0 {name=Cw6 value=2f m=1}
C {lab_pin.sym} 2000 970 0 0 {name=l103 lab=SP}
C {lab_pin.sym} 2000 1030 0 0 {name=l104 lab=VSS}
C {capa.sym} 2400 1000 0 0 {name=Cw7 value=2f m=1}
C {lab_pin.sym} 2400 970 0 0 {name=l105 lab=SN}
C {lab_pin.sym} 2400 1030 0 0 {name=l106 lab=VSS}
C {capa.sym} 2800 1000 0 0 {name=Cw8 value=1f m=1}
C {lab_pin.sym} 2800 970 0 0 {name=l107 lab=S1}
C {lab_pin.sym} 2800 1030 0 0 {name=l108 lab=VSS}
C {capa.sym} 3200 1000 0 0 {name=Cw9 value=1f m=1}
C {lab_pin.sym} 3200 970 0 0 {name=l109 lab=S2}
C {lab_pin.sym} 3200 1030 0 0 {name=l110 lab=VSS}
C {capa.sym} 3600 1000 0 0 {name=Cw10 value=5f m=1}
C {lab_pin.sym} 3600 970 0 0 {name=l111 lab=Q}
C {lab_pin.sym} 3600 1030 0 0 {name=l112 lab=VSS}
C {capa.sym} 4000 1000 0 0 {name=Cw11 value=5f m=1}
C {lab_pin.sym} 4000 970 0 0 {name=l113 lab=QB}
C {lab_pin.sym} 4000 1030 0 0 {name=l114 lab=VSS}
