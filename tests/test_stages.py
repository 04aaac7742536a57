"""Tests of huvox.stages."""
from pathlib import Path

import numpy as np
import pytest

from huvox import benches, stages

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
VOLTS = {"VDDL": 1.2, "VDDH": 3.3, "VSS": 0.0}
NETLIST = """.subckt hu_ulc_1 VIN S1 S0 VOUT VDDL VDDH VSS
XMNU1 U1 VIN VSS VSS sg13_hv_nmos w=1u l=0.45u
Cw1 VDDH u1 5e-16
Cw2 U2 VSS 2e-16
c3 vout U1 1e-16
.ends
"""


def test_without_capacitors_drops_all_or_those_on_one_node():
    assert stages.without_capacitors(NETLIST).splitlines() == [NETLIST.splitlines()[i] for i in (0, 1, 5)]
    assert stages.without_capacitors(NETLIST, "U1").splitlines() == [NETLIST.splitlines()[i] for i in (0, 1, 3, 5)]


def waves_at(crossings_ns):
    """VIN falling through 0.6 V at 10 ns; each stage through half its supply at the given time
    (ns), in the direction STAGES gives, on 100 ps ramps; 1 ps steps."""
    t = np.arange(0, 30001) * 1e-12
    waves = {"time": t, "v(vin)": np.interp(t, [0, 9.95 * NS, 10.05 * NS, 30 * NS], [1.2, 1.2, 0, 0])}
    for (node, supply, edge), at in zip(stages.STAGES, crossings_ns):
        low, high = (0, VOLTS[supply]) if edge == "rise" else (VOLTS[supply], 0)
        probe = "v(vout)" if node == "VOUT" else f"v(xdut.{node.lower()})"
        waves[probe] = np.interp(t, [0, (at - 0.05) * NS, (at + 0.05) * NS, 30 * NS], [low, low, high, high])
    return waves


def test_stage_times_follow_the_path():
    waves = waves_at([10.3, 11.0, 11.6, 12.2])
    times = stages.stage_times(waves["time"], waves, VOLTS, 0.6, 0, 30 * NS)
    assert [times[node] / NS for node, _, _ in stages.STAGES] == pytest.approx([0.3, 1.0, 1.6, 2.2], abs=2e-3)


@pytest.mark.parametrize("at", [[10.3, 11.6, 11.0, 12.2], [10.3, 11.0, 11.6, 9.0]])
def test_a_stage_that_crosses_before_the_one_before_it_fails(at):
    """U1 before U2, or VOUT before VIN: the stage is looked for only after its predecessor."""
    waves = waves_at(at)
    with pytest.raises(benches.BenchError, match="makes no"):
        stages.stage_times(waves["time"], waves, VOLTS, 0.6, 0, 30 * NS)


def test_a_missing_probe_fails():
    waves = waves_at([10.3, 11.0, 11.6, 12.2])
    del waves["v(xdut.u2)"]
    with pytest.raises(KeyError):
        stages.stage_times(waves["time"], waves, VOLTS, 0.6, 0, 30 * NS)


def test_missing_netlist_stops(tmp_path, capsys):
    assert stages.main(["--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path / "out")]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_unknown_corner_stops(tmp_path, capsys):
    assert stages.main(["--netlist", str(ROOT / "netlist" / "hu_ulc_1.spice"), "--dir", str(tmp_path), "--corner", "xx"]) == 1
    assert "no corner 'xx'" in capsys.readouterr().err


def test_a_stage_node_that_is_missing_stops(tmp_path, capsys, monkeypatch):
    """U1 renamed in the schematic netlist: ngspice has no vector xdut.u1, and the run fails."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = (ROOT / "netlist" / "hu_ulc_1.spice").read_text()
    netlist = tmp_path / "renamed.spice"
    netlist.write_text("\n".join(" ".join("U1X" if word == "U1" else word for word in line.split(" "))
                                 for line in text.splitlines()) + "\n")
    assert " U1X " in netlist.read_text()
    assert stages.main(["--netlist", str(netlist), "--dir", str(tmp_path / "out")]) == 1
    assert "xdut.u1" in capsys.readouterr().err.lower()
