v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_line.sch   5-bit current-starved clock delay} 0 -560 0 0 0.4 0.4 {}
T {Typed out by cells/clock_sch.py, edit that script. Cw1 to Cw35 are wire-load estimates.
Every input edge resets the ramp R through a short pulse, the starved sink then discharges R,
and the latch passes the new input level when R crosses mid-supply. Both edges use the same ramp,
sink and detector, so mismatch cannot part the rise and fall delays.
T must fall before INDB moves: the reset pulse (H1 to H6) is made longer than the ramp reset.
The ramp time is near C VDD / (2 I) with I = (VDD - VGS) / R1, so it follows rppd and cap_cmim.} 0 -520 0 0 0.25 0.25 {}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=IN}
C {opin.sym} 200 -380 0 0 {name=p2 lab=OUT}
C {ipin.sym} 400 -380 0 0 {name=p3 lab=C0}
C {ipin.sym} 600 -380 0 0 {name=p4 lab=C1}
C {ipin.sym} 0 -340 0 0 {name=p5 lab=C2}
C {ipin.sym} 200 -340 0 0 {name=p6 lab=C3}
C {ipin.sym} 400 -340 0 0 {name=p7 lab=C4}
C {iopin.sym} 600 -340 0 0 {name=p8 lab=VDD}
C {iopin.sym} 0 -300 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=480e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=NB}
T {sets the ramp current, tracks the shaper rppd} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=NB}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=NB}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=VSS}
T {diode, long for matching} 450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNC0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 820 -30 0 1 {name=l7 lab=C0B}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=C0}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=VSS}
T {static, minimum size} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPC0 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=C0}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=C0B}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=VDD}
T {static, minimum size} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MNC1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 lab=C1B}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=C1}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l18 lab=VSS}
T {static, minimum size} 1650 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPC1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=C1}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=C1B}
C {lab_pin.sym} 2020 0 0 1 {name=l22 lab=VDD}
T {static, minimum size} 2050 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNC2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 20 170 0 1 {name=l23 lab=C2B}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=C2}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=VSS}
T {static, minimum size} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPC2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 170 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l28 lab=C2}
C {lab_pin.sym} 420 230 0 1 {name=l29 lab=C2B}
C {lab_pin.sym} 420 200 0 1 {name=l30 lab=VDD}
T {static, minimum size} 450 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MNC3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 820 170 0 1 {name=l31 lab=C3B}
C {lab_pin.sym} 780 200 0 0 {name=l32 lab=C3}
C {lab_pin.sym} 820 230 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l34 lab=VSS}
T {static, minimum size} 850 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPC3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1220 170 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l36 lab=C3}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=C3B}
C {lab_pin.sym} 1220 200 0 1 {name=l38 lab=VDD}
T {static, minimum size} 1250 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MNC4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 1620 170 0 1 {name=l39 lab=C4B}
C {lab_pin.sym} 1580 200 0 0 {name=l40 lab=C4}
C {lab_pin.sym} 1620 230 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l42 lab=VSS}
T {static, minimum size} 1650 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=MPC4 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2020 170 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1980 200 0 0 {name=l44 lab=C4}
C {lab_pin.sym} 2020 230 0 1 {name=l45 lab=C4B}
C {lab_pin.sym} 2020 200 0 1 {name=l46 lab=VDD}
T {static, minimum size} 2050 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 370 0 1 {name=l47 lab=INB}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=IN}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l50 lab=VSS}
T {input buffer} 50 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MPI1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 420 370 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l52 lab=IN}
C {lab_pin.sym} 420 430 0 1 {name=l53 lab=INB}
C {lab_pin.sym} 420 400 0 1 {name=l54 lab=VDD}
T {twice the NMOS} 450 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MNI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 370 0 1 {name=l55 lab=INP}
C {lab_pin.sym} 780 400 0 0 {name=l56 lab=INB}
C {lab_pin.sym} 820 430 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l58 lab=VSS}
T {drives the pulse gate} 850 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MPI2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1220 370 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l60 lab=INB}
C {lab_pin.sym} 1220 430 0 1 {name=l61 lab=INP}
C {lab_pin.sym} 1220 400 0 1 {name=l62 lab=VDD}
T {twice the NMOS} 1250 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MNH1 l=5.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 1620 370 0 1 {name=l63 lab=H1}
C {lab_pin.sym} 1580 400 0 0 {name=l64 lab=INP}
C {lab_pin.sym} 1620 430 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1620 400 0 1 {name=l66 lab=VSS}
T {long, sets the reset pulse} 1650 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=MPH1 l=5.5u w=2.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.4u pd=6.4u}
C {lab_pin.sym} 2020 370 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1980 400 0 0 {name=l68 lab=INP}
C {lab_pin.sym} 2020 430 0 1 {name=l69 lab=H1}
C {lab_pin.sym} 2020 400 0 1 {name=l70 lab=VDD}
T {twice the NMOS} 2050 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNH2 l=5.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 20 570 0 1 {name=l71 lab=H2}
C {lab_pin.sym} -20 600 0 0 {name=l72 lab=H1}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l74 lab=VSS}
T {long, sets the reset pulse} 50 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPH2 l=5.5u w=2.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.4u pd=6.4u}
C {lab_pin.sym} 420 570 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l76 lab=H1}
C {lab_pin.sym} 420 630 0 1 {name=l77 lab=H2}
C {lab_pin.sym} 420 600 0 1 {name=l78 lab=VDD}
T {twice the NMOS} 450 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNH3 l=5.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 820 570 0 1 {name=l79 lab=H3}
C {lab_pin.sym} 780 600 0 0 {name=l80 lab=H2}
C {lab_pin.sym} 820 630 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l82 lab=VSS}
T {long, sets the reset pulse} 850 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MPH3 l=5.5u w=2.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.4u pd=6.4u}
C {lab_pin.sym} 1220 570 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l84 lab=H2}
C {lab_pin.sym} 1220 630 0 1 {name=l85 lab=H3}
C {lab_pin.sym} 1220 600 0 1 {name=l86 lab=VDD}
T {twice the NMOS} 1250 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MNH4 l=5.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 1620 570 0 1 {name=l87 lab=H4}
C {lab_pin.sym} 1580 600 0 0 {name=l88 lab=H3}
C {lab_pin.sym} 1620 630 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l90 lab=VSS}
T {long, sets the reset pulse} 1650 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MPH4 l=5.5u w=2.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.87p ad=0.87p ps=6.4u pd=6.4u}
C {lab_pin.sym} 2020 570 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1980 600 0 0 {name=l92 lab=H3}
C {lab_pin.sym} 2020 630 0 1 {name=l93 lab=H4}
C {lab_pin.sym} 2020 600 0 1 {name=l94 lab=VDD}
T {twice the NMOS} 2050 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNH5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 770 0 1 {name=l95 lab=H5}
C {lab_pin.sym} -20 800 0 0 {name=l96 lab=H4}
C {lab_pin.sym} 20 830 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l98 lab=VSS}
T {sharpens the delayed edge} 50 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MPH5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 420 770 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l100 lab=H4}
C {lab_pin.sym} 420 830 0 1 {name=l101 lab=H5}
C {lab_pin.sym} 420 800 0 1 {name=l102 lab=VDD}
T {twice the NMOS} 450 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MNH6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 770 0 1 {name=l103 lab=IND}
C {lab_pin.sym} 780 800 0 0 {name=l104 lab=H5}
C {lab_pin.sym} 820 830 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l106 lab=VSS}
T {pairs with H5} 850 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MPH6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1220 770 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l108 lab=H5}
C {lab_pin.sym} 1220 830 0 1 {name=l109 lab=IND}
C {lab_pin.sym} 1220 800 0 1 {name=l110 lab=VDD}
T {twice the NMOS} 1250 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MNH7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1620 770 0 1 {name=l111 lab=INDB}
C {lab_pin.sym} 1580 800 0 0 {name=l112 lab=IND}
C {lab_pin.sym} 1620 830 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1620 800 0 1 {name=l114 lab=VSS}
T {complement for the XOR} 1650 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=MPH7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 2020 770 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1980 800 0 0 {name=l116 lab=IND}
C {lab_pin.sym} 2020 830 0 1 {name=l117 lab=INDB}
C {lab_pin.sym} 2020 800 0 1 {name=l118 lab=VDD}
T {twice the NMOS} 2050 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNX1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 970 0 1 {name=l119 lab=P}
C {lab_pin.sym} -20 1000 0 0 {name=l120 lab=INP}
C {lab_pin.sym} 20 1030 0 1 {name=l121 lab=NX1}
C {lab_pin.sym} 20 1000 0 1 {name=l122 lab=VSS}
T {AOI22 pull-down, both edges alike} 50 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MNX2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 970 0 1 {name=l123 lab=NX1}
C {lab_pin.sym} 380 1000 0 0 {name=l124 lab=IND}
C {lab_pin.sym} 420 1030 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l126 lab=VSS}
T {AOI22 pull-down} 450 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MNX3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 970 0 1 {name=l127 lab=P}
C {lab_pin.sym} 780 1000 0 0 {name=l128 lab=INB}
C {lab_pin.sym} 820 1030 0 1 {name=l129 lab=NX2}
C {lab_pin.sym} 820 1000 0 1 {name=l130 lab=VSS}
T {AOI22 pull-down} 850 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=MNX4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1220 970 0 1 {name=l131 lab=NX2}
C {lab_pin.sym} 1180 1000 0 0 {name=l132 lab=INDB}
C {lab_pin.sym} 1220 1030 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l134 lab=VSS}
T {AOI22 pull-down} 1250 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1000 0 0 {name=MPX1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1620 970 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1580 1000 0 0 {name=l136 lab=INP}
C {lab_pin.sym} 1620 1030 0 1 {name=l137 lab=PX}
C {lab_pin.sym} 1620 1000 0 1 {name=l138 lab=VDD}
T {AOI22 pull-up} 1650 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1000 0 0 {name=MPX2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 2020 970 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1980 1000 0 0 {name=l140 lab=IND}
C {lab_pin.sym} 2020 1030 0 1 {name=l141 lab=PX}
C {lab_pin.sym} 2020 1000 0 1 {name=l142 lab=VDD}
T {AOI22 pull-up} 2050 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPX3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 20 1170 0 1 {name=l143 lab=PX}
C {lab_pin.sym} -20 1200 0 0 {name=l144 lab=INB}
C {lab_pin.sym} 20 1230 0 1 {name=l145 lab=P}
C {lab_pin.sym} 20 1200 0 1 {name=l146 lab=VDD}
T {AOI22 pull-up} 50 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MPX4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 420 1170 0 1 {name=l147 lab=PX}
C {lab_pin.sym} 380 1200 0 0 {name=l148 lab=INDB}
C {lab_pin.sym} 420 1230 0 1 {name=l149 lab=P}
C {lab_pin.sym} 420 1200 0 1 {name=l150 lab=VDD}
T {AOI22 pull-up} 450 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MNX5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 820 1170 0 1 {name=l151 lab=PN}
C {lab_pin.sym} 780 1200 0 0 {name=l152 lab=P}
C {lab_pin.sym} 820 1230 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l154 lab=VSS}
T {drives the reset and the sink gate} 850 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MPX5 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 1220 1170 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l156 lab=P}
C {lab_pin.sym} 1220 1230 0 1 {name=l157 lab=PN}
C {lab_pin.sym} 1220 1200 0 1 {name=l158 lab=VDD}
T {twice the NMOS} 1250 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MPR l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.8p ad=2.4p ps=33.2u pd=16.6u}
C {lab_pin.sym} 1620 1170 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=l160 lab=PN}
C {lab_pin.sym} 1620 1230 0 1 {name=l161 lab=R}
C {lab_pin.sym} 1620 1200 0 1 {name=l162 lab=VDD}
T {recharges up to 2 pF within the pulse} 1650 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MNW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 2020 1170 0 1 {name=l163 lab=R}
C {lab_pin.sym} 1980 1200 0 0 {name=l164 lab=PN}
C {lab_pin.sym} 2020 1230 0 1 {name=l165 lab=NW}
C {lab_pin.sym} 2020 1200 0 1 {name=l166 lab=VSS}
T {sink switch, off during reset} 2050 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MNS l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 20 1370 0 1 {name=l167 lab=NW}
C {lab_pin.sym} -20 1400 0 0 {name=l168 lab=NB}
C {lab_pin.sym} 20 1430 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l170 lab=VSS}
T {ramp sink, equal to MN1} 50 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=CR0 model=cap_cmim w=11.45e-6 l=11.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 0 {name=l171 lab=R}
C {lab_pin.sym} 400 1430 0 0 {name=l172 lab=VSS}
T {fixed load for the code-0 delay} 430 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MNK0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 820 1370 0 1 {name=l173 lab=K0}
C {lab_pin.sym} 780 1400 0 0 {name=l174 lab=C0}
C {lab_pin.sym} 820 1430 0 1 {name=l175 lab=R}
C {lab_pin.sym} 820 1400 0 1 {name=l176 lab=VSS}
T {bit 0 gate, scaled with the bit} 850 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=MPK0 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
C {lab_pin.sym} 1220 1370 0 1 {name=l177 lab=R}
C {lab_pin.sym} 1180 1400 0 0 {name=l178 lab=C0B}
C {lab_pin.sym} 1220 1430 0 1 {name=l179 lab=K0}
C {lab_pin.sym} 1220 1400 0 1 {name=l180 lab=VDD}
T {full-swing gate} 1250 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1400 0 0 {name=MNG0 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u}
C {lab_pin.sym} 1620 1370 0 1 {name=l181 lab=K0}
C {lab_pin.sym} 1580 1400 0 0 {name=l182 lab=C0B}
C {lab_pin.sym} 1620 1430 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1620 1400 0 1 {name=l184 lab=VSS}
T {grounds the unused capacitor} 1650 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1400 0 0 {name=CR1 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1370 0 0 {name=l185 lab=K0}
C {lab_pin.sym} 2000 1430 0 0 {name=l186 lab=VSS}
T {1 units} 2030 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MNK1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 1570 0 1 {name=l187 lab=K1}
C {lab_pin.sym} -20 1600 0 0 {name=l188 lab=C1}
C {lab_pin.sym} 20 1630 0 1 {name=l189 lab=R}
C {lab_pin.sym} 20 1600 0 1 {name=l190 lab=VSS}
T {bit 1 gate, scaled with the bit} 50 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1600 0 0 {name=MPK1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 1570 0 1 {name=l191 lab=R}
C {lab_pin.sym} 380 1600 0 0 {name=l192 lab=C1B}
C {lab_pin.sym} 420 1630 0 1 {name=l193 lab=K1}
C {lab_pin.sym} 420 1600 0 1 {name=l194 lab=VDD}
T {full-swing gate} 450 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1600 0 0 {name=MNG1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u}
C {lab_pin.sym} 820 1570 0 1 {name=l195 lab=K1}
C {lab_pin.sym} 780 1600 0 0 {name=l196 lab=C1B}
C {lab_pin.sym} 820 1630 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 820 1600 0 1 {name=l198 lab=VSS}
T {grounds the unused capacitor} 850 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=CR2 model=cap_cmim w=8.13e-6 l=8.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l199 lab=K1}
C {lab_pin.sym} 1200 1630 0 0 {name=l200 lab=VSS}
T {2 units} 1230 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1600 0 0 {name=MNK2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1620 1570 0 1 {name=l201 lab=K2}
C {lab_pin.sym} 1580 1600 0 0 {name=l202 lab=C2}
C {lab_pin.sym} 1620 1630 0 1 {name=l203 lab=R}
C {lab_pin.sym} 1620 1600 0 1 {name=l204 lab=VSS}
T {bit 2 gate, scaled with the bit} 1650 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1600 0 0 {name=MPK2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 2020 1570 0 1 {name=l205 lab=R}
C {lab_pin.sym} 1980 1600 0 0 {name=l206 lab=C2B}
C {lab_pin.sym} 2020 1630 0 1 {name=l207 lab=K2}
C {lab_pin.sym} 2020 1600 0 1 {name=l208 lab=VDD}
T {full-swing gate} 2050 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MNG2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u}
C {lab_pin.sym} 20 1770 0 1 {name=l209 lab=K2}
C {lab_pin.sym} -20 1800 0 0 {name=l210 lab=C2B}
C {lab_pin.sym} 20 1830 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l212 lab=VSS}
T {grounds the unused capacitor} 50 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=CR3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l213 lab=K2}
C {lab_pin.sym} 400 1830 0 0 {name=l214 lab=VSS}
T {4 units} 430 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MNK3 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=0.6p ps=9.2u pd=4.6u}
C {lab_pin.sym} 820 1770 0 1 {name=l215 lab=K3}
C {lab_pin.sym} 780 1800 0 0 {name=l216 lab=C3}
C {lab_pin.sym} 820 1830 0 1 {name=l217 lab=R}
C {lab_pin.sym} 820 1800 0 1 {name=l218 lab=VSS}
T {bit 3 gate, scaled with the bit} 850 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1800 0 0 {name=MPK3 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=0.6p ps=9.2u pd=4.6u}
C {lab_pin.sym} 1220 1770 0 1 {name=l219 lab=R}
C {lab_pin.sym} 1180 1800 0 0 {name=l220 lab=C3B}
C {lab_pin.sym} 1220 1830 0 1 {name=l221 lab=K3}
C {lab_pin.sym} 1220 1800 0 1 {name=l222 lab=VDD}
T {full-swing gate} 1250 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1800 0 0 {name=MNG3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u}
C {lab_pin.sym} 1620 1770 0 1 {name=l223 lab=K3}
C {lab_pin.sym} 1580 1800 0 0 {name=l224 lab=C3B}
C {lab_pin.sym} 1620 1830 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 1620 1800 0 1 {name=l226 lab=VSS}
T {grounds the unused capacitor} 1650 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=CR4 model=cap_cmim w=16.26e-6 l=16.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l227 lab=K3}
C {lab_pin.sym} 2000 1830 0 0 {name=l228 lab=VSS}
T {8 units} 2030 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MNK4 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u}
C {lab_pin.sym} 20 1970 0 1 {name=l229 lab=K4}
C {lab_pin.sym} -20 2000 0 0 {name=l230 lab=C4}
C {lab_pin.sym} 20 2030 0 1 {name=l231 lab=R}
C {lab_pin.sym} 20 2000 0 1 {name=l232 lab=VSS}
T {bit 4 gate, scaled with the bit} 50 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2000 0 0 {name=MPK4 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=1.2p ps=17.2u pd=8.6u}
C {lab_pin.sym} 420 1970 0 1 {name=l233 lab=R}
C {lab_pin.sym} 380 2000 0 0 {name=l234 lab=C4B}
C {lab_pin.sym} 420 2030 0 1 {name=l235 lab=K4}
C {lab_pin.sym} 420 2000 0 1 {name=l236 lab=VDD}
T {full-swing gate} 450 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2000 0 0 {name=MNG4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u}
C {lab_pin.sym} 820 1970 0 1 {name=l237 lab=K4}
C {lab_pin.sym} 780 2000 0 0 {name=l238 lab=C4B}
C {lab_pin.sym} 820 2030 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 820 2000 0 1 {name=l240 lab=VSS}
T {grounds the unused capacitor} 850 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=CR5 model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l241 lab=K4}
C {lab_pin.sym} 1200 2030 0 0 {name=l242 lab=VSS}
T {16 units} 1230 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2000 0 0 {name=MNT1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1620 1970 0 1 {name=l243 lab=T1}
C {lab_pin.sym} 1580 2000 0 0 {name=l244 lab=R}
C {lab_pin.sym} 1620 2030 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 1620 2000 0 1 {name=l246 lab=VSS}
T {trips near VDD/2, limits crowbar} 1650 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2000 0 0 {name=MPT1 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
C {lab_pin.sym} 2020 1970 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 1980 2000 0 0 {name=l248 lab=R}
C {lab_pin.sym} 2020 2030 0 1 {name=l249 lab=T1}
C {lab_pin.sym} 2020 2000 0 1 {name=l250 lab=VDD}
T {wide for a mid-supply trip} 2050 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MNT2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 2170 0 1 {name=l251 lab=TB}
C {lab_pin.sym} -20 2200 0 0 {name=l252 lab=T1}
C {lab_pin.sym} 20 2230 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l254 lab=VSS}
T {sharpens the clock} 50 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2200 0 0 {name=MPT2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 420 2170 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 380 2200 0 0 {name=l256 lab=T1}
C {lab_pin.sym} 420 2230 0 1 {name=l257 lab=TB}
C {lab_pin.sym} 420 2200 0 1 {name=l258 lab=VDD}
T {twice the NMOS} 450 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2200 0 0 {name=MNT3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 820 2170 0 1 {name=l259 lab=T}
C {lab_pin.sym} 780 2200 0 0 {name=l260 lab=TB}
C {lab_pin.sym} 820 2230 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 820 2200 0 1 {name=l262 lab=VSS}
T {latch enable} 850 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2200 0 0 {name=MPT3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 1220 2170 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 1180 2200 0 0 {name=l264 lab=TB}
C {lab_pin.sym} 1220 2230 0 1 {name=l265 lab=T}
C {lab_pin.sym} 1220 2200 0 1 {name=l266 lab=VDD}
T {twice the NMOS} 1250 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2200 0 0 {name=MNL1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 1620 2170 0 1 {name=l267 lab=L1}
C {lab_pin.sym} 1580 2200 0 0 {name=l268 lab=T}
C {lab_pin.sym} 1620 2230 0 1 {name=l269 lab=INDB}
C {lab_pin.sym} 1620 2200 0 1 {name=l270 lab=VSS}
T {latch gate, open while T is high} 1650 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2200 0 0 {name=MPL1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 2020 2170 0 1 {name=l271 lab=INDB}
C {lab_pin.sym} 1980 2200 0 0 {name=l272 lab=TB}
C {lab_pin.sym} 2020 2230 0 1 {name=l273 lab=L1}
C {lab_pin.sym} 2020 2200 0 1 {name=l274 lab=VDD}
T {latch gate} 2050 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CL1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l275 lab=L1}
C {lab_pin.sym} 0 2430 0 0 {name=l276 lab=VSS}
T {75 fF hold, 0.4 ns through the pass gate} 30 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2400 0 0 {name=MNL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 420 2370 0 1 {name=l277 lab=L2}
C {lab_pin.sym} 380 2400 0 0 {name=l278 lab=L1}
C {lab_pin.sym} 420 2430 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 420 2400 0 1 {name=l280 lab=VSS}
T {latch} 450 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2400 0 0 {name=MPL2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 820 2370 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 780 2400 0 0 {name=l282 lab=L1}
C {lab_pin.sym} 820 2430 0 1 {name=l283 lab=L2}
C {lab_pin.sym} 820 2400 0 1 {name=l284 lab=VDD}
T {twice the NMOS} 850 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=MNL3 l=0.9u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.09p ad=0.09p ps=1.2u pd=1.2u}
C {lab_pin.sym} 1220 2370 0 1 {name=l285 lab=L3}
C {lab_pin.sym} 1180 2400 0 0 {name=l286 lab=L2}
C {lab_pin.sym} 1220 2430 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 1220 2400 0 1 {name=l288 lab=VSS}
T {keeper} 1250 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2400 0 0 {name=MPL3 l=0.8u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.18p ad=0.18p ps=1.8u pd=1.8u}
C {lab_pin.sym} 1620 2370 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 1580 2400 0 0 {name=l290 lab=L2}
C {lab_pin.sym} 1620 2430 0 1 {name=l291 lab=L3}
C {lab_pin.sym} 1620 2400 0 1 {name=l292 lab=VDD}
T {keeper} 1650 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 2400 0 0 {name=RK w=1e-6 l=63.28e-6 model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2000 2370 0 0 {name=l293 lab=L3}
C {lab_pin.sym} 2000 2430 0 0 {name=l294 lab=L1}
T {0.95 MOhm keeper, 100 times the pass gate} 2030 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2600 0 0 {name=MNO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
C {lab_pin.sym} 20 2570 0 1 {name=l295 lab=OB}
C {lab_pin.sym} -20 2600 0 0 {name=l296 lab=L2}
C {lab_pin.sym} 20 2630 0 1 {name=l297 lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l298 lab=VSS}
T {predriver} 50 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2600 0 0 {name=MPO1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 420 2570 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 380 2600 0 0 {name=l300 lab=L2}
C {lab_pin.sym} 420 2630 0 1 {name=l301 lab=OB}
C {lab_pin.sym} 420 2600 0 1 {name=l302 lab=VDD}
T {twice the NMOS} 450 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2600 0 0 {name=MNO2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
C {lab_pin.sym} 820 2570 0 1 {name=l303 lab=OUT}
C {lab_pin.sym} 780 2600 0 0 {name=l304 lab=OB}
C {lab_pin.sym} 820 2630 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 820 2600 0 1 {name=l306 lab=VSS}
T {output driver} 850 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2600 0 0 {name=MPO2 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=0.6p ps=9.2u pd=4.6u}
C {lab_pin.sym} 1220 2570 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 1180 2600 0 0 {name=l308 lab=OB}
C {lab_pin.sym} 1220 2630 0 1 {name=l309 lab=OUT}
C {lab_pin.sym} 1220 2600 0 1 {name=l310 lab=VDD}
T {twice the NMOS} 1250 2590 0 0 0.2 0.2 {}
C {capa.sym} 1600 2600 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 1600 2570 0 0 {name=l311 lab=R}
C {lab_pin.sym} 1600 2630 0 0 {name=l312 lab=VSS}
C {capa.sym} 2000 2600 0 0 {name=Cw2 value=5f m=1}
C {lab_pin.sym} 2000 2570 0 0 {name=l313 lab=NB}
C {lab_pin.sym} 2000 2630 0 0 {name=l314 lab=VSS}
C {capa.sym} 0 2800 0 0 {name=Cw3 value=3f m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l315 lab=P}
C {lab_pin.sym} 0 2830 0 0 {name=l316 lab=VSS}
C {capa.sym} 400 2800 0 0 {name=Cw4 value=3f m=1}
C {lab_pin.sym} 400 2770 0 0 {name=l317 lab=T}
C {lab_pin.sym} 400 2830 0 0 {name=l318 lab=VSS}
C {capa.sym} 800 2800 0 0 {name=Cw5 value=3f m=1}
C {lab_pin.sym} 800 2770 0 0 {name=l319 lab=C0B}
C {lab_pin.sym} 800 2830 0 0 {name=l320 lab=VSS}
C {capa.sym} 1200 2800 0 0 {name=Cw6 value=3f m=1}
C {lab_pin.sym} 1200 2770 0 0 {name=l321 lab=C1B}
C {lab_pin.sym} 1200 2830 0 0 {name=l322 lab=VSS}
C {capa.sym} 1600 2800 0 0 {name=Cw7 value=3f m=1}
C {lab_pin.sym} 1600 2770 0 0 {name=l323 lab=C2B}
C {lab_pin.sym} 1600 2830 0 0 {name=l324 lab=VSS}
C {capa.sym} 2000 2800 0 0 {name=Cw8 value=3f m=1}
C {lab_pin.sym} 2000 2770 0 0 {name=l325 lab=C3B}
C {lab_pin.sym} 2000 2830 0 0 {name=l326 lab=VSS}
C {capa.sym} 0 3000 0 0 {name=Cw9 value=3f m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l327 lab=C4B}
C {lab_pin.sym} 0 3030 0 0 {name=l328 lab=VSS}
C {capa.sym} 400 3000 0 0 {name=Cw10 value=2f m=1}
C {lab_pin.sym} 400 2970 0 0 {name=l329 lab=INB}
C {lab_pin.sym} 400 3030 0 0 {name=l330 lab=VSS}
C {capa.sym} 800 3000 0 0 {name=Cw11 value=3f m=1}
C {lab_pin.sym} 800 2970 0 0 {name=l331 lab=INP}
C {lab_pin.sym} 800 3030 0 0 {name=l332 lab=VSS}
C {capa.sym} 1200 3000 0 0 {name=Cw12 value=1f m=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l333 lab=H1}
C {lab_pin.sym} 1200 3030 0 0 {name=l334 lab=VSS}
C {capa.sym} 1600 3000 0 0 {name=Cw13 value=1f m=1}
C {lab_pin.sym} 1600 2970 0 0 {name=l335 lab=H2}
C {lab_pin.sym} 1600 3030 0 0 {name=l336 lab=VSS}
C {capa.sym} 2000 3000 0 0 {name=Cw14 value=1f m=1}
C {lab_pin.sym} 2000 2970 0 0 {name=l337 lab=H3}
C {lab_pin.sym} 2000 3030 0 0 {name=l338 lab=VSS}
C {capa.sym} 0 3200 0 0 {name=Cw15 value=1f m=1}
C {lab_pin.sym} 0 3170 0 0 {name=l339 lab=H4}
C {lab_pin.sym} 0 3230 0 0 {name=l340 lab=VSS}
C {capa.sym} 400 3200 0 0 {name=Cw16 value=1f m=1}
C {lab_pin.sym} 400 3170 0 0 {name=l341 lab=H5}
C {lab_pin.sym} 400 3230 0 0 {name=l342 lab=VSS}
C {capa.sym} 800 3200 0 0 {name=Cw17 value=3f m=1}
C {lab_pin.sym} 800 3170 0 0 {name=l343 lab=IND}
C {lab_pin.sym} 800 3230 0 0 {name=l344 lab=VSS}
C {capa.sym} 1200 3200 0 0 {name=Cw18 value=5f m=1}
C {lab_pin.sym} 1200 3170 0 0 {name=l345 lab=INDB}
C {lab_pin.sym} 1200 3230 0 0 {name=l346 lab=VSS}
C {capa.sym} 1600 3200 0 0 {name=Cw19 value=1f m=1}
C {lab_pin.sym} 1600 3170 0 0 {name=l347 lab=NX1}
C {lab_pin.sym} 1600 3230 0 0 {name=l348 lab=VSS}
C {capa.sym} 2000 3200 0 0 {name=Cw20 value=1f m=1}
C {lab_pin.sym} 2000 3170 0 0 {name=l349 lab=NX2}
C {lab_pin.sym} 2000 3230 0 0 {name=l350 lab=VSS}
C {capa.sym} 0 3400 0 0 {name=Cw21 value=1f m=1}
C {lab_pin.sym} 0 3370 0 0 {name=l351 lab=PX}
C {lab_pin.sym} 0 3430 0 0 {name=l352 lab=VSS}
C {capa.sym} 400 3400 0 0 {name=Cw22 value=5f m=1}
C {lab_pin.sym} 400 3370 0 0 {name=l353 lab=PN}
C {lab_pin.sym} 400 3430 0 0 {name=l354 lab=VSS}
C {capa.sym} 800 3400 0 0 {name=Cw23 value=1f m=1}
C {lab_pin.sym} 800 3370 0 0 {name=l355 lab=NW}
C {lab_pin.sym} 800 3430 0 0 {name=l356 lab=VSS}
C {capa.sym} 1200 3400 0 0 {name=Cw24 value=2f m=1}
C {lab_pin.sym} 1200 3370 0 0 {name=l357 lab=K0}
C {lab_pin.sym} 1200 3430 0 0 {name=l358 lab=VSS}
C {capa.sym} 1600 3400 0 0 {name=Cw25 value=2f m=1}
C {lab_pin.sym} 1600 3370 0 0 {name=l359 lab=K1}
C {lab_pin.sym} 1600 3430 0 0 {name=l360 lab=VSS}
C {capa.sym} 2000 3400 0 0 {name=Cw26 value=2f m=1}
C {lab_pin.sym} 2000 3370 0 0 {name=l361 lab=K2}
C {lab_pin.sym} 2000 3430 0 0 {name=l362 lab=VSS}
C {capa.sym} 0 3600 0 0 {name=Cw27 value=2f m=1}
C {lab_pin.sym} 0 3570 0 0 {name=l363 lab=K3}
C {lab_pin.sym} 0 3630 0 0 {name=l364 lab=VSS}
C {capa.sym} 400 3600 0 0 {name=Cw28 value=2f m=1}
C {lab_pin.sym} 400 3570 0 0 {name=l365 lab=K4}
C {lab_pin.sym} 400 3630 0 0 {name=l366 lab=VSS}
C {capa.sym} 800 3600 0 0 {name=Cw29 value=1f m=1}
C {lab_pin.sym} 800 3570 0 0 {name=l367 lab=T1}
C {lab_pin.sym} 800 3630 0 0 {name=l368 lab=VSS}
C {capa.sym} 1200 3600 0 0 {name=Cw30 value=3f m=1}
C {lab_pin.sym} 1200 3570 0 0 {name=l369 lab=TB}
C {lab_pin.sym} 1200 3630 0 0 {name=l370 lab=VSS}
C {capa.sym} 1600 3600 0 0 {name=Cw31 value=2f m=1}
C {lab_pin.sym} 1600 3570 0 0 {name=l371 lab=L1}
C {lab_pin.sym} 1600 3630 0 0 {name=l372 lab=VSS}
C {capa.sym} 2000 3600 0 0 {name=Cw32 value=2f m=1}
C {lab_pin.sym} 2000 3570 0 0 {name=l373 lab=L2}
C {lab_pin.sym} 2000 3630 0 0 {name=l374 lab=VSS}
C {capa.sym} 0 3800 0 0 {name=Cw33 value=1f m=1}
C {lab_pin.sym} 0 3770 0 0 {name=l375 lab=L3}
C {lab_pin.sym} 0 3830 0 0 {name=l376 lab=VSS}
C {capa.sym} 400 3800 0 0 {name=Cw34 value=2f m=1}
C {lab_pin.sym} 400 3770 0 0 {name=l377 lab=OB}
C {lab_pin.sym} 400 3830 0 0 {name=l378 lab=VSS}
C {capa.sym} 800 3800 0 0 {name=Cw35 value=10f m=1}
C {lab_pin.sym} 800 3770 0 0 {name=l379 lab=OUT}
C {lab_pin.sym} 800 3830 0 0 {name=l380 lab=VSS}
