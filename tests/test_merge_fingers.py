# ---------------------------------------------------------------------------
# test_merge_fingers.py   finger merging of extracted netlists
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_fingers.py")

PAIR = """* two devices, extracted
.subckt pair A B G S VSS
X0 A G S VSS sg13_hv_nmos ad=6.8p pd=40.6u as=3.8p ps=20.4u w=20u l=2.5u
X1 S G A VSS sg13_hv_nmos ad=3.8p pd=20.4u as=6.8p ps=40.6u w=20u l=2.5u
X2 A G S VSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=10u
+ l=2.5u
X3 B G S VSS sg13_hv_nmos ad=1p pd=1u as=2p ps=2u w=5u l=2.5u
X4 A G S VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=5u l=1u
X5 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=20u l=2.5u
C0 A S 1.5e-15
.ends pair
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=", 1) for field in fields[6:])


# ---------------------------------------------------------------------------
# known answers
# ---------------------------------------------------------------------------
def test_parallel_fingers_join_with_areas_per_net():
    text, fingers, count, dropped = merge_fingers.merge(PAIR)
    lines = devices(text)
    assert (fingers, count, dropped) == (5, 3, 1)
    first = lines[0]
    assert first[1:6] == ["A", "G", "S", "VSS", "sg13_hv_nmos"]
    values = parameters(first)
    assert merge_fingers.number(values["w"]) == pytest.approx(50e-6)
    assert values["ng"] == "3"
    # areas on A: 6.8 + 6.8 + 1, on S: 3.8 + 3.8 + 1
    assert merge_fingers.number(values["ad"]) == pytest.approx(14.6e-12)
    assert merge_fingers.number(values["as"]) == pytest.approx(8.6e-12)
    assert merge_fingers.number(values["pd"]) == pytest.approx(83.2e-6)
    assert merge_fingers.number(values["ps"]) == pytest.approx(42.8e-6)
    assert "C0 A S 1.5e-15" in text


def test_other_drain_and_length_stay_apart():
    text = merge_fingers.merge(PAIR)[0]
    lines = devices(text)
    assert [line[1] for line in lines] == ["A", "B", "A"]
    assert merge_fingers.number(parameters(lines[2])["l"]) == pytest.approx(1e-6)
    assert merge_fingers.number(parameters(lines[1])["w"]) == pytest.approx(5e-6)


def test_reversed_order_gives_the_same_device():
    lines = PAIR.splitlines()
    reordered = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n"
    first = parameters(devices(merge_fingers.merge(reordered)[0])[0])
    assert merge_fingers.number(first["w"]) == pytest.approx(50e-6)
    # drain now S, so the S areas sit on ad
    assert merge_fingers.number(first["ad"]) == pytest.approx(8.6e-12)
    assert merge_fingers.number(first["as"]) == pytest.approx(14.6e-12)


def test_shorted_dummy_is_dropped():
    text = merge_fingers.merge(PAIR)[0]
    assert not any(line[1:5] == ["VSS"] * 4 for line in devices(text))


# ---------------------------------------------------------------------------
# bad input
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("broken", [
    PAIR.replace(" w=5u l=1u", " l=1u"),
    PAIR.replace("w=20u l=2.5u\nX1", "w=twenty l=2.5u\nX1"),
    PAIR.replace(".subckt pair A B G S VSS\n", ""),
    PAIR.replace("ad=1p pd=1u as=2p", "ad=1p pd=1u m=2 as=2p"),
    "+ w=1u\n" + PAIR,
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(broken)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_netlist_without_mos_fails(tmp_path):
    source = tmp_path / "resistors.spice"
    source.write_text(".subckt r A B\nX0 A B VSS rppd l=10u w=1u\n.ends r\n")
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_command_line_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "pair.spice"
    source.write_text(PAIR)
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "5 fingers into 3 devices, 1 shorted dummies dropped" in result.stdout
    assert len(devices((tmp_path / "out.spice").read_text())) == 3
