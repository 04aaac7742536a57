"""The design run of hu_lsup_1 (benches/design/run_lsup.sh): it judges no limit, but a missing or
garbled netlist must fail it, never pass with no figure."""
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "design" / "run_lsup.sh"

def run(netlist, out):
    """The script on another netlist, into a folder of the test's own (never the real build/design)."""
    return subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "NETLIST": str(netlist), "OUT": str(out)})


def test_missing_netlist_fails(tmp_path):
    found = run(tmp_path / "nothing.spice", tmp_path / "out")
    assert found.returncode == 2
    assert "no " in found.stderr and "nothing.spice" in found.stderr
    assert " = " not in found.stdout


def test_garbled_netlist_fails(tmp_path):
    found = run(ROOT / "tests" / "cases" / "design" / "garbled.spice", tmp_path / "out")
    assert found.returncode == 1
    assert "run_lsup.sh:" in found.stderr
    assert "tdr_ns = " not in found.stdout
