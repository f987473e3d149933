#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# check_names.py   nets that decks name, found in the channel's netlists
# ---------------------------------------------------------------------------
"""Every hierarchical net name in a deck (v(xfix.xdut.xavg.mp), a node of a
bench element, .ic, .nodeset, save) is followed down the instances to the
subcircuit that holds it, and must be a net of that subcircuit as the
channel simulates it: the extracted netlist of a drawn leaf, the schematic
netlist of any other. A name inside a kit device (xavg.xc1.1) or on a net
that the layout leaves unlabelled fails, as does an unreadable file.

    python3 scripts/check_names.py --cells build/*.spice --drawn build/layout/*_merged.spice \\
        --sources spice/*.spice --decks benches/*.sp benches/model/*.sp
"""

import argparse
import os
import re
import sys

REFERENCE = re.compile(r"(?<![\w.@$])(x[a-z0-9_]*(?:\.[a-z0-9_#]+)+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


class NamesError(Exception):
    pass


class Scope:
    def __init__(self, name, origin):
        self.name = name
        self.origin = origin
        self.nets = set()
        self.instances = {}


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, as (number, text)."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NamesError("cannot read %s: %s" % (path, error.strerror))
    lines = []
    for number, line in enumerate(raw, 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def strip_comment(text):
    if text.lstrip().startswith("*"):
        return ""
    text = re.sub(r'"[^"]*"', " ", text)
    return re.split(r"\s;|\s\$\s", text)[0]


def element_nodes(fields):
    """Instance name and subcircuit of an X line and the nodes of any element."""
    name = fields[0].lower()
    positional = [field for field in fields[1:] if "=" not in field and not field.startswith("{")]
    if name.startswith("x"):
        if len(positional) < 2:
            raise NamesError("instance without nodes: %s" % " ".join(fields))
        return positional[-1].lower(), [node.lower() for node in positional[:-1]]
    counts = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "e": 4, "g": 4, "f": 2, "h": 2,
              "m": 4, "q": 3, "n": 2, "s": 4, "w": 2}
    count = counts.get(name[0])
    if count is None:
        return None, []
    return None, [node.lower() for node in positional[:count]]


def read_netlist(path, scopes, top=None):
    """Subcircuits of a file into scopes; top-level lines go into top, if given."""
    current = top
    found = False
    in_control = False
    for number, line in logical_lines(path):
        text = strip_comment(line).strip()
        if not text:
            continue
        lower = text.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        fields = text.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise NamesError("%s:%d: .subckt without a name" % (path, number))
            current = Scope(fields[1].lower(), path)
            current.nets.update(field.lower() for field in fields[2:] if "=" not in field)
            scopes[current.name] = current
            found = True
            continue
        if keyword.startswith(".ends"):
            current = top
            continue
        if keyword.startswith(".") or current is None:
            continue
        cell, nodes = element_nodes(fields)
        current.nets.update(node for node in nodes if "." not in node)
        if cell is not None:
            current.instances[fields[0].lower()] = cell
    return found


def resolve(reference, scope, scopes):
    """None if the net exists, else the reason it does not."""
    parts = reference.lower().split(".")
    for instance in parts[:-1]:
        if instance not in scope.instances:
            return "%s has no instance %s" % (scope.name, instance)
        cell = scope.instances[instance]
        if cell not in scopes:
            return "%s is an instance of %s, whose nets no netlist given holds" % (instance, cell)
        scope = scopes[cell]
    if parts[-1] not in scope.nets:
        return "%s (%s) has no net %s" % (scope.name, scope.origin, parts[-1])
    return None


def check(cells, drawn, sources, decks, root):
    scopes = {}
    for path in list(cells) + list(drawn):
        if not read_netlist(path, scopes):
            raise NamesError("%s holds no subcircuit" % path)
    for path in sources:
        read_netlist(path, scopes)
    problems = []
    for path in sources:
        for number, reference in references_in_subcircuits(path):
            scope_name, name = reference
            reason = resolve(name, scopes[scope_name], scopes)
            if reason:
                problems.append("%s:%d: %s: %s" % (path, number, name, reason))
    for deck in decks:
        top = Scope(os.path.basename(deck), deck)
        local = dict(scopes)
        files = [deck] + included(deck, root)
        for path in files:
            read_netlist(path, local, top)
        for path in files:
            for number, reference in references_at_top(path):
                reason = resolve(reference, top, local)
                if reason:
                    problems.append("%s:%d: %s: %s" % (path, number, reference, reason))
    return sorted(set(problems))


def included(deck, root):
    paths = []
    for number, line in logical_lines(deck):
        match = INCLUDE.match(strip_comment(line))
        if match:
            target = os.path.normpath(match.group(1).replace("$ROOT", root))
            if os.path.basename(os.path.dirname(target)) == "spice":
                paths.append(target)
    return paths


def split_by_scope(path):
    """Yield (subcircuit or None, number, text) for each line of a file."""
    scope = None
    for number, line in logical_lines(path):
        fields = strip_comment(line).split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1:
            scope = fields[1].lower()
            continue
        if fields and fields[0].lower().startswith(".ends"):
            scope = None
            continue
        yield scope, number, line


def references_in_subcircuits(path):
    for scope, number, line in split_by_scope(path):
        if scope is None:
            continue
        for match in REFERENCE.finditer(strip_comment(line)):
            yield number, (scope, match.group(1))


def references_at_top(path):
    for scope, number, line in split_by_scope(path):
        text = strip_comment(line)
        if scope is not None or INCLUDE.match(text):
            continue
        for match in REFERENCE.finditer(text):
            yield number, match.group(1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", nargs="+", required=True, help="schematic netlists of the leaves")
    parser.add_argument("--drawn", nargs="*", default=[], help="extracted netlists, which replace the schematic")
    parser.add_argument("--sources", nargs="*", default=[], help="hand-written subcircuits")
    parser.add_argument("--decks", nargs="+", required=True, help="benches")
    parser.add_argument("--root", default=".", help="project root for $ROOT")
    arguments = parser.parse_args(argv)
    try:
        problems = check(arguments.cells, arguments.drawn, arguments.sources, arguments.decks, arguments.root)
    except NamesError as error:
        print("check_names: %s" % error, file=sys.stderr)
        return 2
    for problem in problems:
        print(problem)
    if problems:
        print("check_names: %d names that no netlist holds" % len(problems), file=sys.stderr)
        return 1
    print("check_names: every named net found in %d decks" % len(arguments.decks))
    return 0


if __name__ == "__main__":
    sys.exit(main())
