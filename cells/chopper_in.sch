v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopper_in.sch   input modulator with calibration branches} 0 -560 0 0 0.4 0.4 {}
T {Typed out by cells/tg_array.py, edit that script. In CAL the bridge is cut and both modulator inputs
are fed from BP through R_cal while the modulator keeps switching, so its own spikes stay.
The pilot capacitor on AP is driven by PIL (M and CAL), its twin on AN is static. Cw1 to Cw6 are wire-load estimates.} 0 -520 0 0 0.25 0.25 {}
C {ipin.sym} 0 -380 0 0 {name=p1 lab=BP}
C {ipin.sym} 200 -380 0 0 {name=p2 lab=BN}
C {opin.sym} 400 -380 0 0 {name=p3 lab=AP}
C {opin.sym} 600 -380 0 0 {name=p4 lab=AN}
C {ipin.sym} 0 -340 0 0 {name=p5 lab=M}
C {ipin.sym} 200 -340 0 0 {name=p6 lab=MB}
C {ipin.sym} 400 -340 0 0 {name=p7 lab=CAL}
C {ipin.sym} 600 -340 0 0 {name=p8 lab=CALB}
C {ipin.sym} 0 -300 0 0 {name=p9 lab=PIL}
C {iopin.sym} 200 -300 0 0 {name=p10 lab=VDD}
C {iopin.sym} 400 -300 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MN1 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=6p ps=53u pd=42.4u}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=MIP}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=M}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=AP}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
T {modulator, 40u for 2 Ron under 300 Ohm at the slow corner} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MP1 l=0.45u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.5p ad=12p ps=95.4u pd=84.8u}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=AP}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=MB}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=MIP}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {PMOS twice as wide for equal Ron} 550 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 150 0 0 {name=MN2 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=6p ps=53u pd=42.4u}
C {lab_pin.sym} 120 120 0 1 {name=l9 lab=MIN}
C {lab_pin.sym} 80 150 0 0 {name=l10 lab=M}
C {lab_pin.sym} 120 180 0 1 {name=l11 lab=AN}
C {lab_pin.sym} 120 150 0 1 {name=l12 lab=VSS}
T {modulator, as MN1} 150 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 150 0 0 {name=MP2 l=0.45u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.5p ad=12p ps=95.4u pd=84.8u}
C {lab_pin.sym} 520 120 0 1 {name=l13 lab=AN}
C {lab_pin.sym} 480 150 0 0 {name=l14 lab=MB}
C {lab_pin.sym} 520 180 0 1 {name=l15 lab=MIN}
C {lab_pin.sym} 520 150 0 1 {name=l16 lab=VDD}
T {PMOS twice as wide for equal Ron} 550 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MN3 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=6p ps=53u pd=42.4u}
C {lab_pin.sym} 120 270 0 1 {name=l17 lab=MIP}
C {lab_pin.sym} 80 300 0 0 {name=l18 lab=MB}
C {lab_pin.sym} 120 330 0 1 {name=l19 lab=AN}
C {lab_pin.sym} 120 300 0 1 {name=l20 lab=VSS}
T {modulator crossed, as MN1} 150 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=MP3 l=0.45u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.5p ad=12p ps=95.4u pd=84.8u}
C {lab_pin.sym} 520 270 0 1 {name=l21 lab=AN}
C {lab_pin.sym} 480 300 0 0 {name=l22 lab=M}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=MIP}
C {lab_pin.sym} 520 300 0 1 {name=l24 lab=VDD}
T {PMOS twice as wide for equal Ron} 550 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 450 0 0 {name=MN4 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=6p ps=53u pd=42.4u}
C {lab_pin.sym} 120 420 0 1 {name=l25 lab=MIN}
C {lab_pin.sym} 80 450 0 0 {name=l26 lab=MB}
C {lab_pin.sym} 120 480 0 1 {name=l27 lab=AP}
C {lab_pin.sym} 120 450 0 1 {name=l28 lab=VSS}
T {modulator crossed, as MN1} 150 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 450 0 0 {name=MP4 l=0.45u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.5p ad=12p ps=95.4u pd=84.8u}
C {lab_pin.sym} 520 420 0 1 {name=l29 lab=AP}
C {lab_pin.sym} 480 450 0 0 {name=l30 lab=M}
C {lab_pin.sym} 520 480 0 1 {name=l31 lab=MIN}
C {lab_pin.sym} 520 450 0 1 {name=l32 lab=VDD}
T {PMOS twice as wide for equal Ron} 550 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 650 0 0 {name=MN5 l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.5p ad=12p ps=95.4u pd=84.8u}
C {lab_pin.sym} 120 620 0 1 {name=l33 lab=BP}
C {lab_pin.sym} 80 650 0 0 {name=l34 lab=CALB}
C {lab_pin.sym} 120 680 0 1 {name=l35 lab=MIP}
C {lab_pin.sym} 120 650 0 1 {name=l36 lab=VSS}
T {static switch, twice the modulator for low Ron} 150 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 650 0 0 {name=MP5 l=0.45u w=160u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=25.5p ad=24p ps=180.2u pd=169.6u}
C {lab_pin.sym} 520 620 0 1 {name=l37 lab=MIP}
C {lab_pin.sym} 480 650 0 0 {name=l38 lab=CAL}
C {lab_pin.sym} 520 680 0 1 {name=l39 lab=BP}
C {lab_pin.sym} 520 650 0 1 {name=l40 lab=VDD}
T {PMOS twice as wide for equal Ron} 550 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 800 0 0 {name=MN6 l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.5p ad=12p ps=95.4u pd=84.8u}
C {lab_pin.sym} 120 770 0 1 {name=l41 lab=BN}
C {lab_pin.sym} 80 800 0 0 {name=l42 lab=CALB}
C {lab_pin.sym} 120 830 0 1 {name=l43 lab=MIN}
C {lab_pin.sym} 120 800 0 1 {name=l44 lab=VSS}
T {static switch, as MN5} 150 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 800 0 0 {name=MP6 l=0.45u w=160u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=25.5p ad=24p ps=180.2u pd=169.6u}
C {lab_pin.sym} 520 770 0 1 {name=l45 lab=MIN}
C {lab_pin.sym} 480 800 0 0 {name=l46 lab=CAL}
C {lab_pin.sym} 520 830 0 1 {name=l47 lab=BN}
C {lab_pin.sym} 520 800 0 1 {name=l48 lab=VDD}
T {PMOS twice as wide for equal Ron} 550 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1000 0 0 {name=MN7 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=3p ps=31.8u pd=21.2u}
C {lab_pin.sym} 120 970 0 1 {name=l49 lab=RC1}
C {lab_pin.sym} 80 1000 0 0 {name=l50 lab=CAL}
C {lab_pin.sym} 120 1030 0 1 {name=l51 lab=MIP}
C {lab_pin.sym} 120 1000 0 1 {name=l52 lab=VSS}
T {CAL switch, its Ron is part of R_cal} 150 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1000 0 0 {name=MP7 l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=6p ps=53u pd=42.4u}
C {lab_pin.sym} 520 970 0 1 {name=l53 lab=MIP}
C {lab_pin.sym} 480 1000 0 0 {name=l54 lab=CALB}
C {lab_pin.sym} 520 1030 0 1 {name=l55 lab=RC1}
C {lab_pin.sym} 520 1000 0 1 {name=l56 lab=VDD}
T {PMOS twice as wide for equal Ron} 550 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1150 0 0 {name=MN8 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=3p ps=31.8u pd=21.2u}
C {lab_pin.sym} 120 1120 0 1 {name=l57 lab=RC2}
C {lab_pin.sym} 80 1150 0 0 {name=l58 lab=CAL}
C {lab_pin.sym} 120 1180 0 1 {name=l59 lab=MIN}
C {lab_pin.sym} 120 1150 0 1 {name=l60 lab=VSS}
T {CAL switch, as MN7} 150 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1150 0 0 {name=MP8 l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.5p ad=6p ps=53u pd=42.4u}
C {lab_pin.sym} 520 1120 0 1 {name=l61 lab=MIN}
C {lab_pin.sym} 480 1150 0 0 {name=l62 lab=CALB}
C {lab_pin.sym} 520 1180 0 1 {name=l63 lab=RC2}
C {lab_pin.sym} 520 1150 0 1 {name=l64 lab=VDD}
T {PMOS twice as wide for equal Ron} 550 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=R1 w=2e-6 l=38.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l65 lab=BP}
C {lab_pin.sym} 1000 1030 0 0 {name=l66 lab=RC1}
T {R_cal 5 kOhm: CAL null 0.5 to 0.9 code after the 4.3 kOhm normal null} 1030 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 1150 0 0 {name=R2 w=2e-6 l=38.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1120 0 0 {name=l67 lab=BP}
C {lab_pin.sym} 1000 1180 0 0 {name=l68 lab=RC2}
T {R_cal, as R1} 1030 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1 model=cap_cmim w=4.7e-6 l=4.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l69 lab=AP}
C {lab_pin.sym} 1000 30 0 0 {name=l70 lab=PIL}
T {pilot, 33 fF for a span over 250 uV} 1030 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 150 0 0 {name=C2 model=cap_cmim w=4.7e-6 l=4.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 120 0 0 {name=l71 lab=AN}
C {lab_pin.sym} 1000 180 0 0 {name=l72 lab=VSS}
T {static twin of C1} 1030 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=C3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l73 lab=AP}
C {lab_pin.sym} 1000 330 0 0 {name=l74 lab=VSS}
T {1 pF holds the pilot kick under 50 mV; more moves the null with the bridge} 1030 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 450 0 0 {name=C4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 420 0 0 {name=l75 lab=AN}
C {lab_pin.sym} 1000 480 0 0 {name=l76 lab=VSS}
T {as C3} 1030 440 0 0 0.2 0.2 {}
C {capa.sym} 1550 0 0 0 {name=Cw1 value=30f m=1}
C {lab_pin.sym} 1550 -30 0 0 {name=l77 lab=MIP}
C {lab_pin.sym} 1550 30 0 0 {name=l78 lab=VSS}
C {capa.sym} 1700 0 0 0 {name=Cw2 value=30f m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l79 lab=MIN}
C {lab_pin.sym} 1700 30 0 0 {name=l80 lab=VSS}
C {capa.sym} 1850 0 0 0 {name=Cw3 value=30f m=1}
C {lab_pin.sym} 1850 -30 0 0 {name=l81 lab=AP}
C {lab_pin.sym} 1850 30 0 0 {name=l82 lab=VSS}
C {capa.sym} 2000 0 0 0 {name=Cw4 value=30f m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l83 lab=AN}
C {lab_pin.sym} 2000 30 0 0 {name=l84 lab=VSS}
C {capa.sym} 2150 0 0 0 {name=Cw5 value=2f m=1}
C {lab_pin.sym} 2150 -30 0 0 {name=l85 lab=RC1}
C {lab_pin.sym} 2150 30 0 0 {name=l86 lab=VSS}
C {capa.sym} 2300 0 0 0 {name=Cw6 value=2f m=1}
C {lab_pin.sym} 2300 -30 0 0 {name=l87 lab=RC2}
C {lab_pin.sym} 2300 30 0 0 {name=l88 lab=VSS}
