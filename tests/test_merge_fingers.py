import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=0.5u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3u l=0.5u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X4 A B G VSS sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=9p pd=9u as=9p ps=9u w=5u l=0.5u pre_layout=0
Cw0 A B 1e-15
.ends cell
"""


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def parameters(words):
    return {key: merge_fingers.value(text) for key, text in (word.split("=") for word in words[6:] if word.split("=")[0] != "pre_layout")}


def test_parallel_fingers_become_one_device_in_either_orientation():
    merged = devices(merge_fingers.merge(NETLIST.splitlines(keepends=True)))
    assert set(merged) == {"X0", "X3", "X4"}
    nets = merged["X0"][1:5]
    found = parameters(merged["X0"])
    assert nets == ["A", "G", "B", "VSS"]
    assert found["w"] == pytest.approx(7e-6) and found["ng"] == 3
    # A is the drain of X0 and X2 and the source of X1; B the other way round
    assert found["ad"] == pytest.approx(1e-12 + 5e-12 + 1e-12)
    assert found["as"] == pytest.approx(2e-12 + 3e-12 + 2e-12)
    assert found["pd"] == pytest.approx(4e-6 + 10e-6 + 4e-6)
    assert found["ps"] == pytest.approx(6e-6 + 8e-6 + 6e-6)


def test_other_lengths_gates_and_lines_are_kept():
    lines = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    merged = devices(lines)
    assert parameters(merged["X3"])["w"] == pytest.approx(2e-6)
    assert merged["X4"][1:6] == ["A", "B", "G", "VSS", "sg13_lv_pmos"]
    assert "Cw0 A B 1e-15\n" in lines and lines[0].startswith("* cell, extracted by Magic")
    assert "merged by scripts/merge_fingers.py" in lines[1]


def test_dummies_on_one_net_are_dropped():
    assert "X5" not in devices(merge_fingers.merge(NETLIST.splitlines(keepends=True)))


def test_missing_and_garbled_netlists_fail(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text(NETLIST)
    assert merge_fingers.main(["merge", str(good), str(tmp_path / "out.spice")]) == 0
    assert merge_fingers.main(["merge", str(tmp_path / "missing.spice"), str(tmp_path / "out2.spice")]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(NETLIST.replace("w=3u", "w=three"))
    assert merge_fingers.main(["merge", str(garbled), str(tmp_path / "out3.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    assert merge_fingers.main(["merge", str(empty), str(tmp_path / "out4.spice")]) == 1
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X9 A G B VSS sg13_lv_nmos w=1u\n"])
