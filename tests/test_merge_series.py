# ---------------------------------------------------------------------------
# test_merge_series.py   series merging of extracted resistor segments
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_series  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_series.py")

CHAIN = """* chain, extracted
.subckt chain A B VSS
X0 A net_1 VSS rhigh l=10u w=1u
X1 net_2 net_1 VSS rhigh l=20u w=1u
X2 net_2 B VSS rhigh l=30u w=1u
X3 VSS VSS VSS rhigh l=30u w=1u
X4 VSS VSS cap_cmim l=10u w=10u
C0 net_1 VSS 6e-15
C1 net_1 net_2 1.2e-15
C2 A B 1e-15
.ends chain
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def capacitance(text):
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C"):
            key = tuple(sorted(fields[1:3]))
            table[key] = table.get(key, 0.0) + float(fields[3])
    return table


# ---------------------------------------------------------------------------
# known answers
# ---------------------------------------------------------------------------
def test_chain_becomes_one_device_of_summed_length():
    text, segments, chains, dummies, _, _, _ = merge_series.merge(CHAIN)
    assert (segments, chains, dummies) == (3, 1, 2)
    (device,) = devices(text)
    assert sorted(device[1:3]) == ["A", "B"]
    assert device[3:5] == ["VSS", "rhigh"]
    assert merge_series.number(device[6].split("=")[1]) == pytest.approx(60e-6)


def test_joint_capacitance_goes_to_ends_by_place():
    text, _, _, _, moved, lost, _ = merge_series.merge(CHAIN)
    table = capacitance(text)
    # net_1 sits a sixth of the way from A, net_2 half way
    c1 = 1.2e-15
    assert table[("A", "VSS")] == pytest.approx(5e-15)
    assert table[("B", "VSS")] == pytest.approx(1e-15)
    assert table[("A", "B")] == pytest.approx(1e-15 + c1 * (5 / 6 * 0.5 + 1 / 6 * 0.5))
    assert lost == pytest.approx(c1 * (5 / 6 * 0.5 + 1 / 6 * 0.5))
    assert moved == pytest.approx(7.2e-15)
    assert not any("net_" in key[0] + key[1] for key in table)


def test_reversed_chain_gives_the_same_split():
    swapped = CHAIN.replace("X0 A net_1", "X0 net_1 A").replace("X2 net_2 B", "X2 B net_2")
    table = capacitance(merge_series.merge(swapped)[0])
    assert table[("A", "VSS")] == pytest.approx(5e-15)
    assert table[("B", "VSS")] == pytest.approx(1e-15)


def test_unequal_ends_in_both_orders():
    lopsided = CHAIN.replace("l=10u", "l=50u")
    table = capacitance(merge_series.merge(lopsided)[0])
    assert table[("A", "VSS")] == pytest.approx(6e-15 * 50 / 100)
    flipped = lopsided.replace("X0 A net_1 VSS rhigh l=50u", "X0 A net_1 VSS rhigh l=30u") \
                      .replace("X2 net_2 B VSS rhigh l=30u", "X2 net_2 B VSS rhigh l=50u")
    table = capacitance(merge_series.merge(flipped)[0])
    assert table[("A", "VSS")] == pytest.approx(6e-15 * 70 / 100)


def test_small_capacitors_dropped_after_the_split():
    text, _, _, _, _, _, small = merge_series.merge(CHAIN, drop_below=1.1e-15)
    table = capacitance(text)
    # B to VSS gets 1 fF from the joint, A to B 1 fF plus 0.6 fF
    assert ("B", "VSS") not in table
    assert table[("A", "VSS")] == pytest.approx(5e-15)
    assert table[("A", "B")] == pytest.approx(1.6e-15)
    assert small[0] == 1
    assert small[1] == pytest.approx(1e-15)
    kept = merge_series.merge(CHAIN.replace("C2 A B 1e-15", "C2 A B 0.5e-15"), drop_below=0.55e-15)[0]
    assert capacitance(kept)[("A", "B")] == pytest.approx(1.1e-15)
    lone = merge_series.merge(".subckt one A B\nC0 A B 0.4e-15\nC1 A B 0.8e-15\n.ends\n", drop_below=0.6e-15)[0]
    assert capacitance(lone) == {("A", "B"): pytest.approx(0.8e-15)}


# ---------------------------------------------------------------------------
# what stays
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    ("net_1", "mid"),                                        # a labelled joint
    ("X1 net_2 net_1 VSS rhigh l=20u w=1u", "X1 net_2 net_1 VSS rhigh l=20u w=2u"),
    ("X1 net_2 net_1 VSS rhigh l=20u w=1u", "X1 net_2 net_1 VSS rppd l=20u w=1u"),
    ("X1 net_2 net_1 VSS rhigh l=20u w=1u", "X1 net_2 net_1 VSS rhigh l=20u w=1u b=2"),
    ("C2 A B 1e-15", "X9 net_1 VSS cap_cmim l=10u w=10u"),
])
def test_first_joint_kept(change):
    text = merge_series.merge(CHAIN.replace(*change))[0]
    assert len(devices(text)) >= 2


def test_port_is_no_joint():
    text = merge_series.merge(CHAIN.replace(".subckt chain A B VSS", ".subckt chain A B VSS net_1"))[0]
    assert len([d for d in devices(text) if d[4] == "rhigh"]) == 2


# ---------------------------------------------------------------------------
# bad input
# ---------------------------------------------------------------------------
def test_ring_fails():
    ring = ".subckt ring VSS\nX0 net_1 net_2 VSS rhigh l=1u w=1u\nX1 net_2 net_1 VSS rhigh l=1u w=1u\n.ends\n"
    with pytest.raises(merge_series.NetlistError):
        merge_series.merge(ring)


@pytest.mark.parametrize("text", [
    "X0 A net_1 VSS rhigh l=10u w=1u\n",
    CHAIN.replace("6e-15", "six"),
    CHAIN.replace("l=20u w=1u", "l=20u w"),
    CHAIN.replace(".ends chain\n", ""),
    "+ l=1u\n" + CHAIN,
])
def test_garbled_netlist_fails(text):
    with pytest.raises(merge_series.NetlistError):
        merge_series.merge(text)


def test_command_line(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(CHAIN)
    target = tmp_path / "out.spice"
    run = subprocess.run([sys.executable, SCRIPT, str(source), str(target)], capture_output=True, text=True)
    assert run.returncode == 0
    assert "3 segments into 1 resistors" in run.stdout
    assert target.read_text().startswith("* series segments merged")
    missing = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(target)],
                             capture_output=True, text=True)
    assert missing.returncode == 1
    assert subprocess.run([sys.executable, SCRIPT], capture_output=True).returncode == 2
    bad = [sys.executable, SCRIPT, str(source), str(target), "--drop-below", "small"]
    assert subprocess.run(bad, capture_output=True).returncode == 2
    dropped = subprocess.run([sys.executable, SCRIPT, str(source), str(target), "--drop-below", "1.1f"],
                             capture_output=True, text=True)
    assert dropped.returncode == 0
    assert "1 capacitors under 1.1 fF dropped, 1.00 fF in all" in dropped.stdout
