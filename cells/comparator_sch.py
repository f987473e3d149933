#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# comparator_sch.py   types out averager, preamp and strongarm schematics
# ---------------------------------------------------------------------------
"""Each cell is a list of rows of devices. Run from the project root; it
rewrites cells/averager.sch, cells/preamp.sch and cells/strongarm.sch."""

from sheet import draw, mim, nmos, pmos, resistor, wire_note, wires


def gate(name, a, b, on, off, note):
    """Minimum transmission gate between a and b, conducting while `on` is high."""
    return [nmos("M%sN" % name, a, on, b, 0.5, 0.5, note),
            pmos("M%sP" % name, a, off, b, 0.5, 0.5, "pairs with M%sN, cancels injection" % name)]


# ---------------------------------------------------------------------------
# averager: two rhigh and cap_cmim poles per side
# ---------------------------------------------------------------------------
def averager():
    loads = [("MP", "2f"), ("MN", "2f"), ("OUTP", "3f"), ("OUTN", "3f")]
    rows = []
    for side, (entry, middle, out, first) in enumerate([("INP", "MP", "OUTP", 1), ("INN", "MN", "OUTN", 3)]):
        rows.append([
            resistor("R%d" % (1 + 2 * side), entry, middle, 63.5, "5.5 MOhm, first pole, light load on outlpf",
                     bends=59),
            mim("C%d" % first, middle, "VSS", 44.7, "3 pF, first pole"),
            resistor("R%d" % (2 + 2 * side), middle, out, 127.7, "4.2 MOhm, second pole", bends=22),
            mim("C%d" % (first + 1), out, "VSS", 51.6, "4 pF, second pole, kT/C 32 uV")])
    rows.append(wires(loads))
    draw("cells/averager.sch", "averager.sch   two-pole rhigh and cap_cmim averager",
         "Typed out by cells/comparator_sch.py, edit that script. Sections of 5.5 MOhm with 3 pF\n"
         "and 4.2 MOhm with 4 pF, poles near 3.2 and 29 kHz. The first resistor is large so that\n"
         "the averager loads the 44 kOhm output low-pass by under 2% up to 40 kHz. It ends on the\n"
         "preamplifier's gates.\n"
         + wire_note(loads) + " Every net holds pF of cap_cmim, so they stay small.",
         [("ipin", "INP"), ("ipin", "INN"), ("opin", "OUTP"), ("opin", "OUTN"), ("iopin", "VSS")], rows)


# ---------------------------------------------------------------------------
# preamp: input switches, two resistor-loaded stages, offset storage
# ---------------------------------------------------------------------------
def preamp():
    load = "165 kOhm rppd, stage gain 23, 10% spread"
    loads = [("GP", "3f"), ("GN", "3f"), ("B1P", "3f"), ("B1N", "3f"), ("A1P", "5f"), ("A1N", "5f"),
             ("T1", "3f"), ("T2", "3f"), ("A2P", "2f"), ("A2N", "2f"), ("OUTP", "5f"), ("OUTN", "5f")]
    rows = [
        gate("1", "INP", "GP", "AZB", "AZ", "minimum, charge pumped into averager")
        + gate("2", "INN", "GN", "AZB", "AZ", "minimum, charge pumped into averager")
        + gate("3", "GP", "VREF", "AZ", "AZB", "zero input during AZ")
        + gate("4", "GN", "VREF", "AZ", "AZB", "zero input during AZ"),
        [nmos("M5", "A1N", "GP", "T1", 40, 1, "weak inversion for gm, 1.1 mV sigma", fingers=4),
         nmos("M6", "A1P", "GN", "T1", 40, 1, "weak inversion for gm, 1.1 mV sigma", fingers=4),
         nmos("M7", "T1", "IBN", "VSS", 8, 2, "tail 20 uA", fingers=2),
         nmos("M8", "IBN", "IBN", "VSS", 4, 2, "10 uA diode, mirror reference"),
         resistor("R1", "VDD", "A1P", 63.0, load, bends=9, model="rppd"),
         resistor("R2", "VDD", "A1N", 63.0, load, bends=9, model="rppd")],
        [mim("C1", "B1P", "A1P", 36.5, "2 pF, stores stage 1 offset, 0.85 of signal to stage 2"),
         mim("C2", "B1N", "A1N", 36.5, "2 pF, stores stage 1 offset, 0.85 of signal to stage 2")]
        + gate("9", "B1P", "VREF", "AZ", "AZB", "reset to VREF, injection /25")
        + gate("10", "B1N", "VREF", "AZ", "AZB", "reset to VREF, injection /25"),
        [nmos("M11", "A2N", "B1P", "T2", 40, 1, "same as first stage", fingers=4),
         nmos("M12", "A2P", "B1N", "T2", 40, 1, "same as first stage", fingers=4),
         nmos("M13", "T2", "IBN", "VSS", 8, 2, "tail 20 uA", fingers=2),
         resistor("R3", "VDD", "A2P", 63.0, load, bends=9, model="rppd"),
         resistor("R4", "VDD", "A2N", 63.0, load, bends=9, model="rppd")],
        [mim("C3", "OUTP", "A2P", 36.5, "2 pF, stores stage 2 offset"),
         mim("C4", "OUTN", "A2N", 36.5, "2 pF, stores stage 2 offset"),
         mim("C5", "A2P", "VSS", 25.8, "1 pF, holds OUTP against strongarm kickback"),
         mim("C6", "A2N", "VSS", 25.8, "1 pF, holds OUTN against strongarm kickback")]
        + gate("14", "OUTP", "VREF", "AZ", "AZB", "reset to strongarm input common mode")
        + gate("15", "OUTN", "VREF", "AZ", "AZB", "reset to strongarm input common mode"),
        wires(loads),
    ]
    draw("cells/preamp.sch", "preamp.sch   auto-zeroed preamplifier, output offset storage",
         "Typed out by cells/comparator_sch.py, edit that script. " + wire_note(loads),
         [("ipin", "INP"), ("ipin", "INN"), ("opin", "OUTP"), ("opin", "OUTN"), ("ipin", "AZ"), ("ipin", "AZB"),
          ("ipin", "VREF"), ("ipin", "IBN"), ("iopin", "VDD"), ("iopin", "VSS")], rows)


# ---------------------------------------------------------------------------
# strongarm: latch, then NOR set-reset latch
# ---------------------------------------------------------------------------
def strongarm():
    loads = [("XP", "3f"), ("XN", "3f"), ("DP", "2f"), ("DN", "2f"), ("TAIL", "2f"), ("SP", "2f"), ("SN", "2f"),
             ("S1", "1f"), ("S2", "1f"), ("Q", "5f"), ("QB", "5f")]
    rows = [
        [nmos("M1", "DP", "INP", "TAIL", 8, 1, "offset 3.5 mV sigma, divided by preamp gain"),
         nmos("M2", "DN", "INN", "TAIL", 8, 1, "offset 3.5 mV sigma, divided by preamp gain"),
         nmos("M3", "TAIL", "CLK", "VSS", 4, 0.5, "tail switch"),
         nmos("M4", "XP", "XN", "DP", 2, 0.5, "regeneration"),
         nmos("M5", "XN", "XP", "DN", 2, 0.5, "regeneration")],
        [pmos("M6", "XP", "XN", "VDD", 2, 0.5, "regeneration"),
         pmos("M7", "XN", "XP", "VDD", 2, 0.5, "regeneration"),
         pmos("M8", "XP", "CLK", "VDD", 1, 0.5, "precharge"),
         pmos("M9", "XN", "CLK", "VDD", 1, 0.5, "precharge"),
         pmos("M10", "DP", "CLK", "VDD", 1, 0.5, "precharge, clears memory"),
         pmos("M11", "DN", "CLK", "VDD", 1, 0.5, "precharge, clears memory")],
        [pmos("M12", "SP", "XP", "VDD", 1, 0.5, "buffer, equal load on XP and XN"),
         nmos("M13", "SP", "XP", "VSS", 1, 0.5, "buffer, equal load on XP and XN"),
         pmos("M14", "SN", "XN", "VDD", 1, 0.5, "buffer, equal load on XP and XN"),
         nmos("M15", "SN", "XN", "VSS", 1, 0.5, "buffer, equal load on XP and XN")],
        [pmos("M16", "S1", "SN", "VDD", 1, 0.5, "NOR, clears Q on SN"),
         pmos("M17", "Q", "QB", "S1", 1, 0.5, "NOR"),
         nmos("M18", "Q", "SN", "VSS", 1, 0.5, "NOR"),
         nmos("M19", "Q", "QB", "VSS", 1, 0.5, "NOR")],
        [pmos("M20", "S2", "SP", "VDD", 1, 0.5, "NOR, sets Q on SP"),
         pmos("M21", "QB", "Q", "S2", 1, 0.5, "NOR"),
         nmos("M22", "QB", "SP", "VSS", 1, 0.5, "NOR"),
         nmos("M23", "QB", "Q", "VSS", 1, 0.5, "NOR")],
        wires(loads),
    ]
    draw("cells/strongarm.sch", "strongarm.sch   StrongARM latch with set-reset latch",
         "Typed out by cells/comparator_sch.py, edit that script. " + wire_note(loads),
         [("ipin", "INP"), ("ipin", "INN"), ("ipin", "CLK"), ("opin", "Q"), ("opin", "QB"), ("iopin", "VDD"),
          ("iopin", "VSS")], rows)


if __name__ == "__main__":
    averager()
    preamp()
    strongarm()
