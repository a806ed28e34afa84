"""Known-answer tests of the finger merge applied to Magic's extraction of the slicer."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

NETLIST = """* test, extracted by Magic
.subckt pair a b g vss
X0 a g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.4u w=1u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.5p pd=3.4u as=0.1p ps=0.9u w=1u l=0.13u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X3 b a vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=2u l=0.13u pre_layout=0
X4 b a vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
Cw0 a b 1.5e-16
X5 a b vss rhigh l=36.8u w=0.5u b=0
.ends
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X") and "sg13_lv" in line:
            fields = line.split()
            found[fields[0]] = (fields[1:5], dict(item.split("=") for item in fields[6:]))
    return found


def test_parallel_fingers_join_with_areas_taken_side_by_side():
    merged = devices(merge_fingers.merge(NETLIST))
    nets, values = merged["X0"]
    assert nets == ["a", "g", "vss", "vss"]
    assert values["ng"] == "2" and float(values["w"]) == pytest.approx(2e-6)
    # X1 has its drain on vss, so its source side (0.1p, 0.9u) adds to a
    assert float(values["ad"]) == pytest.approx(0.3e-12)
    assert float(values["as"]) == pytest.approx(0.8e-12)
    assert float(values["pd"]) == pytest.approx(2.3e-6)
    assert float(values["ps"]) == pytest.approx(5.8e-6)
    assert "X1" not in merged


def test_other_gates_and_widths_stay_apart():
    merged = devices(merge_fingers.merge(NETLIST))
    assert set(merged) == {"X0", "X2", "X3", "X4"}
    assert merged["X2"][1]["ng"] == "1" and float(merged["X2"][1]["w"]) == pytest.approx(1e-6)
    assert float(merged["X3"][1]["w"]) == pytest.approx(2e-6)
    assert float(merged["X4"][1]["w"]) == pytest.approx(1e-6)


def test_capacitors_resistors_and_ports_are_copied():
    text = merge_fingers.merge(NETLIST)
    assert "Cw0 a b 1.5e-16" in text
    assert "X5 a b vss rhigh l=36.8u w=0.5u b=0" in text
    assert ".subckt pair a b g vss" in text
    assert text.rstrip().endswith(".ends")


@pytest.mark.parametrize("line", [
    "X9 a g vss vss sg13_lv_nmos pd=1.4u as=0.3p ps=2.4u w=1u l=0.13u",
    "X9 a g vss vss sg13_lv_nmos ad=lots pd=1.4u as=0.3p ps=2.4u w=1u l=0.13u",
    "X9 a g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.4u w=1u l=0.13u ng=2",
    "X9 a g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.4u w=1u l=0.13u stray",
])
def test_garbled_transistors_are_refused(line):
    with pytest.raises(ValueError):
        merge_fingers.merge(".subckt bad a g vss\n" + line + "\n.ends\n")


def test_transistors_outside_a_subcircuit_are_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 a g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.4u w=1u l=0.13u\n")


def test_command_fails_on_a_missing_netlist(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "merge_fingers" in done.stderr
    assert not (tmp_path / "out.spice").exists()
