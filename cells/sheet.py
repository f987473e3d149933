# ---------------------------------------------------------------------------
# sheet.py   xschem text for schematics typed out by script
# ---------------------------------------------------------------------------
"""Devices are placed on a grid and joined by lab_pin labels on their pins.
Every MOS gets its junction areas and perimeters."""

import pathlib

FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# source or drain diffusion 0.3 um long, shared between fingers
DIFFUSION_UM = 0.3


def junctions(width, fingers):
    finger = width / fingers
    sources = fingers // 2 + 1 if fingers > 1 else 1
    drains = (fingers + 1) // 2 if fingers > 1 else 1
    return "as=%.4gp ad=%.4gp ps=%.4gu pd=%.4gu" % (
        finger * DIFFUSION_UM * sources, finger * DIFFUSION_UM * drains,
        2 * (finger + DIFFUSION_UM) * sources, 2 * (finger + DIFFUSION_UM) * drains)


class Sheet:
    def __init__(self, title, note):
        self.lines = []
        self.labels = 0
        self.text(title, 0, -560, 0.4)
        self.text(note, 0, -520, 0.25)

    def text(self, words, x, y, size=0.2):
        if words:
            self.lines.append("T {%s} %d %d 0 0 %g %g {}" % (words, x, y, size, size))

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, flip, self.labels, net))

    def pins(self, ports):
        """ports: (kind, net) in subcircuit order, kind ipin, opin or iopin."""
        for number, (kind, net) in enumerate(ports, 1):
            self.lines.append("C {%s.sym} %d %d 0 0 {name=p%d lab=%s}"
                              % (kind, 200 * ((number - 1) % 4), -380 + 40 * ((number - 1) // 4), number, net))

    def mos(self, kind, name, x, y, drain, gate, source, bulk, width, length, fingers, note):
        symbol = "sg13_hv_" + kind
        self.lines.append(
            "C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%gu w=%gu ng=%d m=1 model=%s spiceprefix=X\n%s\n%s}"
            % (symbol, x, y, name, length, width, fingers, symbol, FORMAT, junctions(width, fingers)))
        top, bottom = (drain, source) if kind == "nmos" else (source, drain)
        self.label(x + 20, y - 30, top, 1)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, bulk, 1)
        self.text(note, x + 50, y - 10)

    def two_terminal(self, symbol, name, x, y, top, bottom, values, note):
        self.lines.append("C {%s} %d %d 0 0 {name=%s %s}" % (symbol, x, y, name, values))
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.text(note, x + 30, y - 10)

    def resistor(self, model, name, x, y, top, bottom, width, length, note, bends=0):
        values = "w=%s l=%s model=%s body=VSS spiceprefix=X b=%d m=1" % (width, length, model, bends)
        self.two_terminal("sg13g2_pr/%s.sym" % model, name, x, y, top, bottom, values, note)

    def mim(self, name, x, y, top, bottom, side, note):
        values = "model=cap_cmim w=%s l=%s m=1 spiceprefix=X" % (side, side)
        self.two_terminal("sg13g2_pr/cap_cmim.sym", name, x, y, top, bottom, values, note)

    def wire_load(self, name, x, y, net, value):
        self.two_terminal("capa.sym", name, x, y, net, "VSS", "value=%s m=1" % value, "")

    def write(self, path):
        pathlib.Path(path).write_text(HEADER + "\n".join(self.lines) + "\n")


# ---------------------------------------------------------------------------
# device lists drawn in rows
# ---------------------------------------------------------------------------
def nmos(name, drain, gate, source, width, length, note="", fingers=1, bulk="VSS"):
    return ("nmos", name, (drain, gate, source, bulk, width, length, fingers), note)


def pmos(name, drain, gate, source, width, length, note="", fingers=1, bulk="VDD"):
    return ("pmos", name, (drain, gate, source, bulk, width, length, fingers), note)


def resistor(name, top, bottom, length, note="", bends=0, model="rhigh", width=1):
    return ("res", name, (model, top, bottom, "%ge-6" % width, "%ge-6" % length, bends), note)


def mim(name, top, bottom, side, note=""):
    return ("mim", name, (top, bottom, "%ge-6" % side), note)


def wire(name, net, value):
    return ("wire", name, (net, value), "")


def wires(loads):
    """loads: (net, value) pairs, numbered Cw1 upwards."""
    return [wire("Cw%d" % number, net, value) for number, (net, value) in enumerate(loads, 1)]


def wire_note(loads):
    if len(loads) == 2:
        return "Cw1 and Cw2 are wire-load estimates."
    return "Cw1 to Cw%d are wire-load estimates." % len(loads)


def rows_of(devices, columns):
    return [devices[start:start + columns] for start in range(0, len(devices), columns)]


def draw(path, title, note, ports, rows):
    sheet = Sheet(title, note)
    sheet.pins(ports)
    for row, devices in enumerate(rows):
        for column, (kind, name, values, words) in enumerate(devices):
            x, y = 400 * column, 200 * row
            if kind in ("nmos", "pmos"):
                drain, gate_net, source, bulk, width, length, fingers = values
                sheet.mos(kind, name, x, y, drain, gate_net, source, bulk, width, length, fingers, words)
            elif kind == "res":
                model, top, bottom, width, length, bends = values
                sheet.resistor(model, name, x, y, top, bottom, width, length, words, bends)
            elif kind == "mim":
                sheet.mim(name, x, y, values[0], values[1], values[2], words)
            else:
                sheet.wire_load(name, x, y, values[0], values[1])
    sheet.write(path)
