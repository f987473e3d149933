# ---------------------------------------------------------------------------
# test_check_names.py   nets named by decks against the channel's netlists
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import check_names  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "check_names.py")

LEAF = """* leaf, schematic
.subckt leaf IN OUT VSS
XR1 IN MID VSS rppd w=1e-6 l=10e-6
XC1 MID VSS cap_cmim w=10e-6 l=10e-6
XR2 MID OUT VSS rppd w=1e-6
+ l=10e-6
.ends
"""

LEAF_LABELLED = """* leaf, extracted
.subckt leaf IN OUT VSS
X0 IN mid VSS rppd l=10u w=1u
X1 mid VSS cap_cmim l=10u w=10u
X2 mid OUT VSS rppd l=10u w=1u
C0 mid VSS 1.2f
.ends leaf
"""

LEAF_UNLABELLED = LEAF_LABELLED.replace("mid", "net_3_5_20_10")

UPPER = """* upper level
.subckt upper A B VSS
xlf A B VSS leaf
.ends upper

.subckt rig A B VSS
xdut A B VSS upper
BPC xdut.xlf.mid 0 i = 0
.ends rig
"""


def write(folder, name, text):
    path = os.path.join(str(folder), name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run(tmp_path, deck, drawn=None, leaf=LEAF):
    cells = [write(tmp_path, "leaf.spice", leaf)]
    sources = [write(tmp_path, "upper.spice", UPPER)]
    decks = [write(tmp_path, "bench.sp", deck)]
    return check_names.check(cells, [write(tmp_path, "leaf_merged.spice", drawn)] if drawn else [],
                             sources, decks, str(tmp_path))


DECK = """* bench
xrig in out 0 rig
Vin in 0 1
.ic v(xrig.xdut.xlf.mid)=0.5
.control
let x = v(xrig.xdut.xlf.mid)
* v(xrig.xdut.xlf.nothing) in a comment
alter v.xrig.vsrc dc = 1
echo "xrig.xdut.gone"
.endc
.end
"""


# ---------------------------------------------------------------------------
# known answers
# ---------------------------------------------------------------------------
def test_names_through_the_hierarchy_are_found(tmp_path):
    assert run(tmp_path, DECK) == []


def test_extracted_netlist_with_the_label_passes(tmp_path):
    assert run(tmp_path, DECK, drawn=LEAF_LABELLED) == []


def test_extracted_netlist_without_the_label_fails(tmp_path):
    problems = run(tmp_path, DECK, drawn=LEAF_UNLABELLED)
    assert len(problems) == 3
    assert all("has no net mid" in problem for problem in problems)
    assert any("upper.spice" in problem and "xdut.xlf.mid" in problem for problem in problems)


def test_node_inside_a_kit_device_fails(tmp_path):
    deck = DECK.replace(".ic v(xrig.xdut.xlf.mid)=0.5", ".ic v(xrig.xdut.xlf.xc1.1)=0.5")
    problems = run(tmp_path, deck)
    assert len(problems) == 1
    assert "xc1 is an instance of cap_cmim" in problems[0]


def test_unknown_instance_fails(tmp_path):
    problems = run(tmp_path, DECK.replace("let x = v(xrig.xdut.xlf.mid)", "let x = v(xrig.xlf.mid)"))
    assert len(problems) == 1
    assert "rig has no instance xlf" in problems[0]


def test_deck_element_on_a_named_net(tmp_path):
    deck = DECK.replace("Vin in 0 1", "Vin in 0 1\nRHOLD xrig.xdut.xlf.out 0 1e9")
    assert run(tmp_path, deck, drawn=LEAF_LABELLED) == []
    deck = DECK.replace("Vin in 0 1", "Vin in 0 1\nRHOLD xrig.xdut.xlf.outx 0 1e9")
    assert len(run(tmp_path, deck)) == 1


# ---------------------------------------------------------------------------
# bad inputs
# ---------------------------------------------------------------------------
def test_missing_netlist_fails(tmp_path):
    deck = write(tmp_path, "bench.sp", DECK)
    code = subprocess.call([sys.executable, SCRIPT, "--cells", str(tmp_path / "absent.spice"),
                            "--decks", deck])
    assert code == 2


def test_netlist_without_subcircuit_fails(tmp_path):
    deck = write(tmp_path, "bench.sp", DECK)
    garbled = write(tmp_path, "leaf.spice", "X0 a b c rppd l=1u w=1u\n")
    code = subprocess.call([sys.executable, SCRIPT, "--cells", garbled, "--decks", deck])
    assert code == 2


def test_command_line_exit_codes(tmp_path):
    cells = write(tmp_path, "leaf.spice", LEAF)
    upper = write(tmp_path, "upper.spice", UPPER)
    deck = write(tmp_path, "bench.sp", DECK)
    drawn = write(tmp_path, "leaf_merged.spice", LEAF_UNLABELLED)
    base = [sys.executable, SCRIPT, "--cells", cells, "--sources", upper, "--decks", deck]
    assert subprocess.call(base, stdout=subprocess.DEVNULL) == 0
    assert subprocess.call(base + ["--drawn", drawn], stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL) == 1


def test_top_level_lines_of_an_included_file(tmp_path):
    os.makedirs(str(tmp_path / "spice"))
    write(tmp_path / "spice", "start.spice", ".ic v(xrig.xdut.xlf.mid)=0.5\n")
    deck = DECK.replace("Vin in 0 1", "Vin in 0 1\n.include $ROOT/spice/start.spice")
    assert run(tmp_path, deck, drawn=LEAF_LABELLED) == []
    problems = run(tmp_path, deck, drawn=LEAF_UNLABELLED)
    assert any("start.spice:1" in problem for problem in problems)
