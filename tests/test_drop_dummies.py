"""Tests of the dummy drop for the extracted driver."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import drop_dummies  # noqa: E402

NETLIST = """\
* driver, extracted by Magic
.subckt driver col_a col_b base_a base_b gnd
X0 col_a bq_b cap_cmim l=5.1u w=5.1u
X1 base_a bq_a gnd rsil l=0.5u w=8u
X4 col_a bq_a gnd gnd npn13g2 nx=9
X7 col_b bq_b gnd gnd npn13g2 nx=9
X10 gnd gnd gnd gnd npn13g2 nx=9
X11 gnd gnd gnd gnd npn13g2 nx=9
Cw0 bq_a gnd 1.6e-14
.ends driver
"""


def test_shorted_dummies_go_and_everything_else_stays():
    print("dropping the dummies of a small driver")
    output, dropped = drop_dummies.drop(NETLIST.splitlines())
    assert dropped == 2
    assert [line for line in NETLIST.splitlines() if "gnd gnd gnd gnd" not in line] == output


def test_an_hbt_with_too_few_nets_is_refused():
    print("reading an npn13G2 line with three nets")
    with pytest.raises(drop_dummies.NetlistError):
        drop_dummies.drop(["X4 col_a bq_a gnd npn13g2 nx=9"])


def test_command_refuses_a_netlist_without_dummies(tmp_path):
    print("running the script on a netlist that holds no dummy")
    source = tmp_path / "driver.spice"
    source.write_text(NETLIST.replace("X10 gnd gnd gnd gnd npn13g2 nx=9\n", "")
                      .replace("X11 gnd gnd gnd gnd npn13g2 nx=9\n", ""))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "drop_dummies.py"), str(source),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no shorted npn13G2" in done.stderr
