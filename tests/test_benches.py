"""huvox.benches: the input-amplitude steps, the convert-from figure in every order of
outcomes, loads, port maps, and netlists that must fail; a floating gate raises the static
current and is reported as such (design review R3)."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

from huvox import benches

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


def test_floating_gate_raises_the_static_current_and_says_so(tmp_path):
    found = run("static", "--cell", "hu_lsup_1", "--corner", "tt", "--netlist", str(CASES / "hu_lsup_1_floating_gate.spice"),
                "--dir", str(tmp_path))
    assert found.returncode == 0, found.stderr
    values = figures(found.stdout)
    assert values["iddq_ua"] > 1.0 and values["op_fallback"] == 1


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
