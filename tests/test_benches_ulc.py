"""huvox.benches on a ULC (a cell whose pins.toml has a [select] table): the select sequences,
the overlap, power and energy measurements on hand-built waveforms, the delay and convert figures in
both orders, a stand-in's delays and energy per toggle against a hand calculation, the tables and
netlists that must fail, and a down mode that never converts."""
import argparse
import itertools
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from huvox import benches, measure, overvoltage, ulc_benches

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"
NETLIST = ROOT / "netlist" / "hu_ulc_1.spice"
PINS = (ROOT / "cells" / "hu_ulc_1" / "pins.toml").read_text()
KEYS = ["00", "01", "10", "11"]
NS, PS = 1e-9, 1e-12


def ulc_setup(monkeypatch, tmp_path, netlist=NETLIST, bench="stress"):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    args = argparse.Namespace(bench=bench, cell="hu_ulc_1", corner="tt", netlist=str(netlist), dir=str(tmp_path),
                              cload="45f", subckt=None, ports=None, passive_models=False, substrate=None)
    return benches.setup(args)


def run(*args):
    return subprocess.run([sys.executable, "-m", "huvox.benches", *args], cwd=ROOT, capture_output=True, text=True,
                          env=benches.outside_signoff(), timeout=900)


def changes(keys):
    return list(zip(keys, keys[1:]))


# select sequences

@pytest.mark.parametrize("first", KEYS)
def test_select_path_makes_every_ordered_change_once(first):
    path = ulc_benches.select_path(KEYS, first)
    steps = changes(path)
    assert path[0] == first and len(path) == 13
    assert sorted(steps) == sorted(itertools.permutations(KEYS, 2))  # all 12, each once, no self-change


def select_keys(u, vectors):
    selects = u.tables.selects
    return ["".join("1" if state[pin] > 0 else "0" for pin in selects) for state in vectors]


def test_stress_select_runs_make_every_ordered_change_once(monkeypatch, tmp_path):
    u = ulc_setup(monkeypatch, tmp_path)
    runs = ulc_benches.stress_runs(u)
    for name in ("select_vin_low", "select_vin_high"):
        keys = select_keys(u, runs[name])
        steps = [step for step in changes(keys) if step[0] != step[1]]
        assert sorted(steps) == sorted(itertools.permutations(KEYS, 2)), name
        assert keys[0] == "10" and runs[name][0]["VIN"] == 0.0  # the operating point is taken in up mode
    assert {state["VIN"] for state in runs["select_vin_high"][1:]} == {3.3}


def test_down_entry_leaves_vout_at_vddh_before_each_route(monkeypatch, tmp_path):
    u = ulc_setup(monkeypatch, tmp_path)
    vectors = ulc_benches.stress_runs(u)["down_entry"]
    keys = select_keys(u, vectors)
    routes = []
    for k, key in enumerate(keys):
        if key == "10" and vectors[k]["VIN"] == 1.2:  # VOUT charged to VDDH by up mode
            route = [keys[k + 1]]
            assert route[0] == "10" and vectors[k + 1]["VIN"] == 3.3
            j = k + 2
            while keys[j] != "01":
                route.append(keys[j])
                j += 1
            assert [state["VIN"] for state in vectors[j:j + 3]] == [3.3, 0.0, 3.3]
            routes.append(route[1:] + ["01"])
    assert routes == [["01"], ["00", "01"], ["11", "01"]]


def test_light_run_toggles_vin_in_down_mode_with_10f_on_vout(monkeypatch, tmp_path):
    u = ulc_setup(monkeypatch, tmp_path)
    vectors = ulc_benches.light_runs(u)["down_light"]
    assert set(select_keys(u, vectors)) == {"01"}
    assert [state["VIN"] for state in vectors] == [0.0, 3.3, 0.0, 3.3, 0.0]
    seen = []

    def fake_run(args, **_):
        seen.append(args)
        return subprocess.CompletedProcess(args, 0, "lv_max_v = 1.0\nlv_settled_v = 1.0\nlv_thin_devices = 9\n"
                                                    "# worst X1 |Vds| 1.0 V\n", "")

    monkeypatch.setattr(ulc_benches.subprocess, "run", fake_run)
    ulc_benches.overvoltage_run(u, "down_light", vectors, 20.0, 31.0, tmp_path / "header.spice", load=ulc_benches.LIGHT_LOAD)
    ulc_benches.overvoltage_run(u, "held", vectors, 20.0, 31.0, tmp_path / "header.spice")
    loads = [args[args.index("--load") + 1] for args in seen]
    assert loads == ["VOUT=10f", "VOUT=200f"]


def test_ramps_bring_vddh_up_first(monkeypatch, tmp_path):
    u = ulc_setup(monkeypatch, tmp_path)
    runs = ulc_benches.ramp_runs(u)
    assert sorted(runs) == ["ramp_down_up", "ramp_up_down"]
    for name, vectors in runs.items():
        assert all(value == 0.0 for value in vectors[0].values())
        assert (vectors[1]["VDDH"], vectors[1]["VDDL"]) == (3.3, 0.0)
        assert (vectors[2]["VDDH"], vectors[2]["VDDL"]) == (3.3, 1.2)
        assert select_keys(u, vectors)[3:] == (["10", "01"] if name == "ramp_up_down" else ["01", "10"])


def test_schedule_ramps_and_refuses_a_change_into_the_one_before():
    schedule = ulc_benches.Schedule({"VIN": 0.0})
    schedule.set(10.0, {"VIN": 1.2})
    half = benches.ramp_ns() / 2
    assert schedule.sources()["VIN"] == f"pwl(0.0000n 0 {10 - half:.4f}n 0 {10 + half:.4f}n 1.2)"
    schedule.set(10.0 + 2 * half + 0.001, {"VIN": 0.0})
    with pytest.raises(benches.BenchError, match="runs into"):
        schedule.set(10.0 + 4 * half + 0.001, {"VIN": 1.2})


# overlap

T = np.array([0.0, 10.0, 14.998, 15.0, 20.0, 30.0]) * NS
VDDH = np.full(len(T), 3.3)


UP_OFF = np.interp(T, [0, 10 * NS, 20 * NS, 30 * NS], [0.6, 0.6, 0.0, 0.0])  # through 0.3 V at 15 ns
DOWN_ON = np.array([0.0, 0.0, 0.0, 0.6, 0.6, 0.6])  # through 0.3 V at 14.999 ns


def test_no_overlap_is_zero():
    late = np.array([0.0, 0.0, 0.0, 0.0, 0.6, 0.6])  # up off from 15 ns, down on from 17.5 ns
    assert ulc_benches.conduction_s(T, VDDH, [([UP_OFF], []), ([late], [])]) == 0.0


def test_overlap_of_one_picosecond():
    got = ulc_benches.conduction_s(T, VDDH, [([UP_OFF], []), ([DOWN_ON], [])])
    assert got == pytest.approx(1 * PS, abs=1e-18)
    assert ulc_benches.conduction_s(T, VDDH, [([DOWN_ON], []), ([UP_OFF], [])]) == pytest.approx(got, abs=1e-21)


def test_overlap_through_a_low_node():
    upenb = VDDH - UP_OFF  # more than 0.3 V below VDDH until 15 ns
    got = ulc_benches.conduction_s(T, VDDH, [([np.zeros(len(T))], [upenb]), ([DOWN_ON], [])])
    assert got == pytest.approx(1 * PS, abs=1e-18)


@pytest.mark.parametrize("volts, on", [(0.31, True), (0.29, False), (0.30, False)])
def test_conduction_margin(volts, on):
    node = np.full(len(T), volts)
    high = ulc_benches.conduction_s(T, VDDH, [([node], []), ([np.full(len(T), 3.3)], [])])
    low = ulc_benches.conduction_s(T, VDDH, [([np.zeros(len(T))], [VDDH - node]), ([np.full(len(T), 3.3)], [])])
    assert high == low == pytest.approx(30 * NS if on else 0.0, abs=1e-18)


def test_either_driver_inside_a_window():
    drivers = [([UP_OFF], []), ([DOWN_ON], [])]
    assert ulc_benches.conduction_s(T, VDDH, drivers, every=False) == pytest.approx(30 * NS)
    assert ulc_benches.conduction_s(T, VDDH, drivers, every=False, window=(12 * NS, 14 * NS)) == pytest.approx(2 * NS)
    assert ulc_benches.conduction_s(T, VDDH, [([np.zeros(len(T))], [])], every=False) == 0.0


def test_low_nodes_follow_the_momentary_vddh():
    ramp = np.interp(T, [0, 20 * NS], [0.0, 3.3])
    assert ulc_benches.conduction_s(T, ramp, [([], [ramp.copy()])]) == 0.0  # a node that tracks VDDH is off
    lagging = np.interp(T, [0, 20 * NS, 30 * NS], [0.0, 3.3 - 0.6, 3.3 - 0.6])
    assert ulc_benches.conduction_s(T, ramp, [([], [lagging])]) == pytest.approx(20 * NS, rel=1e-9)  # over 0.3 V from 10 ns


@pytest.mark.parametrize("t, drivers, words", [
    (T, [], "no driver"),
    (T, [([], [])], "no node"),
    (T, [([UP_OFF[:-1]], [])], "not as long"),
    (T, [([np.where(T > 12 * NS, np.nan, UP_OFF)], [])], "not finite"),
    (T[::-1], [([UP_OFF], [])], "not rising"),
    (T[:1], [([UP_OFF[:1]], [])], "fewer than 2"),
])
def test_garbled_waveforms_fail(t, drivers, words):
    with pytest.raises(benches.BenchError, match=words):
        ulc_benches.conduction_s(t, VDDH[:len(t)], drivers)


# delays, convert figures and power

def test_td_is_the_worse_mode_whichever_it_is():
    up, down = {"rise": 1.0 * NS, "fall": 2.0 * NS}, {"rise": 3.0 * NS, "fall": 0.5 * NS}
    figures = ulc_benches.delay_figures({"up": {"ramp": up}, "down": {"ramp": down}})
    assert (figures["td_ns"], figures["td_up_ns"], figures["td_down_ns"]) == pytest.approx((3.0, 2.0, 3.0))
    assert (figures["tdr_down_ns"], figures["tdf_up_ns"]) == pytest.approx((3.0, 2.0))
    figures = ulc_benches.delay_figures({"up": {"ramp": down}, "down": {"ramp": up}})
    assert (figures["td_ns"], figures["td_up_ns"], figures["td_down_ns"]) == pytest.approx((3.0, 3.0, 2.0))


@pytest.mark.parametrize("slow", ["ramp", "ulc", "lsup"])
def test_td_is_the_worst_drive_whichever_it_is(slow):
    """Each drive in turn has the slowest edge, a rise in one order and a fall in the other."""
    for edge in ("rise", "fall"):
        drives = {name: {"rise": 1.0 * NS, "fall": 1.5 * NS} for name in ("ramp", "ulc", "lsup")}
        drives[slow] = {**drives[slow], edge: 2.5 * NS}
        figures = ulc_benches.delay_figures({"up": {"ramp": {"rise": 1.2 * NS, "fall": 1.1 * NS}}, "down": drives})
        assert (figures["td_ns"], figures["td_down_ns"], figures["td_up_ns"]) == pytest.approx((2.5, 2.5, 1.2))
        tail = "" if slow == "ramp" else f"_{slow}"
        assert figures[f"td{edge[0]}_down{tail}_ns"] == pytest.approx(2.5)
        assert figures["tdr_down_ns" if slow != "ramp" else "tdr_down_ulc_ns"] == pytest.approx(1.0)


def test_drives_of_each_mode(monkeypatch, tmp_path):
    """At 45 fF hu_ulc_1's up mode takes VIN from the ramp and from the cell in down mode, and down
    mode also from hu_lsup_1, whose Y is at VDDH levels; at other loads and under --drive ramp the
    ramp alone drives it."""
    u = ulc_setup(monkeypatch, tmp_path, bench="loads")
    assert ulc_benches.drives(u, "up") == ["ramp", "ulc"]
    assert ulc_benches.drives(u, "down") == ["ramp", "ulc", "lsup"]
    u.drive = "ramp"
    assert ulc_benches.drives(u, "down") == ["ramp"]
    u.drive, u.cload = "all", "10f"
    assert ulc_benches.drives(u, "down") == ["ramp"]
    u.drive = "fast"
    with pytest.raises(benches.BenchError, match="all or ramp"):
        ulc_benches.drives(u, "up")


def test_the_other_mode_drives_vin_from_its_vout(monkeypatch, tmp_path):
    u = ulc_setup(monkeypatch, tmp_path, bench="loads")
    drive = ulc_benches.driver(u, "up", "ulc", 16.0, 36.0)
    assert drive.lines == ["xdrv drv_vin drv_s1 drv_s0 vin vddl vddh vss hu_ulc_1"]
    # the down key is S1 = 0, S0 = 1 at VDDL; the driver's VIN pulses at down mode's input level, VDDH
    assert (drive.sources["drv_s1"], drive.sources["drv_s0"]) == ("dc 0", "dc 1.2")
    assert " 3.3 " in drive.sources["drv_vin"] and drive.sources["drv_vin"].startswith("pwl(0.0000n 0 ")
    assert drive.state["xdrv.dnn2"].level == pytest.approx(3.3) and drive.state["xdrv.upn2"].level == 0.0


def test_the_up_converter_comes_from_the_driver_netlist(monkeypatch, tmp_path):
    u = ulc_setup(monkeypatch, tmp_path, bench="loads")
    u.driver_netlist = CASES / "pull_lsup.spice"
    drive = ulc_benches.driver(u, "down", "lsup", 16.0, 36.0)
    assert drive.lines[0] == f'.include "{(CASES / "pull_lsup.spice").resolve()}"'
    assert drive.lines[1] == "xdrv drv_a vin vddl vddh vss hu_lsup_1" and drive.state == {}
    assert " 1.2 " in drive.sources["drv_a"]  # A at VDDL levels


@pytest.mark.parametrize("given, words", [(None, "no netlist holding it"), ("missing.spice", "no netlist holding it"),
                                          ("pull_models.spice", "nor")])
def test_an_up_converter_that_no_netlist_holds_fails(monkeypatch, tmp_path, given, words):
    u = ulc_setup(monkeypatch, tmp_path, bench="loads")
    u.driver_netlist = None if given is None else CASES / given
    with pytest.raises(benches.BenchError, match=words):
        ulc_benches.driver(u, "down", "lsup", 16.0, 36.0)


def test_a_garbled_up_converter_fails(tmp_path):
    found = run("loads", "--cell", "hu_ulc_1", "--corner", "tt", "--netlist", str(CASES / "pull_models.spice"),
                "--subckt", "model_ulc_pull", "--cload", "45f", "--dir", str(tmp_path),
                "--driver-netlist", str(CASES / "garbled.spice"))
    assert found.returncode == 1 and "loads_down_lsup" in found.stderr and "td_ns" not in found.stdout


def edge_waves(shape):
    """VIN 0 to 3.3 V at 10 ns and back at 30 ns: straight ramps of the benches' slew, or single
    time constants of 0.2 ns up and 0.4 ns down; 40 ns in 1 ps steps."""
    t = np.arange(0, 40001) * PS
    if shape == "ramp":
        ramp = benches.ramp_ns()
        v = np.interp(t, np.array([0, 10 - ramp / 2, 10 + ramp / 2, 30 - ramp / 2, 30 + ramp / 2, 40]) * NS,
                      [0, 0, 3.3, 3.3, 0, 0])
    else:
        rise, fall = np.clip(t - 10 * NS, 0, None), np.clip(t - 30 * NS, 0, None)
        v = np.where(t < 30 * NS, 3.3 * (1 - np.exp(-rise / (0.2 * NS))), 3.3 * np.exp(-fall / (0.4 * NS)))
    return {"time": t, "v(vin)": v}


def test_vin_slews_against_a_hand_calculation():
    """A straight ramp's 20-80 % time is the benches' slew; a time constant's is tau * ln 4."""
    ramp = ulc_benches.vin_slews("ramp", edge_waves("ramp"), "v(vin)", 3.3, 30.0, 40.0)
    assert ramp["rise"] / NS == pytest.approx(benches.SLEW_NS, abs=0.002)
    assert ramp["fall"] / NS == pytest.approx(benches.SLEW_NS, abs=0.002)
    tails = ulc_benches.vin_slews("rc", edge_waves("rc"), "v(vin)", 3.3, 30.0, 40.0)
    assert tails["rise"] / NS == pytest.approx(0.2 * math.log(4), abs=0.002)
    assert tails["fall"] / NS == pytest.approx(0.4 * math.log(4), abs=0.002)


def test_a_vin_that_never_reaches_80_percent_fails():
    waves = edge_waves("rc")
    waves["v(vin)"] = np.minimum(waves["v(vin)"], 0.7 * 3.3)
    with pytest.raises(benches.BenchError, match="VIN's edge"):
        ulc_benches.vin_slews("rc", waves, "v(vin)", 3.3, 30.0, 40.0)


def pulse_waves(out_high, delay_ns):
    """VIN 0 to 1.2 V at 10 ns and back at 30 ns (100 ps ramps); VOUT follows after delay_ns,
    from 0 to out_high; 40 ns in 1 ps steps."""
    t = np.arange(0, 40001) * PS
    ramp = benches.ramp_ns()
    v_in = np.interp(t, np.array([0, 10 - ramp / 2, 10 + ramp / 2, 30 - ramp / 2, 30 + ramp / 2, 40]) * NS,
                     [0, 0, 1.2, 1.2, 0, 0])
    v_out = np.interp(t, np.array([0, 10 + delay_ns - 0.05, 10 + delay_ns + 0.05, 30 + delay_ns - 0.05,
                                   30 + delay_ns + 0.05, 40]) * NS, [0, 0, out_high, out_high, 0, 0])
    probes = ["v(vin)", "v(vout)"]
    return {"time": t, probes[0]: v_in, probes[1]: v_out}, probes


def test_pulse_delays_and_levels(monkeypatch):
    monkeypatch.setattr(benches, "NOTES", [])
    waves, probes = pulse_waves(3.3, 1.5)
    edges, high, low = ulc_benches.pulse_figures("up mode", waves, probes, 1.2, 3.3, 10.0, 30.0, 40.0)
    assert edges["rise"] == pytest.approx(1.5 * NS, abs=2 * PS) and edges["fall"] == pytest.approx(1.5 * NS, abs=2 * PS)
    assert (high, low) == pytest.approx((3.3, 0.0))
    assert benches.NOTES == []


def test_an_output_stuck_at_the_wrong_rail_gives_levels_and_no_delay(monkeypatch):
    """S0 and S1 exchanged: the 'up' key selects down mode and VOUT swings to VDDL only, which
    never crosses half of VDDH. The levels still come out, 64 % short; the delay does not."""
    monkeypatch.setattr(benches, "NOTES", [])
    waves, probes = pulse_waves(1.2, 1.0)
    edges, high, low = ulc_benches.pulse_figures("up mode", waves, probes, 1.2, 3.3, 10.0, 30.0, 40.0)
    assert edges is None and (high, low) == pytest.approx((1.2, 0.0))
    assert benches.level_error(high, low, 3.3) == pytest.approx(63.64, abs=0.01)
    assert len(benches.NOTES) == 1 and benches.NOTES[0].startswith("up mode: no delay: the output makes no rise")


def test_an_output_that_moves_before_its_input_gives_no_delay(monkeypatch):
    monkeypatch.setattr(benches, "NOTES", [])
    waves, probes = pulse_waves(3.3, -0.03)
    edges, _, _ = ulc_benches.pulse_figures("down mode", waves, probes, 1.2, 3.3, 10.0, 30.0, 40.0)
    assert edges is None and "before the input" in benches.NOTES[0]


def test_a_driven_vin_with_no_edge_gives_levels_and_no_delay(monkeypatch):
    """A driver stuck low (the fault s0_s1_swap turns the driving cell's mode too): VIN never
    crosses half its supply, so the run gives no delay and a note, and VOUT's levels still come out."""
    monkeypatch.setattr(benches, "NOTES", [])
    waves, probes = pulse_waves(3.3, 1.5)
    waves[probes[0]] = np.zeros_like(waves[probes[0]])
    edges, high, low = ulc_benches.pulse_figures("up mode, VIN from the cell", waves, probes, 1.2, 3.3, 10.0, 30.0, 40.0)
    assert edges is None and (high, low) == pytest.approx((3.3, 0.0))
    assert benches.NOTES[0].startswith("up mode, VIN from the cell: no delay")


def test_a_pulse_with_a_missing_probe_fails(monkeypatch):
    waves, probes = pulse_waves(3.3, 1.5)
    del waves[probes[1]]
    with pytest.raises(KeyError):
        ulc_benches.pulse_figures("up mode", waves, probes, 1.2, 3.3, 10.0, 30.0, 40.0)


def test_min_convert_is_the_worse_mode_and_nan_when_one_never_converts():
    assert ulc_benches.worse_convert({"up": 0.9, "down": 0.8}) == 0.9
    assert ulc_benches.worse_convert({"up": 0.8, "down": 0.9}) == 0.9
    assert math.isnan(ulc_benches.worse_convert({"up": 0.8, "down": math.nan}))
    assert math.isnan(ulc_benches.worse_convert({"up": math.nan, "down": 0.8}))
    with pytest.raises(benches.BenchError):
        ulc_benches.worse_convert({})


def test_mean_power_of_hand_currents():
    t = np.linspace(0, 40 * NS, 401)
    vddl = np.full(len(t), -1e-6)  # 1 uA drawn from VDDL throughout
    vddh = np.where((t > 10 * NS) & (t <= 20 * NS), -2e-6, 0.0)  # 2 uA from VDDH for 10 ns
    got = ulc_benches.mean_power(t, [(1.2, vddl), (3.3, vddh)], 0.0, 40 * NS)
    assert got == pytest.approx(1.2e-6 + 3.3 * 2e-6 * 10 / 40, rel=2e-3)
    assert ulc_benches.mean_power(t, [(1.2, vddl)], 5 * NS, 7 * NS) == pytest.approx(1.2e-6)
    with pytest.raises(benches.BenchError, match="outside the run"):
        ulc_benches.mean_power(t, [(1.2, vddl)], 0.0, 40 * NS * (1 + 1e-9))
    with pytest.raises(benches.BenchError, match="not as long"):
        ulc_benches.mean_power(t, [(1.2, vddl[:-1])], 0.0, 40 * NS)
    with pytest.raises(benches.BenchError, match="no current"):
        ulc_benches.mean_power(t, [], 0.0, 40 * NS)


def test_toggle_energy_of_hand_currents():
    """Pulse at 10 ns, fall at 30 ns, stop at 50 ns: 10 uA for 1 ns from VDDH after each edge over a
    standing 1 uA, and a standing 2 uA from VDDL. 20 fC at 3.3 V, the standing currents excluded."""
    t = np.arange(0, 50001) * PS
    after = ((t > 10.2 * NS) & (t < 11.2 * NS)) | ((t > 30.2 * NS) & (t < 31.2 * NS))
    waves = {"time": t, "i(v_vddh)": np.where(after, -11e-6, -1e-6), "i(v_vddl)": np.full(len(t), -2e-6)}
    got = benches.toggle_energy(waves, {"VDDL": 1.2, "VDDH": 3.3}, 10.0, 30.0, 50.0)
    assert got == pytest.approx(3.3 * 20e-15, rel=1e-3)
    only_vddl = {**waves, "i(v_vddh)": waves["i(v_vddl)"], "i(v_vddl)": waves["i(v_vddh)"]}
    assert benches.toggle_energy(only_vddl, {"VDDL": 1.2, "VDDH": 3.3}, 10.0, 30.0, 50.0) == pytest.approx(1.2 * 20e-15, rel=1e-3)


def test_toggle_energy_of_a_short_or_incomplete_run_fails():
    t = np.arange(0, 40001) * PS
    waves = {"time": t, "i(v_vddh)": np.zeros(len(t)), "i(v_vddl)": np.zeros(len(t))}
    with pytest.raises(measure.MeasureError, match="outside the run"):
        benches.toggle_energy(waves, {"VDDL": 1.2, "VDDH": 3.3}, 10.0, 30.0, 50.0)
    del waves["i(v_vddl)"]
    with pytest.raises(KeyError):
        benches.toggle_energy(waves, {"VDDL": 1.2, "VDDH": 3.3}, 10.0, 30.0, 39.0)


def test_loads_on_a_stand_in_with_hand_figures(tmp_path):
    """model_ulc_pull: VOUT pulled up through 10 kohm and down through 20 kohm into 45 fF, to VDDH in
    up mode and to VDDL in down mode; the supply delivers the load's C*V^2 on each pulse."""
    found = run("loads", "--cell", "hu_ulc_1", "--corner", "tt", "--netlist", str(CASES / "pull_models.spice"),
                "--subckt", "model_ulc_pull", "--cload", "45f", "--dir", str(tmp_path),
                "--driver-netlist", str(CASES / "pull_lsup.spice"))
    assert found.returncode == 0, found.stderr
    values = benches.read_figures(found.stdout)
    assert values["e_toggle_up_fj"] == pytest.approx(45e-15 * 3.3 ** 2 / 1e-15, rel=0.01)
    assert values["e_toggle_down_fj"] == pytest.approx(45e-15 * 1.2 ** 2 / 1e-15, rel=0.01)
    # the stand-in switches at half of VIN's swing, so each drive gives the same Td
    for mode, drive in (("up", ""), ("up", "_ulc"), ("down", ""), ("down", "_ulc"), ("down", "_lsup")):
        assert values[f"tdr_{mode}{drive}_ns"] == pytest.approx(0.45 * math.log(2), abs=0.005), (mode, drive)
        assert values[f"tdf_{mode}{drive}_ns"] == pytest.approx(0.90 * math.log(2), abs=0.005), (mode, drive)
    # VIN's edges: the ramp's slew; the stand-in's own VOUT, which no capacitance slows; and
    # pull_lsup.spice's time constants of 0.2 and 0.4 ns
    for mode in ("up", "down"):
        assert values[f"vin_slewr_{mode}_ramp_ns"] == pytest.approx(benches.SLEW_NS, abs=0.002)
        assert values[f"vin_slewf_{mode}_ulc_ns"] < 0.01
    assert values["vin_slewr_down_lsup_ns"] == pytest.approx(0.2 * math.log(4), abs=0.01)
    assert values["vin_slewf_down_lsup_ns"] == pytest.approx(0.4 * math.log(4), abs=0.01)


def test_loads_energy_against_the_power_bench(tmp_path):
    """A second simulation on netlist/hu_ulc_1.spice at tt: the power bench's mean power at 45 fF
    times its toggle period is one VIN rise and fall with the leakage of a period added, which is
    under 15 fJ there (0.22 uA at most from VDDH over 20 ns), so it must exceed the loads bench's
    energy per toggle by no more than 4 %."""
    figures = {}
    for bench in ("loads", "power"):
        found = run(bench, "--cell", "hu_ulc_1", "--corner", "tt", "--netlist", str(NETLIST), "--cload", "45f",
                    "--dir", str(tmp_path / bench), "--drive", "ramp")
        assert found.returncode == 0, found.stderr
        figures.update(benches.read_figures(found.stdout))
    for mode in ("up", "down"):
        period_fj = figures[f"p45_{mode}_uw"] * 1e-6 * ulc_benches.TOGGLE_PERIOD_NS * 1e-9 / 1e-15
        assert 0 <= period_fj - figures[f"e_toggle_{mode}_fj"] <= 0.04 * figures[f"e_toggle_{mode}_fj"], mode
    assert figures["e_toggle_up_fj"] > 1.5 * figures["e_toggle_down_fj"]  # unequal modes, so a swap would show


# pins.toml tables

def tables_from(monkeypatch, tmp_path, text):
    folder = tmp_path / "cells" / "hu_ulc_1"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "pins.toml").write_text(text)
    monkeypatch.setattr(benches, "REPO", tmp_path)
    return ulc_benches.ulc_tables("hu_ulc_1")


def test_the_cells_tables():
    tables = ulc_benches.ulc_tables("hu_ulc_1")
    assert (tables.inp, tables.out, tables.selects) == ("VIN", "VOUT", ["S1", "S0"])
    assert tables.key("up") == "10" and tables.key("down") == "01" and tables.keys("block") == ["00", "11"]
    assert tables.drivers["up"] == ulc_benches.Driver(["UPEN"], ["UPENB"], "UPN2", "UPN1")
    assert tables.converters == {"up": ("U2", "U1"), "down": ("D2", "D1")}
    assert ulc_benches.ulc_tables("hu_lsup_1") is None


@pytest.mark.parametrize("old, new, words", [
    ('"11" = "block"\n', "", "keys each of"),
    ('"11" = "block"', '"1x" = "block"', "keys each of"),
    ('"01" = "down"', '"01" = "sideways"', "'sideways' is none of"),
    ('"01" = "down"', '"01" = "up"', "no key for down"),
    ('"00" = "block"\n"10" = "up"\n"01" = "down"\n"11" = "block"', '"00" = "up"\n"10" = "up"\n"01" = "down"\n"11" = "down"',
     "no key for block"),
    ("[mode.up]", "[notmode.up]", "no table [mode.up]"),
    ('input_supply = "VDDL"', 'input_supply = "VDDX"', "[mode.up] needs"),
    ('latch_on = "UPN2"\n', "", "[driver.up] needs"),
    ('high = ["DNEN"]', 'high = "DNEN"', "[driver.down] needs"),
    ('high = ["DNEN"]', 'high = []', "[driver.down] names no node"),
    ('high = ["UPEN"]', 'high = ["UP EN"]', "[driver.up] needs"),
    ("[driver.down]", "[driver.sideways]", "[driver.sideways] is none of"),
    ('function = "VIN"', 'function = "VDDL"', "function 'VDDL' is none of the input pins"),
    ('[select]', '[select\n', "pins.toml"),
    ("[converter.down]", "[converter.sideways]", "[converter.sideways] is none of"),
    ('follows = "U2"\n', "", "[converter.up] needs"),
    ('inverts = "D1"', 'inverts = "D 1"', "[converter.down] needs"),
    ('inverts = "D1"', 'inverts = "D1"\nfollow = "D2"', "has the key follow"),
    ("[converter.up]", "[convertor.up]", "no table [converter.up]"),
])
def test_garbled_tables_fail(monkeypatch, tmp_path, old, new, words):
    assert old in PINS
    with pytest.raises(benches.BenchError, match=words.replace("[", r"\[").replace("]", r"\]")):
        tables_from(monkeypatch, tmp_path, PINS.replace(old, new, 1))


def test_missing_pins_fail(monkeypatch, tmp_path):
    with pytest.raises(benches.BenchError, match="no cells/hu_ulc_1/pins.toml"):
        tables_from(monkeypatch, tmp_path, None)


def test_a_ulc_bench_on_a_one_input_cell_fails(tmp_path):
    found = run("modes", "--cell", "hu_lsup_1", "--netlist", str(CASES / "model_cells.spice"), "--subckt", "model_rc",
                "--dir", str(tmp_path))
    assert found.returncode == 1 and "[select] table" in found.stderr and " = " not in found.stdout


def settled_waves(levels):
    t = np.linspace(0, 10 * NS, 101)
    return {"time": t, **{f"v(xdut.{node})": np.full_like(t, volts) for node, volts in levels.items()}}


@pytest.mark.parametrize("levels, drive", [
    ({"upen": 0.2, "upenb": 3.25, "dnen": 0.0}, 0.2),      # a high node the furthest
    ({"upen": 0.05, "upenb": 3.1, "dnen": 0.0}, 0.2),      # a low node the furthest
    ({"upen": 0.0, "upenb": 3.3, "dnen": 0.31}, 0.31),     # just past the conduction margin
])
def test_block_drive_takes_the_node_furthest_from_off(monkeypatch, tmp_path, levels, drive):
    u = ulc_setup(monkeypatch, tmp_path)
    probe = {node: f"v(xdut.{node.lower()})" for node in ("UPEN", "UPENB", "DNEN")}
    assert ulc_benches.block_drive(u, settled_waves(levels), probe, 10.0) == pytest.approx(drive, abs=1e-9)


def test_block_drive_with_a_missing_probe_fails(monkeypatch, tmp_path):
    u = ulc_setup(monkeypatch, tmp_path)
    probe = {node: f"v(xdut.{node.lower()})" for node in ("UPEN", "UPENB", "DNEN")}
    with pytest.raises(KeyError):
        ulc_benches.block_drive(u, settled_waves({"upen": 0.0, "upenb": 3.3}), probe, 10.0)


# netlists

RENAMED = CASES / "hu_ulc_1_renamed_enable.spice"


def test_missing_internal_node_fails(tmp_path):
    found = run("modes", "--cell", "hu_ulc_1", "--netlist", str(RENAMED), "--dir", str(tmp_path))
    assert found.returncode == 1 and "has no node UPENB" in found.stderr and " = " not in found.stdout
    assert not list(tmp_path.glob("*/*.cir"))


def test_leaning_widens_exactly_the_latch_pmos(monkeypatch, tmp_path):
    u = ulc_setup(monkeypatch, tmp_path)
    original = NETLIST.read_text().splitlines()
    for which, names in (("on", {"XMPUB", "XMPDB"}), ("off", {"XMPUA", "XMPDA"})):
        lines = ulc_benches.lean_netlist(u, which, tmp_path / f"{which}.spice").read_text().splitlines()
        assert lines[0].startswith("* ")
        changed = set(lines[1:]) - set(original[1:])
        assert {line.split()[0] for line in changed} == names and len(lines) == len(original)
        assert all(" w=0.315u " in line for line in changed)


def test_leaning_with_no_latch_device_fails(monkeypatch, tmp_path):
    u = ulc_setup(monkeypatch, tmp_path)
    u.tables.drivers["down"].latch_on = "NOSUCH"
    with pytest.raises(benches.BenchError, match="no sg13_hv_pmos .* nosuch"):
        ulc_benches.lean_netlist(u, "on", tmp_path / "on.spice")
    assert not (tmp_path / "on.spice").exists()


def test_a_down_mode_that_never_converts_fails(tmp_path):
    found = run("vin", "--cell", "hu_ulc_1", "--corner", "tt", "--netlist", str(CASES / "hu_ulc_1_no_down_switch.spice"),
                "--dir", str(tmp_path))
    values = benches.read_figures(found.stdout)
    assert found.returncode == 1
    assert math.isnan(values["min_convert_v"]) and math.isnan(values["min_convert_down_v"])
    assert values["min_convert_up_v"] == pytest.approx(0.9)
    assert found.stderr.count("\n") == 1 and "down mode the top step (3.3 V) does not convert" in found.stderr


# latch guesses

VOLTS = {"VDDL": 1.08, "VDDH": 3.0, "VSS": 0.0}


@pytest.mark.parametrize("key, vin, upn2, dnn2, u2, d2", [
    ("10", 0, 3.0, 0.0, 0.0, 0.0), ("01", 0, 0.0, 3.0, 0.0, 0.0), ("10", 1, 3.0, 0.0, 3.0, 1.08),
    ("01", 1, 0.0, 3.0, 3.0, 1.08), ("00", 0, 0.0, 0.0, 0.0, 0.0), ("11", 1, 0.0, 0.0, 3.0, 1.08)])
def test_latch_levels_follow_the_select_key_and_vin(key, vin, upn2, dnn2, u2, d2):
    tables = ulc_benches.ulc_tables("hu_ulc_1")
    found = ulc_benches.latch_levels(tables, VOLTS, VOLTS, key, vin)
    levels = {node: latch.level for node, latch in found.items()}
    assert levels == {"UPN2": upn2, "UPN1": 3.0 - upn2, "DNN2": dnn2, "DNN1": 3.0 - dnn2,
                      "U2": u2, "U1": 3.0 - u2, "D2": d2, "D1": 1.08 - d2}
    supply = {node: 1.08 if node.startswith("D") and node[1].isdigit() else 3.0 for node in found}
    assert {node: latch.other for node, latch in found.items()} == {node: supply[node] - level for node, level in levels.items()}
    assert {node: round(latch.within, 6) for node, latch in found.items()} == {
        **{node: 0.3 for node in ("UPN2", "UPN1", "DNN2", "DNN1", "U2", "U1")}, "D2": 0.108, "D1": 0.108}


@pytest.mark.parametrize("key, vin", [("1x", 0), ("10", 2), ("", 0)])
def test_latch_levels_of_no_state_fail(key, vin):
    with pytest.raises(benches.BenchError, match="no latch state"):
        ulc_benches.latch_levels(ulc_benches.ulc_tables("hu_ulc_1"), VOLTS, VOLTS, key, vin)


def test_run_state_reads_time_zero_from_the_sources(monkeypatch, tmp_path):
    u = ulc_setup(monkeypatch, tmp_path)
    schedule = ulc_benches.start(u)
    schedule.set(ulc_benches.START_NS, ulc_benches.select_levels(u, "01"))
    state = ulc_benches.run_state(u, schedule.sources())  # up mode at time 0, whatever comes later
    assert state["xdut.upn2"].level == 3.3 and state["xdut.dnn2"].level == 0.0 and state["xdut.u1"].level == 3.3
    down = ulc_benches.Schedule({"VIN": 3.3, "S1": 0.0, "S0": 1.2}).sources()
    state = ulc_benches.run_state(u, down)
    assert state["xdut.upn2"].level == 0.0 and state["xdut.dnn2"].level == 3.3 and state["xdut.u2"].level == 3.3
    assert state["xdut.d2"].level == 1.2 and state["xdut.d2"].other == 0.0


def test_run_state_with_the_supplies_at_zero_puts_every_latch_node_at_zero(monkeypatch, tmp_path):
    u = ulc_setup(monkeypatch, tmp_path)
    vectors = ulc_benches.ramp_runs(u)["ramp_up_down"]
    sources = {pin: f"pwl({overvoltage.pwl([state[pin] for state in vectors], 1e-5, 1e-6)})" for pin in vectors[0]}
    state = ulc_benches.run_state(u, sources)
    assert {latch.level for latch in state.values()} == {latch.other for latch in state.values()} == {0.0}
    assert {round(latch.within, 6) for latch in state.values()} == {0.33, 0.12}  # the corner's supplies, not time 0's


@pytest.mark.parametrize("text", ["dc 0", "pwl(1n 0 2n 1)", "pwl(0n x)", "sin(0 1 1e6)"])
def test_a_source_that_gives_no_level_at_time_zero_fails(monkeypatch, tmp_path, text):
    u = ulc_setup(monkeypatch, tmp_path)
    sources = ulc_benches.start(u).sources() | {"VIN": text}
    with pytest.raises(benches.BenchError, match="does not start with a pwl point at time 0"):
        ulc_benches.run_state(u, sources)
