#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# amp_sch.py   types out the amp schematic
# ---------------------------------------------------------------------------
"""The DDA is a grid of mirror units, pairs and divider segments. Run from the
project root; it rewrites cells/amp.sch."""

from sheet import Sheet, wire_note

# OUTP and OUTN run to the shaper, the servo and the divider
LOADS = [("XP", "5f"), ("XN", "5f"), ("VC", "5f"), ("TAPP", "5f"), ("TAPN", "5f"), ("CMS", "5f"), ("TAIL1", "3f"),
         ("TAIL2", "3f"), ("SC1", "3f"), ("SC2", "3f"), ("DR", "2f"), ("ZP", "1f"), ("ZN", "1f"), ("OUTP", "10f"),
         ("OUTN", "10f"), ("F1", "1f"), ("F2", "1f"), ("F3", "1f"), ("F5", "1f"), ("F6", "1f"), ("F7", "1f")]


def amp():
    sheet = Sheet("amp.sch   two-stage Miller DDA, CMFB and rppd divider",
                  "Typed out by cells/amp_sch.py, edit that script. Both pairs take their tails from "
                  "one mirror, so gm1/gm2 = 1.\nThe CMFB senses the divider midpoint CMS and drives the "
                  "whole first-stage load, so\nneither rail is a resting state. " + wire_note(LOADS))
    sheet.pins([("ipin", "INP"), ("ipin", "INN"), ("opin", "OUTP"), ("opin", "OUTN"), ("ipin", "FBP"),
                ("ipin", "FBN"), ("ipin", "VREF"), ("ipin", "IBN"), ("iopin", "VDD"), ("iopin", "VSS")])

    # bias mirror and tails
    y = 0
    sheet.mos("nmos", "MB", 0, y, "IBN", "IBN", "VSS", "VSS", 5, 2, 1, "mirror unit, 10 uA")
    sheet.mos("nmos", "MT1", 400, y, "TAIL1", "IBN", "VSS", "VSS", 40, 2, 8, "input pair tail, 8 units")
    sheet.mos("nmos", "MT2", 800, y, "TAIL2", "IBN", "VSS", "VSS", 40, 2, 8, "feedback pair tail, same as MT1")
    sheet.mos("nmos", "MTC1", 1200, y, "SC1", "IBN", "VSS", "VSS", 20, 2, 4, "CMFB tail, 4 units")
    sheet.mos("nmos", "MTC2", 1600, y, "SC2", "IBN", "VSS", "VSS", 20, 2, 4, "CMFB tail, 4 units")
    sheet.mos("nmos", "MN1", 2000, y, "OUTP", "IBN", "VSS", "VSS", 60, 2, 12, "output sink, 12 units")
    sheet.mos("nmos", "MN2", 2400, y, "OUTN", "IBN", "VSS", "VSS", 60, 2, 12, "output sink, 12 units")

    # input and feedback pairs
    y = -200
    sheet.mos("nmos", "M1", 0, y, "XP", "INP", "TAIL1", "VSS", 240, 2.5, 12, "gm 0.6 mS, large area for 1/f")
    sheet.mos("nmos", "M2", 400, y, "XN", "INN", "TAIL1", "VSS", 240, 2.5, 12, "same as M1")
    sheet.mos("nmos", "M3", 800, y, "XP", "TAPN", "TAIL2", "VSS", 240, 2.5, 12, "same as M1, gm1/gm2 = 1")
    sheet.mos("nmos", "M4", 1200, y, "XN", "TAPP", "TAIL2", "VSS", 240, 2.5, 12, "same as M1, gm1/gm2 = 1")
    sheet.mos("nmos", "MC1", 1600, y, "VC", "CMS", "SC1", "VSS", 20, 2, 2, "CMFB sense pair")
    sheet.mos("nmos", "MC2", 2000, y, "DR", "VREF", "SC2", "VSS", 20, 2, 2, "CMFB reference side")

    # PMOS loads, CMFB diodes, second stage
    y = -340
    sheet.mos("pmos", "ML1", 0, y, "XP", "VC", "VDD", "VDD", 160, 2, 8, "whole load under CMFB, long for 1/f")
    sheet.mos("pmos", "ML2", 400, y, "XN", "VC", "VDD", "VDD", 160, 2, 8, "same as ML1")
    sheet.mos("pmos", "MCD", 800, y, "VC", "VC", "VDD", "VDD", 80, 2, 4, "CMFB diode, loads are 2x")
    sheet.mos("pmos", "MCR", 1200, y, "DR", "DR", "VDD", "VDD", 80, 2, 4, "matches MCD drain voltage")
    sheet.mos("pmos", "MP1", 1600, y, "OUTP", "XP", "VDD", "VDD", 80, 1, 4, "120 uA, output pole above 20 MHz")
    sheet.mos("pmos", "MP2", 2000, y, "OUTN", "XN", "VDD", "VDD", 80, 1, 4, "same as MP1")

    # compensation and CMFB degeneration
    y = 250
    sheet.resistor("rppd", "RZ1", 0, y, "OUTP", "ZP", "2e-6", "15.5e-6", "2 kOhm nulling")
    sheet.resistor("rppd", "RZ2", 400, y, "OUTN", "ZN", "2e-6", "15.5e-6", "same as RZ1")
    sheet.mim("CC1", 800, y, "ZP", "XP", "33.7e-6", "1.7 pF Miller, DM crossover 2.5 MHz")
    sheet.mim("CC2", 1200, y, "ZN", "XN", "33.7e-6", "same as CC1")
    sheet.resistor("rppd", "RS", 1600, y, "SC1", "SC2", "1e-6", "154e-6", "40 kOhm, sets CM loop crossover")
    sheet.mim("CS", 2000, y, "SC1", "SC2", "28.3e-6", "1.2 pF, cancels the feedback pair tail CM path")

    # feedback divider: FBP, four Rf, TAPP, Rg, CMS, Rg, TAPN, four Rf, FBN
    y = 450
    chain = ["FBP", "F1", "F2", "F3", "TAPP", "CMS", "TAPN", "F5", "F6", "F7", "FBN"]
    names = ["RF1", "RF2", "RF3", "RF4", "RG1", "RG2", "RF5", "RF6", "RF7", "RF8"]
    notes = {"RF1": "Rf 60.8 kOhm as four 15.2 kOhm segments", "RG1": "Rg 3.0 kOhm, 1+Rf/Rg = 21.2",
             "RG2": "midpoint CMS senses output CM", "RF5": "same as RF1 to RF4"}
    for index, name in enumerate(names):
        length = "23e-6" if name.startswith("RG") else "117e-6"
        sheet.resistor("rppd", name, index * 400, y, chain[index], chain[index + 1], "2e-6", length,
                       notes.get(name, "Rf segment"))

    # wire loads
    y = 650
    for index, (net, value) in enumerate(LOADS):
        sheet.wire_load("Cw%d" % (index + 1), 400 * (index % 11), y + 150 * (index // 11), net, value)
    sheet.write("cells/amp.sch")


if __name__ == "__main__":
    amp()
