v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp.sch   auto-zeroed preamplifier, output offset storage} 0 -560 0 0 0.4 0.4 {}
T {Typed out by cells/comparator_sch.py, edit that script. Cw1 to Cw12 are wire-load estimates.} 0 -520 0 0 0.25 0.25 {}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=INP}
C {ipin.sym} 200 -380 0 0 {name=p2 lab=INN}
C {opin.sym} 400 -380 0 0 {name=p3 lab=OUTP}
C {opin.sym} 600 -380 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 0 -340 0 0 {name=p5 lab=AZ}
C {ipin.sym} 200 -340 0 0 {name=p6 lab=AZB}
C {ipin.sym} 400 -340 0 0 {name=p7 lab=VREF}
C {ipin.sym} 600 -340 0 0 {name=p8 lab=IBN}
C {iopin.sym} 0 -300 0 0 {name=p9 lab=VDD}
C {iopin.sym} 200 -300 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=AZB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=GP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {minimum, charge pumped into averager} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M1P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=GP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=AZ}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=INP}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
T {pairs with M1N, cancels injection} 450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M2N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=INN}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=AZB}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=GN}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {minimum, charge pumped into averager} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M2P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=GN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=AZ}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=INN}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {pairs with M2N, cancels injection} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M3N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=GP}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=AZ}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VREF}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {zero input during AZ} 1650 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M3P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VREF}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=AZB}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=GP}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
T {pairs with M3N, cancels injection} 2050 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=M4N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=GN}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=AZ}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=VREF}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VSS}
T {zero input during AZ} 2450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=M4P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=VREF}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=AZB}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=GN}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=VDD}
T {pairs with M4N, cancels injection} 2850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M5 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9p ad=6p ps=61.8u pd=41.2u}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=A1N}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=GP}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=T1}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VSS}
T {weak inversion for gm, 1.1 mV sigma} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M6 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9p ad=6p ps=61.8u pd=41.2u}
C {lab_pin.sym} 420 170 0 1 {name=l37 lab=A1P}
C {lab_pin.sym} 380 200 0 0 {name=l38 lab=GN}
C {lab_pin.sym} 420 230 0 1 {name=l39 lab=T1}
C {lab_pin.sym} 420 200 0 1 {name=l40 lab=VSS}
T {weak inversion for gm, 1.1 mV sigma} 450 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M7 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u}
C {lab_pin.sym} 820 170 0 1 {name=l41 lab=T1}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=IBN}
C {lab_pin.sym} 820 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l44 lab=VSS}
T {tail 20 uA} 850 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M8 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1220 170 0 1 {name=l45 lab=IBN}
C {lab_pin.sym} 1180 200 0 0 {name=l46 lab=IBN}
C {lab_pin.sym} 1220 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l48 lab=VSS}
T {10 uA diode, mirror reference} 1250 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=R1 w=1e-6 l=63e-6 model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1600 230 0 0 {name=l50 lab=A1P}
T {165 kOhm rppd, stage gain 23, 10% spread} 1630 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=R2 w=1e-6 l=63e-6 model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 2000 230 0 0 {name=l52 lab=A1N}
T {165 kOhm rppd, stage gain 23, 10% spread} 2030 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l53 lab=B1P}
C {lab_pin.sym} 0 430 0 0 {name=l54 lab=A1P}
T {2 pF, stores stage 1 offset, 0.85 of signal to stage 2} 30 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l55 lab=B1N}
C {lab_pin.sym} 400 430 0 0 {name=l56 lab=A1N}
T {2 pF, stores stage 1 offset, 0.85 of signal to stage 2} 430 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=M9N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 820 370 0 1 {name=l57 lab=B1P}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=AZ}
C {lab_pin.sym} 820 430 0 1 {name=l59 lab=VREF}
C {lab_pin.sym} 820 400 0 1 {name=l60 lab=VSS}
T {reset to VREF, injection /25} 850 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=M9P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=VREF}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=AZB}
C {lab_pin.sym} 1220 430 0 1 {name=l63 lab=B1P}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=VDD}
T {pairs with M9N, cancels injection} 1250 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=M10N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 1620 370 0 1 {name=l65 lab=B1N}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=AZ}
C {lab_pin.sym} 1620 430 0 1 {name=l67 lab=VREF}
C {lab_pin.sym} 1620 400 0 1 {name=l68 lab=VSS}
T {reset to VREF, injection /25} 1650 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=M10P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 2020 370 0 1 {name=l69 lab=VREF}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=AZB}
C {lab_pin.sym} 2020 430 0 1 {name=l71 lab=B1N}
C {lab_pin.sym} 2020 400 0 1 {name=l72 lab=VDD}
T {pairs with M10N, cancels injection} 2050 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M11 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9p ad=6p ps=61.8u pd=41.2u}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=A2N}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=B1P}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=T2}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=VSS}
T {same as first stage} 50 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=M12 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=9p ad=6p ps=61.8u pd=41.2u}
C {lab_pin.sym} 420 570 0 1 {name=l77 lab=A2P}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=B1N}
C {lab_pin.sym} 420 630 0 1 {name=l79 lab=T2}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=VSS}
T {same as first stage} 450 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M13 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u}
C {lab_pin.sym} 820 570 0 1 {name=l81 lab=T2}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=IBN}
C {lab_pin.sym} 820 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l84 lab=VSS}
T {tail 20 uA} 850 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R3 w=1e-6 l=63e-6 model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1200 630 0 0 {name=l86 lab=A2P}
T {165 kOhm rppd, stage gain 23, 10% spread} 1230 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R4 w=1e-6 l=63e-6 model=rppd body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1600 630 0 0 {name=l88 lab=A2N}
T {165 kOhm rppd, stage gain 23, 10% spread} 1630 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C3 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l89 lab=OUTP}
C {lab_pin.sym} 0 830 0 0 {name=l90 lab=A2P}
T {2 pF, stores stage 2 offset} 30 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C4 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l91 lab=OUTN}
C {lab_pin.sym} 400 830 0 0 {name=l92 lab=A2N}
T {2 pF, stores stage 2 offset} 430 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=C5 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l93 lab=A2P}
C {lab_pin.sym} 800 830 0 0 {name=l94 lab=VSS}
T {1 pF, holds OUTP against strongarm kickback} 830 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=C6 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l95 lab=A2N}
C {lab_pin.sym} 1200 830 0 0 {name=l96 lab=VSS}
T {1 pF, holds OUTN against strongarm kickback} 1230 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=M14N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 1620 770 0 1 {name=l97 lab=OUTP}
C {lab_pin.sym} 1580 800 0 0 {name=l98 lab=AZ}
C {lab_pin.sym} 1620 830 0 1 {name=l99 lab=VREF}
C {lab_pin.sym} 1620 800 0 1 {name=l100 lab=VSS}
T {reset to strongarm input common mode} 1650 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=M14P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 2020 770 0 1 {name=l101 lab=VREF}
C {lab_pin.sym} 1980 800 0 0 {name=l102 lab=AZB}
C {lab_pin.sym} 2020 830 0 1 {name=l103 lab=OUTP}
C {lab_pin.sym} 2020 800 0 1 {name=l104 lab=VDD}
T {pairs with M14N, cancels injection} 2050 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 800 0 0 {name=M15N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 2420 770 0 1 {name=l105 lab=OUTN}
C {lab_pin.sym} 2380 800 0 0 {name=l106 lab=AZ}
C {lab_pin.sym} 2420 830 0 1 {name=l107 lab=VREF}
C {lab_pin.sym} 2420 800 0 1 {name=l108 lab=VSS}
T {reset to strongarm input common mode} 2450 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 800 0 0 {name=M15P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 2820 770 0 1 {name=l109 lab=VREF}
C {lab_pin.sym} 2780 800 0 0 {name=l110 lab=AZB}
C {lab_pin.sym} 2820 830 0 1 {name=l111 lab=OUTN}
C {lab_pin.sym} 2820 800 0 1 {name=l112 lab=VDD}
T {pairs with M15N, cancels injection} 2850 790 0 0 0.2 0.2 {}
C {capa.sym} 0 1000 0 0 {name=Cw1 value=3f m=1}
C {lab_pin.sym} 0 970 0 0 {name=l113 lab=GP}
C {lab_pin.sym} 0 1030 0 0 {name=l114 lab=VSS}
C {capa.sym} 400 1000 0 0 {name=Cw2 value=3f m=1}
C {lab_pin.sym} 400 970 0 0 {name=l115 lab=GN}
C {lab_pin.sym} 400 1030 0 0 {name=l116 lab=VSS}
C {capa.sym} 800 1000 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 800 970 0 0 {name=l117 lab=B1P}
C {lab_pin.sym} 800 1030 0 0 {name=l118 lab=VSS}
C {capa.sym} 1200 1000 0 0 {name=Cw4 value=3f m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l119 lab=B1N}
C {lab_pin.sym} 1200 1030 0 0 {name=l120 lab=VSS}
C {capa.sym} 1600 1000 0 0 {name=Cw5 value=5f m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l121 lab=A1P}
C {lab_pin.sym} 1600 1030 0 0 {name=l122 lab=VSS}
C {capa.sym} 2000 1000 0 0 {name=Cw6 value=5f m=1}
C {lab_pin.sym} 2000 970 0 0 {name=l123 lab=A1N}
C {lab_pin.sym} 2000 1030 0 0 {name=l124 lab=VSS}
C {capa.sym} 2400 1000 0 0 {name=Cw7 value=3f m=1}
C {lab_pin.sym} 2400 970 0 0 {name=l125 lab=T1}
C {lab_pin.sym} 2400 1030 0 0 {name=l126 lab=VSS}
C {capa.sym} 2800 1000 0 0 {name=Cw8 value=3f m=1}
C {lab_pin.sym} 2800 970 0 0 {name=l127 lab=T2}
C {lab_pin.sym} 2800 1030 0 0 {name=l128 lab=VSS}
C {capa.sym} 3200 1000 0 0 {name=Cw9 value=2f m=1}
C {lab_pin.sym} 3200 970 0 0 {name=l129 lab=A2P}
C {lab_pin.sym} 3200 1030 0 0 {name=l130 lab=VSS}
C {capa.sym} 3600 1000 0 0 {name=Cw10 value=2f m=1}
C {lab_pin.sym} 3600 970 0 0 {name=l131 lab=A2N}
C {lab_pin.sym} 3600 1030 0 0 {name=l132 lab=VSS}
C {capa.sym} 4000 1000 0 0 {name=Cw11 value=5f m=1}
C {lab_pin.sym} 4000 970 0 0 {name=l133 lab=OUTP}
C {lab_pin.sym} 4000 1030 0 0 {name=l134 lab=VSS}
C {capa.sym} 4400 1000 0 0 {name=Cw12 value=5f m=1}
C {lab_pin.sym} 4400 970 0 0 {name=l135 lab=OUTN}
C {lab_pin.sym} 4400 1030 0 0 {name=l136 lab=VSS}
