"""benches/ulc_stages.sh: inputs it must refuse, and a node it cannot find."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "ulc_stages.sh"


def run(netlist, out, *more):
    return subprocess.run(["bash", str(SCRIPT), str(netlist), str(out), *more], cwd=ROOT, capture_output=True,
                          text=True, timeout=600, env={**os.environ, "HOME": str(out)})


def test_missing_netlist_stops(tmp_path):
    done = run(tmp_path / "none.spice", tmp_path / "out")
    assert done.returncode != 0 and "no netlist" in done.stderr


def test_netlist_without_the_cell_stops(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt hu_lsup_1 A Y VDDL VDDH VSS\n.ends\n")
    done = run(netlist, tmp_path / "out")
    assert done.returncode != 0 and "no .subckt hu_ulc_1" in done.stderr


def test_unknown_corner_stops(tmp_path):
    done = run(ROOT / "netlist" / "hu_ulc_1.spice", tmp_path / "out", "xx")
    assert done.returncode != 0 and "no corner xx" in done.stderr


def test_a_stage_node_that_is_missing_stops(tmp_path):
    """u1 renamed in the schematic netlist: its crossing cannot be measured, and the run fails."""
    text = (ROOT / "netlist" / "hu_ulc_1.spice").read_text()
    netlist = tmp_path / "renamed.spice"
    netlist.write_text("\n".join(" ".join("U1X" if word == "U1" else word for word in line.split(" "))
                                 for line in text.splitlines()) + "\n")
    assert " U1X " in netlist.read_text()
    done = run(netlist, tmp_path / "out")
    assert done.returncode == 1 and "no crossing t_u1" in done.stderr, done.stderr
