"""huvox.benches: the input-amplitude steps, the convert-from figure in every order of
outcomes, loads, port maps, and netlists that must fail; a floating gate raises the static
current and is reported as such (design review R3)."""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from huvox import benches, measure, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "benches"


def test_amplitudes_step_to_the_supply():
    assert benches.amplitudes(1.2) == [round(0.1 * k, 3) for k in range(1, 13)]
    steps = benches.amplitudes(1.08)
    assert steps[-2:] == [1.0, 1.08] and len(steps) == 11


def test_convert_from_is_the_lowest_step_of_an_unbroken_top_run():
    steps = [0.7, 0.8, 0.9, 1.0]
    assert benches.convert_from(steps, [False, False, True, True]) == 0.9
    assert benches.convert_from(steps, [True, False, True, True]) == 0.9  # a lone low success does not count
    assert benches.convert_from(steps, [True, True, True, True]) == 0.7
    assert math.isnan(benches.convert_from(steps, [True, True, True, False]))  # the top step must convert
    assert benches.convert_from(steps[::-1], [True, True, False, False]) == 0.9  # the order given does not matter


def test_level_error_is_the_worse_side_in_both_orders():
    assert benches.level_error(3.0, 0.1, 3.3) == pytest.approx(0.3 / 3.3 * 100)  # the high side is worse
    assert benches.level_error(3.2, 0.3, 3.3) == pytest.approx(0.3 / 3.3 * 100)  # the low side is worse
    assert benches.level_error(3.3, 0.0, 3.3) == 0


def test_loads_are_read_with_their_prefix():
    assert benches.farads("45f") == pytest.approx(45e-15)
    assert benches.farads("0.2p") == pytest.approx(0.2e-12)
    with pytest.raises(benches.BenchError):
        benches.farads("lots")


def run(*args):
    return subprocess.run([sys.executable, "-m", "huvox.benches", *args], cwd=ROOT, capture_output=True, text=True,
                          env=benches.outside_signoff(), timeout=600)


def test_missing_and_garbled_netlists_fail(tmp_path):
    found = run("static", "--cell", "hu_lsup_1", "--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path))
    assert found.returncode == 1 and "no netlist" in found.stderr and " = " not in found.stdout
    found = run("static", "--cell", "hu_lsup_1", "--netlist", str(CASES / "garbled.spice"), "--dir", str(tmp_path))
    assert found.returncode == 1 and " = " not in found.stdout


def test_port_map_onto_a_port_the_subckt_lacks_fails(tmp_path):
    found = run("static", "--cell", "hu_lsup_1", "--netlist", str(CASES / "garbled.spice"), "--ports", "A=nokit_in",
                "--dir", str(tmp_path))
    assert found.returncode == 1 and "no port nokit_in" in found.stderr


def test_unknown_corner_and_missing_load_fail(tmp_path):
    found = run("static", "--cell", "hu_lsup_1", "--corner", "nokit", "--dir", str(tmp_path))
    assert found.returncode == 1 and "no corner" in found.stderr
    found = run("loads", "--cell", "hu_lsup_1", "--dir", str(tmp_path), "--netlist", str(CASES / "hu_lsup_1_floating_gate.spice"))
    assert found.returncode == 1 and "needs a load" in found.stderr


figures = benches.read_figures


@pytest.mark.parametrize("bench", ["loads", "vin", "stress"])
def test_floating_gate_fails_loads_vin_and_stress(tmp_path, bench):
    found = run(bench, "--cell", "hu_lsup_1", "--corner", "tt", "--netlist", str(CASES / "hu_lsup_1_floating_gate.spice"),
                "--cload", "45f", "--dir", str(tmp_path))
    assert found.returncode == 1 and " = " not in found.stdout
    assert "transient fallback" in found.stderr and "n.xdut.x13." in found.stderr


def test_floating_gate_raises_the_static_current_and_says_so(tmp_path):
    found = run("static", "--cell", "hu_lsup_1", "--corner", "tt", "--netlist", str(CASES / "hu_lsup_1_floating_gate.spice"),
                "--dir", str(tmp_path))
    assert found.returncode == 0, found.stderr
    values = figures(found.stdout)
    assert values["iddq_ua"] > 1.0 and values["op_fallback"] == 1
    assert "# static: n.xdut.x13.nsg13_hv_pmos#gp (any node: its current is the static figure)" in found.stdout


MODELS = CASES / "model_cells.spice"


def test_loads_on_a_model_with_hand_figures(tmp_path):
    found = run("loads", "--cell", "hu_lsup_1", "--corner", "tt", "--netlist", str(MODELS), "--subckt", "model_rc",
                "--cload", "45f", "--dir", str(tmp_path))
    assert found.returncode == 0, found.stderr
    values = figures(found.stdout)
    tau = 10e3 * 45e-15 / 1e-9  # ns
    assert values["tdr_ns"] == pytest.approx(tau * math.log(2.64 / (2.64 - 1.65)), abs=0.005)
    assert values["tdf_ns"] == pytest.approx(tau * math.log(2.64 / 1.65), abs=0.005)
    assert values["td_ns"] == values["tdr_ns"]
    assert values["level_err_pct"] == pytest.approx(20.0, abs=0.05)
    assert abs(values["e_toggle_fj"]) < 1  # the switch draws nothing from the supplies


def test_static_on_a_model_with_hand_figures(tmp_path):
    found = run("static", "--cell", "hu_lsup_1", "--corner", "tt", "--netlist", str(MODELS), "--subckt", "model_rc",
                "--dir", str(tmp_path))
    assert found.returncode == 0, found.stderr
    values = figures(found.stdout)
    assert values["iddq_vddh_hi_ua"] == pytest.approx(3.3, rel=1e-3)
    assert values["iddq_vddl_lo_ua"] == pytest.approx(1.0, rel=1e-3)
    assert values["iddq_ua"] == pytest.approx(3.3, rel=1e-3)


def test_vin_on_a_model_with_hand_figures(tmp_path):
    found = run("vin", "--cell", "hu_lsup_1", "--corner", "tt", "--netlist", str(MODELS), "--subckt", "model_vin",
                "--dir", str(tmp_path))
    assert found.returncode == 0, found.stderr
    values = figures(found.stdout)
    assert values["min_convert_v"] == pytest.approx(0.9)
    assert values["level_err_pct"] == pytest.approx(50.0, abs=0.5)
    assert values["vin_steps"] == 12


# ---- port maps with one supply on several subckt ports (the kit's sg13g2_LevelDown: vss, iovss) --

GROUNDS = CASES / "two_grounds.spice"
TWO_GROUNDS = "A=A,Y=Y,VDDL=VDDL,VDDH=VDDH,VSS=VSS,VSS=VSS2"


def test_one_supply_on_two_subckt_ports_wires_both(tmp_path):
    found = run("static", "--cell", "hu_lsup_1", "--corner", "tt", "--netlist", str(GROUNDS), "--subckt", "two_grounds",
                "--ports", TWO_GROUNDS, "--dir", str(tmp_path))
    assert found.returncode == 0, found.stderr
    values = figures(found.stdout)
    assert "xdut a y vddl vddh vss vss two_grounds" in (tmp_path / "static.cir").read_text()
    assert values["iddq_vddh_lo_ua"] == pytest.approx(3.3, rel=1e-3)  # R1 reaches VSS only through VSS2
    assert values["iddq_vddl_lo_ua"] == pytest.approx(1.0, rel=1e-2)


def test_a_subckt_port_no_pair_names_is_left_on_its_own_node(tmp_path):
    found = run("static", "--cell", "hu_lsup_1", "--corner", "tt", "--netlist", str(GROUNDS), "--subckt", "two_grounds",
                "--dir", str(tmp_path))
    assert found.returncode == 0, found.stderr
    assert "xdut a y vddl vddh vss nc_vss2 two_grounds" in (tmp_path / "static.cir").read_text()
    # R1 ends on nc_vss2, whose only way down is through the thin NMOS's junctions to Y and VDDL
    assert figures(found.stdout)["iddq_vddh_lo_ua"] < 3.0


def test_stress_holds_every_subckt_port_of_a_supply(tmp_path):
    found = run("stress", "--cell", "hu_lsup_1", "--corner", "tt", "--netlist", str(GROUNDS), "--subckt", "two_grounds",
                "--ports", TWO_GROUNDS, "--dir", str(tmp_path))
    assert found.returncode == 0, found.stderr
    deck = (tmp_path / "stress" / "overvoltage.cir").read_text()
    assert "v_vss vss 0 dc 0" in deck and "v_vss2 vss2 0 dc 0" in deck
    values = figures(found.stdout)
    assert values["lv_thin_devices"] == 2 and values["lv_settled_v"] == pytest.approx(1.2, abs=0.02)


@pytest.mark.parametrize("ports, words", [
    ("VSS=VSS=VSS2", "CELLPORT=SUBCKTPORT"),           # two = in one pair
    ("VSS=VSS,VSS", "CELLPORT=SUBCKTPORT"),            # a pair with no =
    ("VSS=VSS,=VSS2", "CELLPORT=SUBCKTPORT"),          # no cell port
    ("VSS=VSS,VSS=", "CELLPORT=SUBCKTPORT"),           # no subckt port
    ("GND=VSS2", "CELLPORT=SUBCKTPORT"),               # a cell port hu_lsup_1 lacks
    ("VSS=VSS,VSS=nokit_gnd", "no port nokit_gnd"),    # a subckt port two_grounds lacks
    ("VSS=VSS,VDDL=VSS", "named for VDDL and again for VSS"),
    ("VSS=VSS,VSS=VSS", "named for VSS and again for VSS"),
    ("A=A,A=VSS2", "A is a signal pin"),
])
def test_garbled_port_maps_fail(tmp_path, ports, words):
    found = run("static", "--cell", "hu_lsup_1", "--corner", "tt", "--netlist", str(GROUNDS), "--subckt", "two_grounds",
                "--ports", ports, "--dir", str(tmp_path))
    assert found.returncode == 1 and words in found.stderr and " = " not in found.stdout
    assert not (tmp_path / "static.cir").exists()


def test_port_map_function():
    order = ["vdd", "vss", "iovdd", "iovss", "pad", "core"]
    names = ["A", "Y", "VDDL", "VDDH", "VSS"]
    got = benches.port_map("A=pad,Y=core,VDDL=vdd,VDDH=iovdd,VSS=vss,VSS=iovss", names, order, "sg13g2_LevelDown")
    assert got == {"A": ["pad"], "Y": ["core"], "VDDL": ["vdd"], "VDDH": ["iovdd"], "VSS": ["vss", "iovss"]}
    with pytest.raises(benches.BenchError, match="has no port VDDL"):
        benches.port_map("A=pad,Y=core,VSS=vss", names, order, "sg13g2_LevelDown")  # VDDL stays on VDDL


# ---- the kit's resistor and diode models, and its substrate --------------------------------------

def test_passive_sections_per_corner():
    from huvox import spice
    corners = spice.corners()
    tt, ss = spice.passive_model_lines(corners["tt"]), spice.passive_model_lines(corners["ss"])
    assert [line.split()[-1] for line in tt] == ["res_typ", "dio_tt"]
    assert [line.split()[-1] for line in ss] == ["res_wcs", "dio_ss"]
    assert all(line.startswith(".lib ") and Path(line.split()[1]).is_file() for line in tt + ss)
    with pytest.raises(spice.SpiceError, match="no resistor and diode sections"):
        spice.passive_model_lines(spice.Corner("nokit", "nokit", 1.2, 3.3, 25))


def fake_kit(tmp_path, files):
    """A kit folder whose MOS model files hold a mos_tt section each, with `files` beside them."""
    models = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    mos = {name: ".LIB mos_tt\n.ENDL mos_tt\n" for name in ("cornerMOSlv.lib", "cornerMOShv.lib")}
    for name, text in (mos | files).items():
        (models / name).write_text(text)
    return {**benches.outside_signoff(), "PDK_ROOT": str(tmp_path / "kit")}


@pytest.mark.parametrize("files, words", [
    ({"cornerDIO.lib": ".LIB dio_tt\n.ENDL dio_tt\n"}, "cornerRES.lib"),
    ({"cornerRES.lib": ".LIB res_typ\n.ENDL res_typ\n"}, "cornerDIO.lib"),
    ({"cornerRES.lib": ".LIB res_bcs\n.ENDL res_bcs\n", "cornerDIO.lib": ".LIB dio_tt\n.ENDL dio_tt\n"},
     "has no section res_typ"),
])
def test_missing_passive_models_fail(tmp_path, files, words):
    found = subprocess.run([sys.executable, "-m", "huvox.benches", "static", "--cell", "hu_lsup_1", "--corner", "tt",
                            "--netlist", str(MODELS), "--subckt", "model_rc", "--passive-models", "--dir", str(tmp_path / "run")],
                           cwd=ROOT, capture_output=True, text=True, env=fake_kit(tmp_path, files), timeout=600)
    assert found.returncode == 1 and words in found.stderr and " = " not in found.stdout


def test_passive_models_and_substrate_are_refused_under_signoff(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    env = {**benches.outside_signoff(), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(MODELS),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDH": "3.3"}
    for flag in (["--passive-models"], ["--substrate", "sub!"]):
        found = subprocess.run([sys.executable, "-m", "huvox.benches", "static", "--cell", "hu_lsup_1", "--subckt", "model_rc",
                                *flag], cwd=ROOT, capture_output=True, text=True, env=env, timeout=600)
        assert found.returncode == 1 and "outside signoff" in found.stderr and " = " not in found.stdout


def test_substrate_lines():
    assert benches.substrate_lines("sub!") == [".global sub!", "v_substrate sub! 0 0"]
    for bad in ("0", "gnd", "sub! vss", "", "a=b"):
        with pytest.raises(benches.BenchError):
            benches.substrate_lines(bad)


# ---- outputs beyond a rail, outputs that move before their input ---------------------------------

WRONG = CASES / "wrong_outputs.spice"


@pytest.mark.parametrize("y_high, y_low", [(1.2 * 1.101, 0.0), (1.2, -1.2 * 0.101), (1.2 * 1.101, -1.2 * 0.05),
                                           (1.2 * 1.05, -1.2 * 0.101)])
def test_level_beyond_a_rail_is_an_error(y_high, y_low):
    assert benches.level_error(y_high, y_low, 1.2) == pytest.approx(10.1)
    assert not benches.converts(y_high, y_low, 1.2)


def test_level_error_beyond_the_rails_in_both_orders():
    assert benches.level_error(3.3 + 0.3, -0.1, 3.3) == pytest.approx(0.3 / 3.3 * 100)  # above the supply is worse
    assert benches.level_error(3.3 + 0.1, -0.3, 3.3) == pytest.approx(0.3 / 3.3 * 100)  # below VSS is worse


def test_rail_error_takes_the_nearer_rail_on_either_side():
    assert benches.rail_error(3.3, 1.2) == pytest.approx(2.1 / 1.2 * 100)
    assert benches.rail_error(-0.2, 1.2) == pytest.approx(0.2 / 1.2 * 100)
    assert benches.rail_error(1.1, 1.2) == pytest.approx(0.1 / 1.2 * 100)


@pytest.mark.parametrize("y_high, y_low, ok", [
    (0.899, 0.0, False), (0.901, 0.0, True),     # the 90 % line
    (1.0, 0.101, False), (1.0, 0.099, True),     # the 10 % line
    (1.101, 0.0, False), (1.099, 0.0, True),     # above the supply
    (1.0, -0.101, False), (1.0, -0.099, True),   # below VSS
])
def test_convert_lines(y_high, y_low, ok):
    assert benches.converts(y_high * 3.3, y_low * 3.3, 3.3) is ok


def test_output_above_its_supply_fails_loads_and_vin(tmp_path):
    args = ("--cell", "hu_lsdn_1", "--corner", "tt", "--netlist", str(WRONG), "--subckt", "over")
    values = figures(run("loads", *args, "--cload", "45f", "--dir", str(tmp_path / "loads")).stdout)
    assert values["level_err_pct"] == pytest.approx(175, abs=0.5)
    found = run("vin", *args, "--dir", str(tmp_path / "vin"))
    values = figures(found.stdout)
    assert values["level_err_pct"] == pytest.approx(175, abs=0.5) and math.isnan(values["min_convert_v"])
    assert found.returncode == 1 and found.stderr.count("\n") == 1 and "does not convert" in found.stderr


def test_output_below_vss_fails_loads_and_vin(tmp_path):
    args = ("--cell", "hu_lsup_1", "--corner", "tt", "--netlist", str(WRONG), "--subckt", "under")
    values = figures(run("loads", *args, "--cload", "45f", "--dir", str(tmp_path / "loads")).stdout)
    assert values["level_err_pct"] == pytest.approx(0.4 / 3.3 * 100, abs=0.05)
    found = run("vin", *args, "--dir", str(tmp_path / "vin"))
    assert math.isnan(figures(found.stdout)["min_convert_v"])
    assert found.returncode == 1 and found.stderr.count("\n") == 1 and "does not convert" in found.stderr


@pytest.mark.parametrize("subckt, edge", [("early_rise", "rise"), ("early_fall", "fall"), ("pulse", "rise")])
def test_output_that_moves_before_its_input_fails(tmp_path, subckt, edge):
    found = run("loads", "--cell", "hu_lsup_1", "--corner", "tt", "--netlist", str(WRONG), "--subckt", subckt,
                "--cload", "45f", "--dir", str(tmp_path))
    assert found.returncode == 1 and " = " not in found.stdout
    assert f"before the input's {edge}" in found.stderr
    if subckt == "pulse":
        assert pwl_first_move_ns((tmp_path / "loads.cir").read_text(), "v_a") > 0.5


def pwl_first_move_ns(deck, source):
    """The time (ns) of the source's last pwl point before its value first changes."""
    found = re.search(rf"(?im)^{source}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", deck)
    assert found, f"no pwl source {source} in the deck"
    words = found[1].split()
    points = [(float(time.rstrip("n")), float(value)) for time, value in zip(words[0::2], words[1::2])]
    held = points[0]
    for point in points[1:]:
        if point[1] != points[0][1]:
            return held[0]
        held = point
    raise AssertionError(f"{source} never moves")


def ramp_waves(in_at, out_at, out_edge="rise"):
    """An input rising through 0.6 V at in_at ns and an output through 1.65 V at out_at ns (1 ps steps)."""
    t = np.arange(0, 10e-9, 1e-12)
    v_in = np.clip((t - in_at * 1e-9) / 0.1e-9 + 0.5, 0, 1) * 1.2
    rising = np.clip((t - out_at * 1e-9) / 0.1e-9 + 0.5, 0, 1) * 3.3
    return t, v_in, rising if out_edge == "rise" else 3.3 - rising


def test_edge_delay_is_searched_from_the_input():
    t, v_in, v_out = ramp_waves(2.0, 2.3)
    assert benches.edge_delay(t, v_in, v_out, 0.6, 1.65, "rise", 0, 10e-9) == pytest.approx(0.3e-9, abs=2e-12)
    t, v_in, v_out = ramp_waves(2.0, 1.7)
    with pytest.raises(benches.BenchError, match="before the input's rise"):
        benches.edge_delay(t, v_in, v_out, 0.6, 1.65, "rise", 0, 10e-9)
    t, v_in, v_out = ramp_waves(2.0, 2.3, "fall")  # the output goes the other way
    with pytest.raises(benches.BenchError):
        benches.edge_delay(t, v_in, v_out, 0.6, 1.65, "rise", 0, 10e-9)


def test_edge_delay_with_no_output_edge_fails():
    t, v_in, _ = ramp_waves(2.0, 2.3)
    with pytest.raises(benches.BenchError, match="no rise"):
        benches.edge_delay(t, v_in, np.zeros_like(t), 0.6, 1.65, "rise", 0, 10e-9)
    with pytest.raises(measure.MeasureError):  # nor any input edge
        benches.edge_delay(t, np.zeros_like(t), v_in, 0.6, 1.65, "rise", 0, 10e-9)


# ---- run ends, settled windows --------------------------------------------------------------------

def test_run_end_check_just_past_its_limit():
    benches.check_end({"time": np.array([0.0, 50e-9 * (1 - 0.9e-4)])}, 50.0, "loads")
    with pytest.raises(benches.BenchError, match="short of 50.0 ns"):
        benches.check_end({"time": np.array([0.0, 50e-9 * (1 - 1.1e-4)])}, 50.0, "loads")


def test_settled_needs_three_points():
    three = {"time": np.array([0.0, 4.2e-9, 4.6e-9, 5e-9]), "v(y)": np.array([0.0, 1.0, 2.0, 3.0])}
    assert benches.settled(three, "v(y)", 5.0) == pytest.approx(2.0)
    two = {"time": np.array([0.0, 3.5e-9, 4.6e-9, 5e-9]), "v(y)": np.array([0.0, 1.0, 2.0, 3.0])}
    with pytest.raises(benches.BenchError, match="fewer than 3 points"):
        benches.settled(two, "v(y)", 5.0)


# ---- a run never reads an earlier run's file ------------------------------------------------------

def test_bench_refuses_an_earlier_runs_file(tmp_path, stand_in_path):
    args = ("static", "--cell", "hu_lsup_1", "--corner", "tt", "--netlist", str(MODELS), "--subckt", "model_rc",
            "--dir", str(tmp_path))
    assert run(*args).returncode == 0 and (tmp_path / "static.txt").is_file()
    found = subprocess.run([sys.executable, "-m", "huvox.benches", *args], cwd=ROOT, capture_output=True, text=True,
                           env={**benches.outside_signoff(), "PATH": stand_in_path}, timeout=600)
    assert found.returncode == 1 and "wrote no static.txt" in found.stderr and " = " not in found.stdout


# ---- fallback operating points --------------------------------------------------------------------

def bench_setup(monkeypatch, tmp_path, netlist, subckt):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    args = argparse.Namespace(bench="loads", cell="hu_lsup_1", corner="tt", netlist=str(netlist), dir=str(tmp_path),
                              cload="45f", subckt=subckt, ports=None, passive_models=False, substrate=None)
    return benches.setup(args)


def test_named_high_impedance_node_passes(monkeypatch, tmp_path):
    setup = bench_setup(monkeypatch, tmp_path, WRONG, "open_output")
    source, _, _ = benches.pulse_pwl(1.2, 2.0, 5.0)
    monkeypatch.setattr(benches, "FELL_BACK", [])
    waves, probes = benches.run_waves(setup, "open", source, 10.0, 1000,
                                      floats={"y": "the stand-in's output is tied to nothing"})
    assert np.all(np.abs(waves[probes[1]]) < 1e-3)
    assert benches.FELL_BACK == ["open: y (the stand-in's output is tied to nothing)"]


def test_unnamed_high_impedance_node_fails(monkeypatch, tmp_path):
    setup = bench_setup(monkeypatch, tmp_path, WRONG, "open_output")
    source, _, _ = benches.pulse_pwl(1.2, 2.0, 5.0)
    with pytest.raises(spice.SpiceError, match="node y has no DC path"):
        benches.run_waves(setup, "open", source, 10.0, 1000)
    with pytest.raises(spice.SpiceError, match="node y has no DC path"):
        benches.run_waves(setup, "open", source, 10.0, 1000, floats={"vout": "another node"})


def test_naming_the_output_does_not_excuse_a_floating_gate(monkeypatch, tmp_path):
    setup = bench_setup(monkeypatch, tmp_path, CASES / "hu_lsup_1_floating_gate.spice", "hu_lsup_1")
    source, _, _ = benches.pulse_pwl(1.2, 2.0, 5.0)
    with pytest.raises(spice.SpiceError, match="n.xdut.x13.*no DC path"):
        benches.run_waves(setup, "gate", source, 10.0, 1000, floats={"y": "a three-state output"})
