v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   IBIAS mirror to every block} 0 -420 0 0 0.4 0.4 {}
T {Each output sources 10 uA into the NMOS diode of its block.
Long devices keep the mirror ratio within a few percent
without cascodes. Cw1 to Cw5 are wire-load estimates,
the outputs run across the die to their blocks.} 0 -380 0 0 0.25 0.25 {}
C {ipin.sym} 0 -280 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 200 -280 0 0 {name=p2 lab=IAMP}
C {opin.sym} 200 -250 0 0 {name=p3 lab=ISERVO}
C {opin.sym} 200 -220 0 0 {name=p4 lab=IPRE}
C {iopin.sym} 400 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} 400 -250 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VSS}
T {IBIAS diode, 4/4 for low overdrive} 150 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 250 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
C {lab_pin.sym} 120 220 0 1 {name=l5 lab=PGATE}
C {lab_pin.sym} 80 250 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 120 280 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 250 0 1 {name=l8 lab=VSS}
T {1:1 copy of M1 into the PMOS diode} 150 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 520 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 100 0 0 {name=l10 lab=PGATE}
C {lab_pin.sym} 520 130 0 1 {name=l11 lab=PGATE}
C {lab_pin.sym} 520 100 0 1 {name=l12 lab=VDD}
T {PMOS diode, twice the NMOS width for mobility} 550 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 250 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 520 220 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 480 250 0 0 {name=l14 lab=PGATE}
C {lab_pin.sym} 520 280 0 1 {name=l15 lab=IAMP}
C {lab_pin.sym} 520 250 0 1 {name=l16 lab=VDD}
T {amplifier reference, 1:1} 550 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=M5 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 520 370 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l18 lab=PGATE}
C {lab_pin.sym} 520 430 0 1 {name=l19 lab=ISERVO}
C {lab_pin.sym} 520 400 0 1 {name=l20 lab=VDD}
T {servo reference, 1:1} 550 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 550 0 0 {name=M6 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.4p ad=2.4p ps=16.6u pd=16.6u}
C {lab_pin.sym} 520 520 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 480 550 0 0 {name=l22 lab=PGATE}
C {lab_pin.sym} 520 580 0 1 {name=l23 lab=IPRE}
C {lab_pin.sym} 520 550 0 1 {name=l24 lab=VDD}
T {preamplifier reference, 1:1} 550 540 0 0 0.2 0.2 {}
C {capa.sym} 300 100 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 300 70 0 0 {name=l25 lab=PGATE}
C {lab_pin.sym} 300 130 0 0 {name=l26 lab=VSS}
C {capa.sym} 300 250 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 300 220 0 0 {name=l27 lab=IBIAS}
C {lab_pin.sym} 300 280 0 0 {name=l28 lab=VSS}
C {capa.sym} 300 400 0 0 {name=Cw3 value=20f m=1}
C {lab_pin.sym} 300 370 0 0 {name=l29 lab=IAMP}
C {lab_pin.sym} 300 430 0 0 {name=l30 lab=VSS}
C {capa.sym} 450 400 0 0 {name=Cw4 value=20f m=1}
C {lab_pin.sym} 450 370 0 0 {name=l31 lab=ISERVO}
C {lab_pin.sym} 450 430 0 0 {name=l32 lab=VSS}
C {capa.sym} 600 400 0 0 {name=Cw5 value=20f m=1}
C {lab_pin.sym} 600 370 0 0 {name=l33 lab=IPRE}
C {lab_pin.sym} 600 430 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 750 100 0 0 {name=CB model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 70 0 0 {name=l35 lab=IBIAS}
C {lab_pin.sym} 750 130 0 0 {name=l36 lab=VSS}
T {2 pF on the bias input, which is otherwise a bare gate node} 780 90 0 0 0.2 0.2 {}
