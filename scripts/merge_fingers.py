#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py   parallel MOS fingers of an extracted netlist merged
# ---------------------------------------------------------------------------
"""Magic writes every finger of a drawn transistor as its own device. This
script joins fingers that share gate, bulk, model, length and the pair of
source and drain nets into one device with ng fingers, sums their widths and
junction areas on each net, and drops dummies whose terminals all sit on one
net. Capacitors, resistors and every other line pass unchanged.

    python3 scripts/merge_fingers.py EXTRACTED.spice OUT.spice
"""

import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError("not a number: %r" % text)
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """Name, drain, gate, source, bulk, model and parameters of a MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx" or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError("parameter without value in %r" % line)
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError("MOS line without %s: %r" % (key, line))
    if number(parameters.get("m", "1")) != 1:
        raise NetlistError("MOS line with a multiplier: %r" % line)
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def merge(text):
    lines = join_continuations(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups = {}
    order = []
    output = []
    dropped = 0
    for line in lines:
        device = parse_mos(line)
        if device is None:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        if drain == gate == source == bulk:
            dropped += 1
            continue
        key = (tuple(sorted((drain, source))), gate, bulk, model, number(parameters["l"]))
        if key not in groups:
            groups[key] = []
            order.append(key)
            output.append(key)
        groups[key].append(device)

    merged = []
    for entry in output:
        if not isinstance(entry, tuple):
            merged.append(entry)
            continue
        fingers = groups[entry]
        name, drain, gate, source, bulk, model, first = fingers[0]
        width = 0.0
        count = 0
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for _, d, _, s, _, _, parameters in fingers:
            width += number(parameters["w"])
            count += int(number(parameters.get("ng", "1")))
            for net, side in ((d, "d"), (s, "s")):
                area[net] += number(parameters.get("a" + side, "0"))
                perimeter[net] += number(parameters.get("p" + side, "0"))
        extra = " ".join("%s=%s" % (key, value) for key, value in first.items()
                         if key not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m"))
        merged.append("%s %s %s %s %s %s w=%.6gu l=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu%s"
                      % (name, drain, gate, source, bulk, model, width * 1e6, number(first["l"]) * 1e6, count,
                         area[drain] * 1e12, area[source] * 1e12, perimeter[drain] * 1e6,
                         perimeter[source] * 1e6, " " + extra if extra else ""))
    return "\n".join(merged) + "\n", sum(len(group) for group in groups.values()), len(groups), dropped


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        result, fingers, devices, dropped = merge(text)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print("merge_fingers: %s" % error, file=sys.stderr)
        return 1
    if devices == 0:
        print("merge_fingers: no MOS device in %s" % argv[1], file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("* merged from %s by scripts/merge_fingers.py\n" % argv[1] + result)
    print("merge_fingers: %d fingers into %d devices, %d shorted dummies dropped" % (fingers, devices, dropped))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
