#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# clock_sch.py   types out the clocking schematics
# ---------------------------------------------------------------------------
"""Level shifters, delay line and phase generator as device lists. Run from
the project root; it rewrites cells/level_up.sch, cells/level_down.sch,
cells/delay_line.sch and cells/phase_gen.sch."""

from sheet import draw, mim, resistor, rows_of, wire_note, wires
from sheet import nmos as sheet_nmos
from sheet import pmos as sheet_pmos


def nmos(name, drain, gate, source, width, length, ng=1, b="VSS", note=""):
    return sheet_nmos(name, drain, gate, source, width, length, note, fingers=ng, bulk=b)


def pmos(name, drain, gate, source, width, length, ng=1, b="VDD", note=""):
    return sheet_pmos(name, drain, gate, source, width, length, note, fingers=ng, bulk=b)


def inverter(name, a, y, wn, wp, ln=0.45, lp=0.4, note="", pnote=None):
    return [nmos("MN" + name, y, a, "VSS", wn, ln, note=note),
            pmos("MP" + name, y, a, "VDD", wp, lp, note=pnote if pnote else "twice the NMOS")]


# ---------------------------------------------------------------------------
# level_up: VDDD to VDD
# ---------------------------------------------------------------------------
LEVEL_UP = dict(wn_in=2.0, wp_in=5.5, wn_b=12.0, wp_b=8.0, wn_pd=6.0, wn_pd2=6.0, wp_x=0.6, lp_x=0.8,
                wn_g=1.0, wp_g=1.0, wn_o=3.0, wp_o=4.0, wn_i=0.5, wp_i=3.0)


def level_up():
    size = LEVEL_UP
    dev = [nmos("MN1", "AI", "A", "VSS", size["wn_in"], 0.45, note="input inverter at VDDD"),
           pmos("MP1", "AI", "A", "VDDD", size["wp_in"], 0.4, ng=2, b="VDDD", note="width balances the two edges"),
           nmos("MN2", "AA", "AI", "VSS", size["wn_b"], 0.45, ng=4, note="sinks the XB pull-down current"),
           pmos("MP2", "AA", "AI", "VDDD", size["wp_b"], 0.4, ng=4, b="VDDD", note="charges the MN3 gate fast")]
    dev += [nmos("MN3", "X", "AA", "VSS", size["wn_pd"], 0.45, ng=2, note="wins against MP3 at 1.08 V"),
            nmos("MN4", "XB", "VDDD", "AA", size["wn_pd2"], 0.45, ng=2, note="source-driven, both edges from AA"),
            pmos("MP3", "X", "XB", "VDD", size["wp_x"], size["lp_x"], note="weak cross-coupled load"),
            pmos("MP4", "XB", "X", "VDD", size["wp_x"], size["lp_x"], note="weak cross-coupled load")]

    # set-reset latch: Q = NAND(X, QB), QB = NAND(XB, Q)
    dev += [pmos("MP5", "Q", "X", "VDD", size["wp_g"], 0.4, note="latch, responds to the first falling edge"),
            pmos("MP6", "Q", "QB", "VDD", size["wp_g"], 0.4, note="latch feedback"),
            nmos("MN5", "Q", "X", "N1", size["wn_g"], 0.45, note="small, light load on X"),
            nmos("MN6", "N1", "QB", "VSS", size["wn_g"], 0.45, note="latch feedback"),
            pmos("MP7", "QB", "XB", "VDD", size["wp_g"], 0.4, note="twin of the Q gate"),
            pmos("MP8", "QB", "Q", "VDD", size["wp_g"], 0.4, note="latch feedback"),
            nmos("MN7", "QB", "XB", "N2", size["wn_g"], 0.45, note="small, light load on XB"),
            nmos("MN8", "N2", "Q", "VSS", size["wn_g"], 0.45, note="latch feedback")]

    # outputs, one chain from each latch node, skewed to delay the early edge
    dev += [nmos("MN9", "QI", "Q", "VSS", size["wn_i"], 0.45, note="weak, delays Y rise after the fast Q rise"),
            pmos("MP9", "QI", "Q", "VDD", size["wp_i"], 0.4, note="strong, QI follows the late Q fall"),
            nmos("MN10", "Y", "QI", "VSS", size["wn_o"], 0.45, note="Y driver, strong fall"),
            pmos("MP10", "Y", "QI", "VDD", size["wp_o"], 0.4, note="Y driver, phase_gen input and wire"),
            nmos("MN11", "QBI", "QB", "VSS", size["wn_i"], 0.45, note="twin of MN9, equal load on Q and QB"),
            pmos("MP11", "QBI", "QB", "VDD", size["wp_i"], 0.4, note="twin of MP9"),
            nmos("MN12", "YB", "QBI", "VSS", size["wn_o"], 0.45, note="twin of MN10"),
            pmos("MP12", "YB", "QBI", "VDD", size["wp_o"], 0.4, note="twin of MP10")]
    loads = [("AI", "2f"), ("AA", "3f"), ("X", "2f"), ("XB", "2f"), ("Q", "3f"), ("QB", "3f"), ("N1", "1f"),
             ("N2", "1f"), ("QI", "2f"), ("QBI", "2f"), ("Y", "10f"), ("YB", "10f")]
    dev += wires(loads)
    draw("cells/level_up.sch", "level_up.sch   VDDD to VDD level shifter",
         "Typed out by cells/clock_sch.py, edit that script. " + wire_note(loads) + "\n"
         "A rising pulls X down through MN3 and A falling pulls XB down through MN4, both driven from AA.\n"
         "Y follows Q and YB follows QB through two inverters each, and no two drivers share an output.\n"
         "Q rises right after X falls but falls only after the slow rise of X through MP3, about 0.2 ns later.\n"
         "The weak MN9 and MN11 and the strong MP9 and MP11 delay the early edge by as much, so Y keeps the\n"
         "duty of A. YB is balanced less closely (0.2 to 0.3 ns), because QB rises about 0.4 ns early.",
         [("ipin", "A"), ("opin", "Y"), ("opin", "YB"), ("iopin", "VDDD"), ("iopin", "VDD"), ("iopin", "VSS")],
         rows_of(dev, 4))


# ---------------------------------------------------------------------------
# level_static: VDDD to VDD for static bits
# ---------------------------------------------------------------------------
def level_static():
    dev = [nmos("MN1", "AI", "A", "VSS", 1.0, 0.45, note="input inverter at VDDD"),
           pmos("MP1", "AI", "A", "VDDD", 2.0, 0.4, b="VDDD", note="twice MN1"),
           nmos("MN2", "X", "A", "VSS", 4.0, 0.45, note="pull-down, wins over MP2 at 1.08 V"),
           nmos("MN3", "XB", "AI", "VSS", 4.0, 0.45, note="pull-down, as MN2"),
           pmos("MP2", "X", "XB", "VDD", 0.5, 2.0, note="weak cross-coupled load"),
           pmos("MP3", "XB", "X", "VDD", 0.5, 2.0, note="weak cross-coupled load"),
           nmos("MN4", "Y", "X", "VSS", 1.0, 0.45, note="output inverter"),
           pmos("MP4", "Y", "X", "VDD", 2.0, 0.4, note="twice MN4"),
           nmos("MN5", "YB", "XB", "VSS", 1.0, 0.45, note="output inverter"),
           pmos("MP5", "YB", "XB", "VDD", 2.0, 0.4, note="twice MN5")]

    # CALH and CALB run to the chopper_in static switches
    loads = [("AI", "2f"), ("X", "2f"), ("XB", "2f"), ("Y", "20f"), ("YB", "20f")]
    dev += wires(loads)
    draw("cells/level_static.sch", "level_static.sch   VDDD to VDD shifter for static bits",
         "Typed out by cells/clock_sch.py, edit that script. A plain cross-coupled shifter for CAL and\n"
         "CODE, which change only between calibration steps, so its edge timing does not matter.\n"
         + wire_note(loads),
         [("ipin", "A"), ("opin", "Y"), ("opin", "YB"), ("iopin", "VDDD"), ("iopin", "VDD"), ("iopin", "VSS")],
         rows_of(dev, 4))


# ---------------------------------------------------------------------------
# level_down: VDD to VDDD
# ---------------------------------------------------------------------------
def level_down():
    dev = [nmos("MN1", "AB", "A", "VSS", 1.0, 0.45, note="threshold near VDD/2"),
           pmos("MP1", "AB", "A", "VDD", 2.0, 0.4, note="twice MN1 for equal edges"),
           nmos("MN2", "AA", "AB", "VSS", 1.0, 0.45, note="true phase for the pull-up"),
           pmos("MP2", "AA", "AB", "VDD", 2.0, 0.4, note="twice MN2"),
           nmos("MN3", "VDDD", "AA", "Y", 2.0, 0.45, note="follower, 2 V of drive left at VDDD"),
           nmos("MN4", "Y", "AB", "VSS", 1.0, 0.45, note="pull-down, matched to MN3")]
    loads = [("AB", "2f"), ("AA", "2f"), ("Y", "10f")]
    dev += wires(loads)
    draw("cells/level_down.sch", "level_down.sch   VDD to VDDD level shifter",
         "Typed out by cells/clock_sch.py, edit that script. Both output devices are NMOS with VDD-level\n"
         "gates, so Y rises and falls at similar speed without a weak PMOS running from VDDD.\n"
         + wire_note(loads),
         [("ipin", "A"), ("opin", "Y"), ("iopin", "VDD"), ("iopin", "VDDD"), ("iopin", "VSS")], rows_of(dev, 4))


# ---------------------------------------------------------------------------
# delay_line: one ramp shared by both edges
# ---------------------------------------------------------------------------
DELAY = dict(rl=480.0, rw=1.0, cu=5.75, cbase=11.45, wsink=4.0, lsink=2.0, lch=5.5, wrst=16.0, wph=2.9)


def delay_line():
    size = DELAY

    # bias from VDD over rppd
    dev = [resistor("R1", "VDD", "NB", size["rl"], "sets the ramp current, tracks the shaper rppd", model="rppd",
                    width=size["rw"]),
           nmos("MN1", "NB", "NB", "VSS", size["wsink"], size["lsink"], note="diode, long for matching")]

    # code complements and input buffer
    for bit in range(5):
        dev += inverter("C%d" % bit, "C%d" % bit, "C%dB" % bit, 0.5, 1.0, note="static, minimum size",
                        pnote="static, minimum size")
    dev += inverter("I1", "IN", "INB", 1.0, 2.0, note="input buffer")
    dev += inverter("I2", "INB", "INP", 1.0, 2.0, note="drives the pulse gate")

    # short delay for the edge pulse, an even count so both edges end alike
    previous = "INP"
    for stage in range(1, 5):
        dev += inverter("H%d" % stage, previous, "H%d" % stage, 0.5, size["wph"], ln=size["lch"], lp=size["lch"],
                        note="long, sets the reset pulse")
        previous = "H%d" % stage
    dev += inverter("H5", "H4", "H5", 1.0, 2.0, note="sharpens the delayed edge")
    dev += inverter("H6", "H5", "IND", 1.0, 2.0, note="pairs with H5")
    dev += inverter("H7", "IND", "INDB", 1.0, 2.0, note="complement for the XOR")

    # edge pulse: P = INP xor IND, AOI22 on (INP, IND) and (INB, INDB)
    dev += [nmos("MNX1", "P", "INP", "NX1", 1.0, 0.45, note="AOI22 pull-down, both edges alike"),
            nmos("MNX2", "NX1", "IND", "VSS", 1.0, 0.45, note="AOI22 pull-down"),
            nmos("MNX3", "P", "INB", "NX2", 1.0, 0.45, note="AOI22 pull-down"),
            nmos("MNX4", "NX2", "INDB", "VSS", 1.0, 0.45, note="AOI22 pull-down"),
            pmos("MPX1", "PX", "INP", "VDD", 2.0, 0.4, note="AOI22 pull-up"),
            pmos("MPX2", "PX", "IND", "VDD", 2.0, 0.4, note="AOI22 pull-up"),
            pmos("MPX3", "P", "INB", "PX", 2.0, 0.4, note="AOI22 pull-up"),
            pmos("MPX4", "P", "INDB", "PX", 2.0, 0.4, note="AOI22 pull-up")]
    dev += inverter("X5", "P", "PN", 2.0, 4.0, note="drives the reset and the sink gate")

    # ramp: reset to VDD during the pulse, then discharged by the rppd-set current
    dev += [pmos("MPR", "R", "PN", "VDD", size["wrst"], 0.4, ng=2, note="recharges up to 2 pF within the pulse"),
            nmos("MNW", "R", "PN", "NW", 2.0, 0.45, note="sink switch, off during reset"),
            nmos("MNS", "NW", "NB", "VSS", size["wsink"], size["lsink"], note="ramp sink, equal to MN1"),
            mim("CR0", "R", "VSS", size["cbase"], "fixed load for the code-0 delay")]
    switch_widths = [0.5, 1.0, 2.0, 4.0, 8.0]
    for bit in range(5):
        node = "K%d" % bit
        width = switch_widths[bit]
        side = round(size["cu"] * 2 ** (bit / 2), 2)
        fingers = 2 if width >= 4 else 1
        dev += [nmos("MNK%d" % bit, node, "C%d" % bit, "R", width, 0.45, ng=fingers,
                     note="bit %d gate, scaled with the bit" % bit),
                pmos("MPK%d" % bit, node, "C%dB" % bit, "R", width, 0.4, ng=fingers, note="full-swing gate"),
                nmos("MNG%d" % bit, node, "C%dB" % bit, "VSS", 0.3, 0.45, note="grounds the unused capacitor"),
                mim("CR%d" % (bit + 1), node, "VSS", side, "%d units" % 2 ** bit)]

    # threshold detector on the ramp
    dev += inverter("T1", "R", "T1", 1.0, 3.0, ln=1.0, lp=1.0, note="trips near VDD/2, limits crowbar",
                    pnote="wide for a mid-supply trip")
    dev += inverter("T2", "T1", "TB", 1.0, 2.0, note="sharpens the clock")
    dev += inverter("T3", "TB", "T", 1.0, 2.0, note="latch enable")

    # latch: transparent while T is high, so OUT takes the delayed input when the ramp trips.
    # The keeper acts through 0.95 MOhm, so the pass gate never fights it.
    dev += [nmos("MNL1", "L1", "T", "INDB", 1.0, 0.45, note="latch gate, open while T is high"),
            pmos("MPL1", "L1", "TB", "INDB", 1.0, 0.4, note="latch gate"),
            mim("CL1", "L1", "VSS", 7.0, "75 fF hold, 0.4 ns through the pass gate")]
    dev += inverter("L2", "L1", "L2", 1.0, 2.0, note="latch")
    dev += inverter("L3", "L2", "L3", 0.3, 0.6, ln=0.9, lp=0.8, note="keeper", pnote="keeper")
    dev += [resistor("RK", "L3", "L1", 63.28, "0.95 MOhm keeper, 100 times the pass gate", bends=9)]
    dev += inverter("O1", "L2", "OB", 1.0, 2.0, note="predriver")
    dev += [nmos("MNO2", "OUT", "OB", "VSS", 2.0, 0.45, note="output driver"),
            pmos("MPO2", "OUT", "OB", "VDD", 4.0, 0.4, ng=2, note="twice the NMOS")]

    # wire loads, R runs across the capacitor bank
    loads = [("R", "20f"), ("NB", "5f"), ("P", "3f"), ("T", "3f")]
    loads += [("C%dB" % bit, "3f") for bit in range(5)]
    loads += [("INB", "2f"), ("INP", "3f")] + [("H%d" % stage, "1f") for stage in range(1, 6)]
    loads += [("IND", "3f"), ("INDB", "5f"), ("NX1", "1f"), ("NX2", "1f"), ("PX", "1f"), ("PN", "5f"),
              ("NW", "1f")]
    loads += [("K%d" % bit, "2f") for bit in range(5)]
    loads += [("T1", "1f"), ("TB", "3f"), ("L1", "2f"), ("L2", "2f"), ("L3", "1f"), ("OB", "2f"), ("OUT", "10f")]
    dev += wires(loads)
    draw("cells/delay_line.sch", "delay_line.sch   5-bit current-starved clock delay",
         "Typed out by cells/clock_sch.py, edit that script. " + wire_note(loads) + "\n"
         "Every input edge resets the ramp R through a short pulse, the starved sink then discharges R,\n"
         "and the latch passes the new input level when R crosses mid-supply. Both edges use the same ramp,\n"
         "sink and detector, so mismatch cannot part the rise and fall delays.\n"
         "T must fall before INDB moves: the reset pulse (H1 to H6) is made longer than the ramp reset.\n"
         "The ramp time is near C VDD / (2 I) with I = (VDD - VGS) / R1, so it follows rppd and cap_cmim.",
         [("ipin", "IN"), ("opin", "OUT")] + [("ipin", "C%d" % bit) for bit in range(5)]
         + [("iopin", "VDD"), ("iopin", "VSS")], rows_of(dev, 6))


# ---------------------------------------------------------------------------
# phase_gen: modulator, demodulator, comparator and pilot phases
# ---------------------------------------------------------------------------
PHASE = dict(wn_d=4.0, wp_d=8.0, wn_tg=1.0, wp_tg=2.0, wn_p=1.0, wp_p=2.0)


def split(tag, source, out_true, out_comp):
    """Complementary driver pair with matched paths."""
    size = PHASE
    first, true_pre, comp_pre = tag + "1", tag + "P", tag + "N"
    return [nmos("MN%s1" % tag, first, source, "VSS", 2.0, 0.45, note="input inverter"),
            pmos("MP%s1" % tag, first, source, "VDD", 4.0, 0.4, ng=2, note="twice the NMOS"),
            nmos("MN%s2" % tag, true_pre, first, "VSS", size["wn_p"], 0.45, note="one inverter on this side"),
            pmos("MP%s2" % tag, true_pre, first, "VDD", size["wp_p"], 0.4, note="twice the NMOS"),
            nmos("MN%s3" % tag, comp_pre, "VDD", first, size["wn_tg"], 0.45, note="always-on gate matches the inverter"),
            pmos("MP%s3" % tag, comp_pre, "VSS", first, size["wp_tg"], 0.4, note="always on"),
            nmos("MN%s4" % tag, out_true, comp_pre, "VSS", size["wn_d"], 0.45, ng=2,
                 note="drives about 0.3 pF of switch gates"),
            pmos("MP%s4" % tag, out_true, comp_pre, "VDD", size["wp_d"], 0.4, ng=2, note="twice the NMOS"),
            nmos("MN%s5" % tag, out_comp, true_pre, "VSS", size["wn_d"], 0.45, ng=2, note="twin driver"),
            pmos("MP%s5" % tag, out_comp, true_pre, "VDD", size["wp_d"], 0.4, ng=2, note="twice the NMOS")]


def phase_gen():
    dev = split("K", "CK", "M", "MB") + split("J", "DL", "D", "DB")

    # delay line input and comparator clock from the CK side
    dev += [nmos("MN1", "DLIN", "K1", "VSS", 2.0, 0.45, note="drives the delay line input buffer"),
            pmos("MP1", "DLIN", "K1", "VDD", 4.0, 0.4, ng=2, note="twice MN1"),
            nmos("MN2", "LAT", "K1", "VSS", 1.0, 0.45, note="50 fF comparator clock"),
            pmos("MP2", "LAT", "K1", "VDD", 2.0, 0.4, note="twice MN2")]

    # auto-zero phases from the delayed side
    dev += [nmos("MN3", "AZ", "J1", "VSS", 1.0, 0.45, note="100 fF preamp switches"),
            pmos("MP3", "AZ", "J1", "VDD", 2.0, 0.4, note="twice MN3"),
            nmos("MN4", "AZB", "AZ", "VSS", 1.0, 0.45, note="100 fF preamp switches"),
            pmos("MP4", "AZB", "AZ", "VDD", 2.0, 0.4, note="twice MN4")]

    # pilot drive, M AND CAL
    dev += [pmos("MP5", "PN", "M", "VDD", 1.0, 0.4, note="NAND of M and CAL"),
            pmos("MP6", "PN", "CAL", "VDD", 1.0, 0.4, note="small, CAL is static"),
            nmos("MN5", "PN", "M", "NP", 1.0, 0.45, note="small load on M"),
            nmos("MN6", "NP", "CAL", "VSS", 1.0, 0.45, note="small, CAL is static"),
            nmos("MN7", "PIL", "PN", "VSS", 1.0, 0.45, note="100 fF pilot capacitor"),
            pmos("MP7", "PIL", "PN", "VDD", 2.0, 0.4, note="twice MN7")]

    # wire loads, M and MB reach the chopper_in switch array
    loads = [("KP", "2f"), ("KN", "2f"), ("JP", "2f"), ("JN", "2f"), ("K1", "5f"), ("J1", "5f"),
             ("M", "30f"), ("MB", "30f"), ("D", "20f"), ("DB", "20f"), ("DLIN", "10f"), ("LAT", "10f"),
             ("AZ", "10f"), ("AZB", "10f"), ("PN", "1f"), ("NP", "1f"), ("PIL", "10f")]
    dev += wires(loads)
    draw("cells/phase_gen.sch", "phase_gen.sch   chopper, comparator and auto-zero phases",
         "Typed out by cells/clock_sch.py, edit that script. " + wire_note(loads) + "\n"
         "Each pair gets its true phase through an inverter and its complement through an always-on gate, so\n"
         "both drivers switch together. No cross-coupled pair joins the outputs: its regenerative loop let\n"
         "the simulator's Newton iteration diverge when a step spanned an edge.",
         [("ipin", "CK"), ("ipin", "DL"), ("ipin", "CAL"), ("opin", "M"), ("opin", "MB"), ("opin", "D"),
          ("opin", "DB"), ("opin", "DLIN"), ("opin", "LAT"), ("opin", "AZ"), ("opin", "AZB"), ("opin", "PIL"),
          ("iopin", "VDD"), ("iopin", "VSS")], rows_of(dev, 6))


if __name__ == "__main__":
    level_up()
    level_static()
    level_down()
    delay_line()
    phase_gen()
