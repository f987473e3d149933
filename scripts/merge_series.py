#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_series.py   series resistor segments merged, small capacitors dropped
# ---------------------------------------------------------------------------
"""A matched resistor is drawn as a row of straight segments joined in metal,
and Magic writes every segment as its own device. This script joins each chain
of unbent segments of one model, width and bulk into one device of the summed
length, where the joints are unlabelled nets (Magic's net_* names) that carry
only the two segment ends and capacitors. A capacitor on a joint is split
between the two chain ends in proportion to the joint's place along the chain,
so the capacitance to every other net is kept. Capacitors between the same
two nets are summed into one. Resistors and capacitors with every terminal on
one net (shorted dummies) are dropped. With --drop-below, summed wiring
capacitors under that value are dropped last. Every other line passes
unchanged.

Only rhigh chains are merged. The merged device has two contact ends instead
of two per segment, so it is lower by the end resistance of the joints, 0.08 %
for the averager's 129 um segments at tt. On the short rppd segments the ends
are about 1 % of a segment, so rppd chains stay as drawn.

    python3 scripts/merge_series.py IN.spice OUT.spice [--drop-below FARAD]
"""

import sys

# the netlist reading that merge_fingers.py, beside this script, does too
from merge_fingers import NetlistError, join_continuations, number

RESISTORS  = ("rhigh", "rppd", "rsil")
MERGED     = ("rhigh",)
CAPACITORS = ("cap_cmim",)


def split_device(fields):
    """Nets, model and parameters of an X line."""
    nets = []
    for index, field in enumerate(fields[1:], 1):
        if "=" in field:
            raise NetlistError("parameter before the model in %r" % " ".join(fields))
        if field.lower() in RESISTORS + CAPACITORS or index == len(fields) - 1 or "=" in fields[index + 1]:
            model = field
            break
        nets.append(field)
    parameters = {}
    for field in fields[index + 1:]:
        if "=" not in field:
            raise NetlistError("parameter without value in %r" % " ".join(fields))
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    return nets, model, parameters


def node_names(fields):
    """Every net of an element line, for the count of what sits on a net."""
    kind = fields[0][0].upper()
    if kind == "X":
        return split_device(fields)[0]
    if kind in "RCLVIDB":
        return fields[1:3]
    if kind in "EGFH":
        return fields[1:5]
    if kind == "M":
        return fields[1:5]
    if kind == "Q":
        return fields[1:4]
    raise NetlistError("element of unknown kind: %r" % " ".join(fields))


# ---------------------------------------------------------------------------
# parse
# ---------------------------------------------------------------------------
def parse(lines):
    ports = None
    elements = []
    for number_, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            if ports is not None:
                raise NetlistError("more than one .subckt")
            ports = set(fields[2:])
            continue
        if word.startswith("."):
            continue
        if len(fields) < 3:
            raise NetlistError("unparsed line: %r" % line)
        elements.append((number_, fields))
    if ports is None:
        raise NetlistError("no .subckt in the netlist")
    return ports, elements


def merge(text, drop_below=0.0):
    lines = join_continuations(text)
    ports, elements = parse(lines)

    # shorted dummies
    dropped_lines = set()
    dummies = 0
    for number_, fields in elements:
        if fields[0][0] in "Xx":
            nets, model, _ = split_device(fields)
            if model.lower() in RESISTORS + CAPACITORS and len(set(nets)) == 1:
                dropped_lines.add(number_)
                dummies += 1

    # what sits on each net
    segments = {}
    capacitors = {}
    others = {}
    for number_, fields in elements:
        if number_ in dropped_lines:
            continue
        if fields[0][0] in "Xx":
            nets, model, parameters = split_device(fields)
            if (model.lower() in MERGED and len(nets) == 3 and number(parameters.get("b", "0")) == 0
                    and number(parameters.get("m", "1")) == 1 and set(parameters) <= {"w", "l", "b", "m"}):
                if "w" not in parameters or "l" not in parameters:
                    raise NetlistError("resistor without w or l: %r" % " ".join(fields))
                segments[number_] = (fields[0], nets, model, number(parameters["w"]), number(parameters["l"]))
                for net in nets[:2]:
                    others.setdefault(net, []).append(("segment", number_))
                others.setdefault(nets[2], []).append(("other", number_))
                continue
        elif fields[0][0] in "Cc":
            capacitors[number_] = (fields[1], fields[2], number(fields[3]))
            continue
        for net in node_names(fields):
            others.setdefault(net, []).append(("other", number_))

    def joint(net):
        users = others.get(net, [])
        if net in ports or not net.startswith("net_") or len(users) != 2:
            return False
        if any(kind != "segment" for kind, _ in users):
            return False
        first, second = (segments[index] for _, index in users)
        return users[0][1] != users[1][1] and first[2:4] == second[2:4] and first[1][2] == second[1][2]

    # chains, each walked from an end that is no joint
    used = set()
    chains = []
    for index, (name, nets, model, width, length) in segments.items():
        ends = [net for net in nets[:2] if not joint(net)]
        if index in used or len(ends) != 1:
            continue
        start = ends[0]
        order = []
        net = start
        current = index
        while True:
            order.append(current)
            used.add(current)
            a, b = segments[current][1][:2]
            net = b if a == net else a
            if not joint(net):
                break
            following = [i for _, i in others[net] if i != current]
            current = following[0]
        chains.append((start, net, order))
    for index, (name, nets, _, _, _) in segments.items():
        if index not in used and all(joint(net) for net in nets[:2]):
            raise NetlistError("a ring of resistor segments through %s" % name)

    # joints' capacitors go to the chain ends by their place
    place = {}
    merged_lines = {}
    for start, end, order in chains:
        total = sum(segments[index][4] for index in order)
        walked = 0.0
        net = start
        for index in order[:-1]:
            a, b = segments[index][1][:2]
            net = b if a == net else a
            walked += segments[index][4]
            place[net] = ((start, 1 - walked / total), (end, walked / total))
        name, nets, model, width, _ = segments[order[0]]
        merged_lines[order[0]] = "%s %s %s %s %s w=%.6gu l=%.6gu" % (name, start, end, nets[2], model,
                                                                 width * 1e6, total * 1e6)
        dropped_lines.update(order[1:])

    moved = 0.0
    lost = 0.0
    summed = {}
    for number_, (a, b, value) in capacitors.items():
        dropped_lines.add(number_)
        if a in place or b in place:
            moved += value
        for net_a, share_a in place.get(a, ((a, 1.0),)):
            for net_b, share_b in place.get(b, ((b, 1.0),)):
                part = value * share_a * share_b
                if net_a == net_b:
                    lost += part
                    continue
                key = tuple(sorted((net_a, net_b)))
                summed[key] = summed.get(key, 0.0) + part

    small = [0, 0.0]
    for key in list(summed):
        if summed[key] < drop_below:
            small[0] += 1
            small[1] += summed.pop(key)

    output = []
    ends_at = None
    for number_, line in enumerate(lines):
        if number_ in merged_lines:
            output.append(merged_lines[number_])
        elif number_ not in dropped_lines:
            output.append(line)
        if line.split()[:1] and line.split()[0].lower() == ".ends":
            ends_at = len(output) - 1
    if ends_at is None:
        raise NetlistError("no .ends in the netlist")
    output[ends_at:ends_at] = ["Cs%d %s %s %.6g" % (count, a, b, value)
                               for count, ((a, b), value) in enumerate(sorted(summed.items()))]
    merged = sum(len(order) for _, _, order in chains)
    return "\n".join(output) + "\n", merged, len(chains), dummies, moved, lost, small


def main(argv):
    drop_below = 0.0
    if len(argv) == 5 and argv[3] == "--drop-below":
        try:
            drop_below = number(argv[4])
        except NetlistError:
            drop_below = -1.0
        argv = argv[:3]
    if len(argv) != 3 or drop_below < 0:
        print("usage: merge_series.py IN.spice OUT.spice [--drop-below FARAD]", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        result, segments, chains, dummies, moved, lost, small = merge(text, drop_below)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print("merge_series: %s" % error, file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("* series segments merged from %s by scripts/merge_series.py\n" % argv[1] + result)
    print("merge_series: %d segments into %d resistors, %d shorted dummies dropped, "
          "%.1f fF moved to chain ends, %.2f fF with both ends on one net dropped"
          % (segments, chains, dummies, moved * 1e15, lost * 1e15))
    if drop_below > 0:
        print("merge_series: %d capacitors under %.3g fF dropped, %.2f fF in all"
              % (small[0], drop_below * 1e15, small[1] * 1e15))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
