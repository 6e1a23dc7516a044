"""Tests of the finger merge for extracted netlists."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

NETLIST = """\
* pair, extracted
.subckt pair out_a out_b in_a in_b tail gnd
X0 out_a in_a tail gnd sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 tail in_a out_a gnd sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=1u pre_layout=0
X2 out_b in_b tail gnd sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X3 gnd gnd gnd gnd sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=1u pre_layout=0
X4 out_a in_a tail gnd sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X5 out_a gnd rppd l=10u w=1u b=0
Cw0 out_a gnd 1.5e-15
.ends pair
"""


def mos_lines(lines):
    return [line for line in lines if line.startswith("X") and "sg13_lv" in line]


def test_parallel_fingers_merge_in_either_orientation():
    print("merging a pair with one flipped finger")
    output, dropped = merge_fingers.merge(NETLIST.splitlines())
    devices = mos_lines(output)
    merged = [line for line in devices if line.startswith("X0 ")][0]
    assert "w=4e-06" in merged and "ng=2" in merged
    # X1's source area sits on out_a, so it joins X0's drain area
    assert "ad=2e-12" in merged and "as=5e-12" in merged
    assert "pd=8e-06" in merged and "ps=1.4e-05" in merged
    assert dropped == 1


def test_other_gates_lengths_and_elements_stay_apart():
    output, _ = merge_fingers.merge(NETLIST.splitlines())
    devices = mos_lines(output)
    assert len(devices) == 3
    assert any(line.startswith("X2 out_b in_b tail") for line in devices)
    assert any(line.startswith("X4 ") and "l=0.5u" in line for line in devices)
    assert "X5 out_a gnd rppd l=10u w=1u b=0" in output
    assert "Cw0 out_a gnd 1.5e-15" in output


def test_refuses_a_garbled_device():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a b sg13_lv_nmos w=1u l=1u"])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a b c d sg13_lv_nmos w=1u"])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a b c d sg13_lv_nmos w=1u l=1u ad=lots"])


def test_command_fails_without_a_netlist(tmp_path):
    missing = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                              str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    garbled = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                              str(empty), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert garbled.returncode != 0
    assert not (tmp_path / "out.spice").exists()
