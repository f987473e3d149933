v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {amp.sch   two-stage Miller DDA, CMFB and rppd divider} 0 -560 0 0 0.4 0.4 {}
T {Typed out by cells/amp_sch.py, edit that script. Both pairs take their tails from one mirror, so gm1/gm2 = 1.
The CMFB senses the divider midpoint CMS and drives the whole first-stage load, so
neither rail is a resting state. Cw1 to Cw21 are wire-load estimates.} 0 -520 0 0 0.25 0.25 {}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=INP}
C {ipin.sym} 200 -380 0 0 {name=p2 lab=INN}
C {opin.sym} 400 -380 0 0 {name=p3 lab=OUTP}
C {opin.sym} 600 -380 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 0 -340 0 0 {name=p5 lab=FBP}
C {ipin.sym} 200 -340 0 0 {name=p6 lab=FBN}
C {ipin.sym} 400 -340 0 0 {name=p7 lab=VREF}
C {ipin.sym} 600 -340 0 0 {name=p8 lab=IBN}
C {iopin.sym} 0 -300 0 0 {name=p9 lab=VDD}
C {iopin.sym} 200 -300 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.5p ad=1.5p ps=10.6u pd=10.6u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {mirror unit, 10 uA} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MT1 l=2u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=6p ps=53u pd=42.4u}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=TAIL1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IBN}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {input pair tail, 8 units} 450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MT2 l=2u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=6p ps=53u pd=42.4u}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=TAIL2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IBN}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {feedback pair tail, same as MT1} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MTC1 l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=3p ps=31.8u pd=21.2u}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=SC1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=IBN}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {CMFB tail, 4 units} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MTC2 l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=3p ps=31.8u pd=21.2u}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=SC2}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=IBN}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {CMFB tail, 4 units} 1650 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MN1 l=2u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.5p ad=9p ps=74.2u pd=63.6u}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=IBN}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSS}
T {output sink, 12 units} 2050 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MN2 l=2u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.5p ad=9p ps=74.2u pd=63.6u}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=OUTN}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=IBN}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VSS}
T {output sink, 12 units} 2450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=2.5u w=240u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=42p ad=36p ps=284.2u pd=243.6u}
C {lab_pin.sym} 20 -230 0 1 {name=l29 lab=XP}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 20 -170 0 1 {name=l31 lab=TAIL1}
C {lab_pin.sym} 20 -200 0 1 {name=l32 lab=VSS}
T {gm 0.6 mS, large area for 1/f} 50 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M2 l=2.5u w=240u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=42p ad=36p ps=284.2u pd=243.6u}
C {lab_pin.sym} 420 -230 0 1 {name=l33 lab=XN}
C {lab_pin.sym} 380 -200 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 420 -170 0 1 {name=l35 lab=TAIL1}
C {lab_pin.sym} 420 -200 0 1 {name=l36 lab=VSS}
T {same as M1} 450 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=M3 l=2.5u w=240u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=42p ad=36p ps=284.2u pd=243.6u}
C {lab_pin.sym} 820 -230 0 1 {name=l37 lab=XP}
C {lab_pin.sym} 780 -200 0 0 {name=l38 lab=TAPN}
C {lab_pin.sym} 820 -170 0 1 {name=l39 lab=TAIL2}
C {lab_pin.sym} 820 -200 0 1 {name=l40 lab=VSS}
T {same as M1, gm1/gm2 = 1} 850 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=M4 l=2.5u w=240u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=42p ad=36p ps=284.2u pd=243.6u}
C {lab_pin.sym} 1220 -230 0 1 {name=l41 lab=XN}
C {lab_pin.sym} 1180 -200 0 0 {name=l42 lab=TAPP}
C {lab_pin.sym} 1220 -170 0 1 {name=l43 lab=TAIL2}
C {lab_pin.sym} 1220 -200 0 1 {name=l44 lab=VSS}
T {same as M1, gm1/gm2 = 1} 1250 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -200 0 0 {name=MC1 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6p ad=3p ps=41.2u pd=20.6u}
C {lab_pin.sym} 1620 -230 0 1 {name=l45 lab=VC}
C {lab_pin.sym} 1580 -200 0 0 {name=l46 lab=CMS}
C {lab_pin.sym} 1620 -170 0 1 {name=l47 lab=SC1}
C {lab_pin.sym} 1620 -200 0 1 {name=l48 lab=VSS}
T {CMFB sense pair} 1650 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=MC2 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6p ad=3p ps=41.2u pd=20.6u}
C {lab_pin.sym} 2020 -230 0 1 {name=l49 lab=DR}
C {lab_pin.sym} 1980 -200 0 0 {name=l50 lab=VREF}
C {lab_pin.sym} 2020 -170 0 1 {name=l51 lab=SC2}
C {lab_pin.sym} 2020 -200 0 1 {name=l52 lab=VSS}
T {CMFB reference side} 2050 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=ML1 l=2u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=30p ad=24p ps=203u pd=162.4u}
C {lab_pin.sym} 20 -370 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -20 -340 0 0 {name=l54 lab=VC}
C {lab_pin.sym} 20 -310 0 1 {name=l55 lab=XP}
C {lab_pin.sym} 20 -340 0 1 {name=l56 lab=VDD}
T {whole load under CMFB, long for 1/f} 50 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -340 0 0 {name=ML2 l=2u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=30p ad=24p ps=203u pd=162.4u}
C {lab_pin.sym} 420 -370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 380 -340 0 0 {name=l58 lab=VC}
C {lab_pin.sym} 420 -310 0 1 {name=l59 lab=XN}
C {lab_pin.sym} 420 -340 0 1 {name=l60 lab=VDD}
T {same as ML1} 450 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -340 0 0 {name=MCD l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18p ad=12p ps=121.8u pd=81.2u}
C {lab_pin.sym} 820 -370 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 780 -340 0 0 {name=l62 lab=VC}
C {lab_pin.sym} 820 -310 0 1 {name=l63 lab=VC}
C {lab_pin.sym} 820 -340 0 1 {name=l64 lab=VDD}
T {CMFB diode, loads are 2x} 850 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -340 0 0 {name=MCR l=2u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18p ad=12p ps=121.8u pd=81.2u}
C {lab_pin.sym} 1220 -370 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 -340 0 0 {name=l66 lab=DR}
C {lab_pin.sym} 1220 -310 0 1 {name=l67 lab=DR}
C {lab_pin.sym} 1220 -340 0 1 {name=l68 lab=VDD}
T {matches MCD drain voltage} 1250 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -340 0 0 {name=MP1 l=1u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18p ad=12p ps=121.8u pd=81.2u}
C {lab_pin.sym} 1620 -370 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1580 -340 0 0 {name=l70 lab=XP}
C {lab_pin.sym} 1620 -310 0 1 {name=l71 lab=OUTP}
C {lab_pin.sym} 1620 -340 0 1 {name=l72 lab=VDD}
T {120 uA, output pole above 20 MHz} 1650 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -340 0 0 {name=MP2 l=1u w=80u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18p ad=12p ps=121.8u pd=81.2u}
C {lab_pin.sym} 2020 -370 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1980 -340 0 0 {name=l74 lab=XN}
C {lab_pin.sym} 2020 -310 0 1 {name=l75 lab=OUTN}
C {lab_pin.sym} 2020 -340 0 1 {name=l76 lab=VDD}
T {same as MP1} 2050 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=RZ1 w=2e-6 l=15.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l77 lab=OUTP}
C {lab_pin.sym} 0 280 0 0 {name=l78 lab=ZP}
T {2 kOhm nulling} 30 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 250 0 0 {name=RZ2 w=2e-6 l=15.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 220 0 0 {name=l79 lab=OUTN}
C {lab_pin.sym} 400 280 0 0 {name=l80 lab=ZN}
T {same as RZ1} 430 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 250 0 0 {name=CC1 model=cap_cmim w=33.7e-6 l=33.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l81 lab=ZP}
C {lab_pin.sym} 800 280 0 0 {name=l82 lab=XP}
T {1.7 pF Miller, DM crossover 2.5 MHz} 830 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=CC2 model=cap_cmim w=33.7e-6 l=33.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=l83 lab=ZN}
C {lab_pin.sym} 1200 280 0 0 {name=l84 lab=XN}
T {same as CC1} 1230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 250 0 0 {name=RS w=1e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 220 0 0 {name=l85 lab=SC1}
C {lab_pin.sym} 1600 280 0 0 {name=l86 lab=SC2}
T {40 kOhm, sets CM loop crossover} 1630 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 250 0 0 {name=CS model=cap_cmim w=28.3e-6 l=28.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 220 0 0 {name=l87 lab=SC1}
C {lab_pin.sym} 2000 280 0 0 {name=l88 lab=SC2}
T {1.2 pF, cancels the feedback pair tail CM path} 2030 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=RF1 w=2e-6 l=117e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 420 0 0 {name=l89 lab=FBP}
C {lab_pin.sym} 0 480 0 0 {name=l90 lab=F1}
T {Rf 60.8 kOhm as four 15.2 kOhm segments} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 450 0 0 {name=RF2 w=2e-6 l=117e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 420 0 0 {name=l91 lab=F1}
C {lab_pin.sym} 400 480 0 0 {name=l92 lab=F2}
T {Rf segment} 430 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 450 0 0 {name=RF3 w=2e-6 l=117e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 420 0 0 {name=l93 lab=F2}
C {lab_pin.sym} 800 480 0 0 {name=l94 lab=F3}
T {Rf segment} 830 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 450 0 0 {name=RF4 w=2e-6 l=117e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 420 0 0 {name=l95 lab=F3}
C {lab_pin.sym} 1200 480 0 0 {name=l96 lab=TAPP}
T {Rf segment} 1230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 450 0 0 {name=RG1 w=2e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 420 0 0 {name=l97 lab=TAPP}
C {lab_pin.sym} 1600 480 0 0 {name=l98 lab=CMS}
T {Rg 3.0 kOhm, 1+Rf/Rg = 21.2} 1630 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 450 0 0 {name=RG2 w=2e-6 l=23e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 420 0 0 {name=l99 lab=CMS}
C {lab_pin.sym} 2000 480 0 0 {name=l100 lab=TAPN}
T {midpoint CMS senses output CM} 2030 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 450 0 0 {name=RF5 w=2e-6 l=117e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 420 0 0 {name=l101 lab=TAPN}
C {lab_pin.sym} 2400 480 0 0 {name=l102 lab=F5}
T {same as RF1 to RF4} 2430 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 450 0 0 {name=RF6 w=2e-6 l=117e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 420 0 0 {name=l103 lab=F5}
C {lab_pin.sym} 2800 480 0 0 {name=l104 lab=F6}
T {Rf segment} 2830 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 450 0 0 {name=RF7 w=2e-6 l=117e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 420 0 0 {name=l105 lab=F6}
C {lab_pin.sym} 3200 480 0 0 {name=l106 lab=F7}
T {Rf segment} 3230 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 450 0 0 {name=RF8 w=2e-6 l=117e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 420 0 0 {name=l107 lab=F7}
C {lab_pin.sym} 3600 480 0 0 {name=l108 lab=FBN}
T {Rf segment} 3630 440 0 0 0.2 0.2 {}
C {capa.sym} 0 650 0 0 {name=Cw1 value=5f m=1}
C {lab_pin.sym} 0 620 0 0 {name=l109 lab=XP}
C {lab_pin.sym} 0 680 0 0 {name=l110 lab=VSS}
C {capa.sym} 400 650 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 400 620 0 0 {name=l111 lab=XN}
C {lab_pin.sym} 400 680 0 0 {name=l112 lab=VSS}
C {capa.sym} 800 650 0 0 {name=Cw3 value=5f m=1}
C {lab_pin.sym} 800 620 0 0 {name=l113 lab=VC}
C {lab_pin.sym} 800 680 0 0 {name=l114 lab=VSS}
C {capa.sym} 1200 650 0 0 {name=Cw4 value=5f m=1}
C {lab_pin.sym} 1200 620 0 0 {name=l115 lab=TAPP}
C {lab_pin.sym} 1200 680 0 0 {name=l116 lab=VSS}
C {capa.sym} 1600 650 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 1600 620 0 0 {name=l117 lab=TAPN}
C {lab_pin.sym} 1600 680 0 0 {name=l118 lab=VSS}
C {capa.sym} 2000 650 0 0 {name=Cw6 value=5f m=1}
C {lab_pin.sym} 2000 620 0 0 {name=l119 lab=CMS}
C {lab_pin.sym} 2000 680 0 0 {name=l120 lab=VSS}
C {capa.sym} 2400 650 0 0 {name=Cw7 value=3f m=1}
C {lab_pin.sym} 2400 620 0 0 {name=l121 lab=TAIL1}
C {lab_pin.sym} 2400 680 0 0 {name=l122 lab=VSS}
C {capa.sym} 2800 650 0 0 {name=Cw8 value=3f m=1}
C {lab_pin.sym} 2800 620 0 0 {name=l123 lab=TAIL2}
C {lab_pin.sym} 2800 680 0 0 {name=l124 lab=VSS}
C {capa.sym} 3200 650 0 0 {name=Cw9 value=3f m=1}
C {lab_pin.sym} 3200 620 0 0 {name=l125 lab=SC1}
C {lab_pin.sym} 3200 680 0 0 {name=l126 lab=VSS}
C {capa.sym} 3600 650 0 0 {name=Cw10 value=3f m=1}
C {lab_pin.sym} 3600 620 0 0 {name=l127 lab=SC2}
C {lab_pin.sym} 3600 680 0 0 {name=l128 lab=VSS}
C {capa.sym} 4000 650 0 0 {name=Cw11 value=2f m=1}
C {lab_pin.sym} 4000 620 0 0 {name=l129 lab=DR}
C {lab_pin.sym} 4000 680 0 0 {name=l130 lab=VSS}
C {capa.sym} 0 800 0 0 {name=Cw12 value=1f m=1}
C {lab_pin.sym} 0 770 0 0 {name=l131 lab=ZP}
C {lab_pin.sym} 0 830 0 0 {name=l132 lab=VSS}
C {capa.sym} 400 800 0 0 {name=Cw13 value=1f m=1}
C {lab_pin.sym} 400 770 0 0 {name=l133 lab=ZN}
C {lab_pin.sym} 400 830 0 0 {name=l134 lab=VSS}
C {capa.sym} 800 800 0 0 {name=Cw14 value=10f m=1}
C {lab_pin.sym} 800 770 0 0 {name=l135 lab=OUTP}
C {lab_pin.sym} 800 830 0 0 {name=l136 lab=VSS}
C {capa.sym} 1200 800 0 0 {name=Cw15 value=10f m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l137 lab=OUTN}
C {lab_pin.sym} 1200 830 0 0 {name=l138 lab=VSS}
C {capa.sym} 1600 800 0 0 {name=Cw16 value=1f m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l139 lab=F1}
C {lab_pin.sym} 1600 830 0 0 {name=l140 lab=VSS}
C {capa.sym} 2000 800 0 0 {name=Cw17 value=1f m=1}
C {lab_pin.sym} 2000 770 0 0 {name=l141 lab=F2}
C {lab_pin.sym} 2000 830 0 0 {name=l142 lab=VSS}
C {capa.sym} 2400 800 0 0 {name=Cw18 value=1f m=1}
C {lab_pin.sym} 2400 770 0 0 {name=l143 lab=F3}
C {lab_pin.sym} 2400 830 0 0 {name=l144 lab=VSS}
C {capa.sym} 2800 800 0 0 {name=Cw19 value=1f m=1}
C {lab_pin.sym} 2800 770 0 0 {name=l145 lab=F5}
C {lab_pin.sym} 2800 830 0 0 {name=l146 lab=VSS}
C {capa.sym} 3200 800 0 0 {name=Cw20 value=1f m=1}
C {lab_pin.sym} 3200 770 0 0 {name=l147 lab=F6}
C {lab_pin.sym} 3200 830 0 0 {name=l148 lab=VSS}
C {capa.sym} 3600 800 0 0 {name=Cw21 value=1f m=1}
C {lab_pin.sym} 3600 770 0 0 {name=l149 lab=F7}
C {lab_pin.sym} 3600 830 0 0 {name=l150 lab=VSS}
