#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tg_array.py   types out the chopper_in and chopper_out schematics
# ---------------------------------------------------------------------------
"""Both modulators are regular arrays of transmission gates. Run from the
project root; it rewrites cells/chopper_in.sch and cells/chopper_out.sch."""

from sheet import Sheet, wire_note


def gate(sheet, name, x, y, a, b, on, off, width, fingers, note):
    """Transmission gate from a to b, conducting while `on` is high."""
    sheet.mos("nmos", "MN" + name, x, y, a, on, b, "VSS", width, 0.45, fingers, note)
    sheet.mos("pmos", "MP" + name, x + 400, y, a, off, b, "VDD", 2 * width, 0.45, 2 * fingers,
              "PMOS twice as wide for equal Ron")


CHOPPER_IN_LOADS = [("MIP", "30f"), ("MIN", "30f"), ("AP", "30f"), ("AN", "30f"), ("RC1", "2f"), ("RC2", "2f")]


def chopper_in():
    sheet = Sheet("chopper_in.sch   input modulator with calibration branches",
                  "Typed out by cells/tg_array.py, edit that script. In CAL the bridge is cut "
                  "and both modulator inputs\nare fed from BP through R_cal while the modulator "
                  "keeps switching, so its own spikes stay.\nThe pilot capacitor on AP is driven "
                  "by PIL (M and CAL), its twin on AN is static. " + wire_note(CHOPPER_IN_LOADS))
    sheet.pins([("ipin", "BP"), ("ipin", "BN"), ("opin", "AP"), ("opin", "AN"), ("ipin", "M"), ("ipin", "MB"),
                ("ipin", "CAL"), ("ipin", "CALB"), ("ipin", "PIL"), ("iopin", "VDD"), ("iopin", "VSS")])

    # modulator, straight and crossed
    gate(sheet, "1", 100, 0, "MIP", "AP", "M", "MB", 40, 8, "modulator, 40u for 2 Ron under 300 Ohm at the slow corner")
    gate(sheet, "2", 100, 150, "MIN", "AN", "M", "MB", 40, 8, "modulator, as MN1")
    gate(sheet, "3", 100, 300, "MIP", "AN", "MB", "M", 40, 8, "modulator crossed, as MN1")
    gate(sheet, "4", 100, 450, "MIN", "AP", "MB", "M", 40, 8, "modulator crossed, as MN1")

    # bridge connection, static in normal mode
    gate(sheet, "5", 100, 650, "BP", "MIP", "CALB", "CAL", 80, 16, "static switch, twice the modulator for low Ron")
    gate(sheet, "6", 100, 800, "BN", "MIN", "CALB", "CAL", 80, 16, "static switch, as MN5")

    # calibration branches
    gate(sheet, "7", 100, 1000, "RC1", "MIP", "CAL", "CALB", 20, 4, "CAL switch, its Ron is part of R_cal")
    gate(sheet, "8", 100, 1150, "RC2", "MIN", "CAL", "CALB", 20, 4, "CAL switch, as MN7")
    sheet.resistor("rppd", "R1", 1000, 1000, "BP", "RC1", "2e-6", "38.8e-6",
                   "R_cal 5 kOhm: CAL null 0.5 to 0.9 code after the 4.3 kOhm normal null")
    sheet.resistor("rppd", "R2", 1000, 1150, "BP", "RC2", "2e-6", "38.8e-6", "R_cal, as R1")

    # pilot and input capacitance
    sheet.mim("C1", 1000, 0, "AP", "PIL", "4.7e-6", "pilot, 33 fF for a span over 250 uV")
    sheet.mim("C2", 1000, 150, "AN", "VSS", "4.7e-6", "static twin of C1")
    sheet.mim("C3", 1000, 300, "AP", "VSS", "25.8e-6", "1 pF holds the pilot kick under 50 mV; more moves the null with the bridge")
    sheet.mim("C4", 1000, 450, "AN", "VSS", "25.8e-6", "as C3")
    for index, (net, value) in enumerate(CHOPPER_IN_LOADS, 1):
        sheet.wire_load("Cw%d" % index, 1400 + 150 * index, 0, net, value)
    sheet.write("cells/chopper_in.sch")


def chopper_out():
    sheet = Sheet("chopper_out.sch   demodulator, four transmission gates",
                  "Typed out by cells/tg_array.py, edit that script. The gates drive the output "
                  "low-pass,\nwhose 88 kOhm makes their Ron negligible. Cw1 and Cw2 are wire-load estimates.")
    sheet.pins([("ipin", "INP"), ("ipin", "INN"), ("opin", "OUTP"), ("opin", "OUTN"), ("ipin", "D"), ("ipin", "DB"),
                ("iopin", "VDD"), ("iopin", "VSS")])
    gate(sheet, "1", 100, 0, "INP", "OUTP", "D", "DB", 4, 1, "small: Ron adds to 88 kOhm, charge injection stays low")
    gate(sheet, "2", 100, 150, "INN", "OUTN", "D", "DB", 4, 1, "as MN1")
    gate(sheet, "3", 100, 300, "INP", "OUTN", "DB", "D", 4, 1, "crossed, as MN1")
    gate(sheet, "4", 100, 450, "INN", "OUTP", "DB", "D", 4, 1, "crossed, as MN1")
    for index, net in enumerate(["OUTP", "OUTN"], 1):
        sheet.wire_load("Cw%d" % index, 1150 + 150 * index, 0, net, "20f")
    sheet.write("cells/chopper_out.sch")


if __name__ == "__main__":
    chopper_in()
    chopper_out()
