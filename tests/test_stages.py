"""Tests of huvox.stages."""
import argparse
from pathlib import Path

import numpy as np
import pytest

from huvox import benches, stages, ulc_benches

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stages"
NS = 1e-9
VOLTS = {"VDDL": 1.2, "VDDH": 3.3, "VSS": 0.0}
HIGH_IN = {"up": 1.2, "down": 3.3}
NETLIST = """.subckt hu_ulc_1 VIN S1 S0 VOUT VDDL VDDH VSS
XMNU1 U1 VIN VSS VSS sg13_hv_nmos w=1u l=0.45u
Cw1 VDDH u1 5e-16
Cw2 U2 VSS 2e-16
c3 vout U1 1e-16
.ends
"""
# crossings (ns) of each path's nodes in PATHS order, VIN's at 10 ns
TIMES = {
    ("up", "rise"): [10.6, 10.3, 10.8, 11.6],
    ("up", "fall"): [10.3, 11.0, 11.6, 12.2],
    ("down", "rise"): [10.2, 10.05, 10.7, 11.1, 12.0, 12.05],
    ("down", "fall"): [10.4, 10.9, 12.4, 11.05, 11.75, 11.8],
}


def test_without_capacitors_drops_all_or_those_on_one_node():
    assert stages.without_capacitors(NETLIST).splitlines() == [NETLIST.splitlines()[i] for i in (0, 1, 5)]
    assert stages.without_capacitors(NETLIST, "U1").splitlines() == [NETLIST.splitlines()[i] for i in (0, 1, 3, 5)]


def waves_at(mode, edge, crossings_ns):
    """VIN through half its mode's level at 10 ns in `edge`; each node of the path through half its
    supply at the given time (ns), in the path's direction, on 100 ps ramps; 1 ps steps."""
    t = np.arange(0, 30001) * 1e-12
    high = HIGH_IN[mode]
    low, top = (0, high) if edge == "rise" else (high, 0)
    waves = {"time": t, "v(vin)": np.interp(t, [0, 9.95 * NS, 10.05 * NS, 30 * NS], [low, low, top, top])}
    for stage, at in zip(stages.PATHS[mode, edge], crossings_ns):
        low, top = (0, VOLTS[stage.supply]) if stage.edge == "rise" else (VOLTS[stage.supply], 0)
        waves[stages.probe(stage.node)] = np.interp(t, [0, (at - 0.05) * NS, (at + 0.05) * NS, 30 * NS],
                                                    [low, low, top, top])
    return waves


def times_of(mode, edge, crossings_ns):
    waves = waves_at(mode, edge, crossings_ns)
    return stages.stage_times(waves["time"], waves, VOLTS, stages.PATHS[mode, edge], HIGH_IN[mode] / 2, edge,
                              0, 30 * NS)


@pytest.mark.parametrize("mode, edge", list(stages.PATHS))
def test_stage_times_follow_the_path(mode, edge):
    times = times_of(mode, edge, TIMES[mode, edge])
    assert [times[stage.node] / NS for stage in stages.PATHS[mode, edge]] == pytest.approx(
        [at - 10 for at in TIMES[mode, edge]], abs=2e-3)


def test_paths_end_at_vout_and_follow_nodes_before_them():
    for stages_of_edge in stages.PATHS.values():
        assert stages_of_edge[-1].node == "VOUT"
        seen = {"VIN"}
        for stage in stages_of_edge:
            assert stage.after in seen
            seen.add(stage.node)


def test_drv_may_rise_before_dnb_falls():
    """MND6 lifts DRV from VIN before the converter's DNB falls."""
    times = times_of("down", "rise", [10.2, 10.05, 10.7, 11.1, 10.3, 10.35])
    assert (times["DRV"] / NS, times["VOUT"] / NS) == pytest.approx((0.3, 0.35), abs=2e-3)


def test_a_node_on_vin_may_switch_before_vin_reaches_half():
    """D1 through half VDDL 20 ps before VIN through half VDDH: a negative figure, as the run gave at ss_m40."""
    times = times_of("down", "rise", [10.2, 9.98, 10.7, 11.1, 12.0, 12.05])
    assert times["D1"] / NS == pytest.approx(-0.02, abs=2e-3)


@pytest.mark.parametrize("mode, edge, at", [
    ("up", "fall", [10.3, 11.6, 11.0, 12.2]),
    ("up", "fall", [10.3, 11.0, 11.6, 9.0]),
    ("down", "rise", [10.2, 10.05, 11.1, 10.7, 12.0, 12.05]),
    ("down", "rise", [10.2, 10.05, 10.7, 11.1, 12.05, 12.0]),
    ("down", "fall", [10.4, 10.9, 12.4, 11.05, 11.8, 11.75]),
    ("down", "fall", [10.4, 10.9, 12.4, 11.05, 11.75, 9.0]),
])
def test_a_stage_that_crosses_before_the_one_it_follows_fails(mode, edge, at):
    """U1 before U2, DNB before D2, VOUT before DRV, or VOUT before VIN."""
    with pytest.raises(benches.BenchError, match="makes no"):
        times_of(mode, edge, at)


@pytest.mark.parametrize("probe", ["v(xdut.u2)", "v(vin)"])
def test_a_missing_probe_fails(probe):
    waves = waves_at("up", "fall", TIMES["up", "fall"])
    del waves[probe]
    with pytest.raises(benches.BenchError, match="no probe"):
        stages.stage_times(waves["time"], waves, VOLTS, stages.PATHS["up", "fall"], 0.6, "fall", 0, 30 * NS)


def test_a_missing_down_path_probe_fails():
    waves = waves_at("down", "rise", TIMES["down", "rise"])
    del waves["v(xdut.dnb)"]
    with pytest.raises(benches.BenchError, match=r"no probe v\(xdut.dnb\)"):
        stages.stage_times(waves["time"], waves, VOLTS, stages.PATHS["down", "rise"], 1.65, "rise", 0, 30 * NS)


def test_variants_drop_each_net_of_the_mode_own_path():
    assert list(stages.variants("up")) == ["as_extracted", "no_wiring", "no_vinu_wiring", "no_u2_wiring",
                                           "no_u1_wiring"]
    assert stages.variants("down")["no_drv_wiring"] == "DRV"
    assert stages.variants("down")["no_wiring"] == ""


def test_net_caps_against_their_sums_written_out():
    """u1: 1.5 + 0.25 fF to VSS and node 0, 2 + 1 + 3.5 fF to VDDH, VOUT and drv; Cw4 has both
    ends on u1 and counts nowhere. drv: 0.4 fF to VSS, 3.5 fF to u1. idle and dnb have none.
    The other subckt's 1 pF is not the cell's."""
    caps = stages.net_caps((CASES / "net_caps.spice").read_text(), ["U1", "drv", "idle", "dnb", "VOUT"])
    femto = {net: [value / 1e-15 for value in values] for net, values in caps.items()}
    assert femto["U1"] == pytest.approx([8.25, 1.75, 6.5])
    assert femto["drv"] == pytest.approx([3.9, 0.4, 3.5])
    assert femto["idle"] == femto["dnb"] == [0.0, 0.0, 0.0]
    assert femto["VOUT"] == pytest.approx([1.0, 0.0, 1.0])


@pytest.mark.parametrize("word, farads", [("1.5e-15", 1.5e-15), ("2f", 2e-15), ("0.25fF", 0.25e-15), ("1e-3p", 1e-15),
                                          ("3F", 3e-15), ("1meg", 1e6), (".5n", 0.5e-9)])
def test_capacitance_reads_spice_values(word, farads):
    assert stages.capacitance(word) == pytest.approx(farads)


@pytest.mark.parametrize("line", ["Cw0 u1 VSS 1.5xf", "Cw0 u1 VSS 1.5e-15 m=2", "Cw0 u1 VSS cmim w=1u l=1u",
                                  "Cw0 u1 VSS", "Cw0 u1 VSS f1"])
def test_a_capacitor_that_cannot_be_read_fails(line):
    text = f".subckt hu_ulc_1 VIN VSS\nX0 u1 VIN VSS VSS sg13_hv_nmos w=1u l=1u\n{line}\n.ends\n"
    with pytest.raises(benches.BenchError, match="cannot read"):
        stages.net_caps(text, ["u1"])


def test_a_capacitor_that_cannot_be_read_fails_on_any_net():
    text = ".subckt hu_ulc_1 VIN VSS\nX0 u1 VIN VSS VSS sg13_hv_nmos w=1u l=1u\nC0 a b 1q\n.ends\n"
    with pytest.raises(benches.BenchError, match="cannot read"):
        stages.net_caps(text, ["u1"])


def test_an_unknown_net_fails():
    with pytest.raises(benches.BenchError, match="no net U9"):
        stages.net_caps((CASES / "net_caps.spice").read_text(), ["U1", "U9"])


def test_net_caps_need_the_cell_and_a_flat_subckt():
    with pytest.raises(benches.BenchError, match="no .subckt hu_ulc_1"):
        stages.net_caps(".subckt other a\nC0 a 0 1f\n.ends\n", ["a"])
    with pytest.raises(benches.BenchError, match="only a flat subckt"):
        stages.net_caps(".subckt inner a\nC0 a 0 1f\n.ends\n.subckt hu_ulc_1 a\nX1 a inner\n.ends\n", ["a"])


def test_net_caps_command(capsys):
    assert stages.main(["--netlist", str(CASES / "net_caps.spice"), "--net-caps", "U1", "idle"]) == 0
    assert capsys.readouterr().out.split("\n") == ["cap_u1_ff = 8.25", "cap_u1_vss_ff = 1.75", "cap_u1_nets_ff = 6.5",
                                                   "cap_idle_ff = 0", "cap_idle_vss_ff = 0", "cap_idle_nets_ff = 0", ""]


def test_net_caps_command_fails_on_an_unknown_net_or_a_missing_netlist(tmp_path, capsys):
    assert stages.main(["--netlist", str(CASES / "net_caps.spice"), "--net-caps", "U9"]) == 1
    assert "no net U9" in capsys.readouterr().err
    assert stages.main(["--netlist", str(tmp_path / "none.spice"), "--net-caps", "U1"]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_missing_netlist_stops(tmp_path, capsys):
    assert stages.main(["--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path / "out")]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_unknown_corner_stops(tmp_path, capsys):
    assert stages.main(["--netlist", str(ROOT / "netlist" / "hu_ulc_1.spice"), "--dir", str(tmp_path),
                        "--corner", "ss", "xx"]) == 1
    assert "no corner 'xx'" in capsys.readouterr().err


def test_a_stage_node_that_is_missing_stops(tmp_path, capsys, monkeypatch):
    """U1 renamed in the schematic netlist: the run stops before ngspice."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = (ROOT / "netlist" / "hu_ulc_1.spice").read_text()
    netlist = tmp_path / "renamed.spice"
    netlist.write_text("\n".join(" ".join("U1X" if word == "U1" else word for word in line.split(" "))
                                 for line in text.splitlines()) + "\n")
    assert " U1X " in netlist.read_text()
    assert stages.main(["--netlist", str(netlist), "--dir", str(tmp_path / "out")]) == 1
    assert "has no node U1" in capsys.readouterr().err


def test_a_netlist_without_wiring_stops(tmp_path, capsys, monkeypatch):
    """The schematic netlist has no capacitor, so every variant would be the netlist as given."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert stages.main(["--netlist", str(ROOT / "netlist" / "hu_ulc_1.spice"), "--dir", str(tmp_path)]) == 1
    assert "has no capacitor" in capsys.readouterr().err


def test_vout_is_the_loads_bench_td(tmp_path, monkeypatch):
    """Both modes on the schematic netlist at tt: each edge's VOUT figure is the loads bench's."""
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    u = benches.setup(argparse.Namespace(bench="loads", cell="hu_ulc_1", corner="tt",
                                         netlist=str(ROOT / "netlist" / "hu_ulc_1.spice"), dir=str(tmp_path),
                                         cload=stages.LOAD, subckt=None, ports=None, passive_models=False,
                                         substrate=None, drive="ramp"))
    loads = ulc_benches.ulc_loads(u)
    for mode in ulc_benches.ULC_MODES:
        times = stages.run(u, mode, f"stages_{mode}", u.netlist)
        for edge in stages.EDGES:
            assert times[edge]["VOUT"] / NS == pytest.approx(loads[f"td{edge[0]}_{mode}_ns"], rel=1e-9)
