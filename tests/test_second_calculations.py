"""Second calculations of the lsup and lsdn bench figures that signoff does not simulate again
(huvox architecture, section 12), each at one point at tt, against the committed Liberty, for
hu_lsup_1 and for hu_lsdn_1:
- td: the loads bench's tdr_ns and tdf_ns at 45 fF and the bench's input slew (a grid slew of
  the tables, 50 % thresholds on both) against cell_rise and cell_fall there;
- energy: the loads bench's e_toggle_fj at 45 fF against the load's C*V^2 (V the output's
  supply: VDDH for hu_lsup_1, VDDL for hu_lsdn_1) plus Liberty's
  internal energy of both edges and both supplies at that point;
- leakage: the static bench's settled currents times their sources' volts, in each input
  state, against Liberty's leakage_power in that state.
For hu_ulc_1, which has no Liberty yet, the power bench in up mode on netlist/hu_ulc_1.spice: the
difference between its figures at 45 fF and at no load against 45 fF * VDDH^2 * f, f being the
bench's toggle rate.
Each tolerance is checked to be tight enough to catch a factor of 2 or a swapped edge or state.
hu_lsdn_1's two leakage states differ by less than 0.1 %, so a swapped state cannot show there:
that guard is a listed miss (xfail) for it. The benches run on build/extracted/CELL.spice (make
extract); a missing netlist fails."""
import subprocess
import sys
from pathlib import Path

import pytest

from huvox import benches, liberty, ulc_benches

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "lib" / "huvox_tt.lib"
VDDL, VDDH, LOAD_PF = 1.2, 3.3, 0.045
# cell: (the input's high level, the output's supply)
CELLS = {"hu_lsup_1": (VDDL, VDDH), "hu_lsdn_1": (VDDH, VDDL)}


def bench(cell_name, name, tmp_path, *extra):
    netlist = ROOT / "build" / "extracted" / f"{cell_name}.spice"
    assert netlist.is_file(), f"no {netlist}: run make extract"
    done = subprocess.run([sys.executable, "-m", "huvox.benches", name, "--cell", cell_name, "--corner", "tt",
                           "--netlist", str(netlist), "--dir", str(tmp_path / name), *extra], cwd=ROOT,
                          capture_output=True, text=True, env=benches.outside_signoff(), timeout=600)
    assert done.returncode == 0, done.stderr
    return benches.read_figures(done.stdout)


def at(table, slew, load):
    index_1, index_2, values = liberty.grid(table)
    i, j = list(index_1).index(slew), list(index_2).index(load)
    return float(values[i, j])


@pytest.fixture(scope="module", params=sorted(CELLS))
def cell(request):
    found = liberty.read(LIB.read_text()).find("cell", request.param)
    assert found is not None, f"no cell {request.param} in {LIB}"
    return found


def test_td_against_the_liberty_arc(cell, tmp_path):
    figures = bench(cell.args[0], "loads", tmp_path, "--cload", "45f")
    timing = cell.find("pin", "Y").find("timing")
    rise, fall = (at(timing.find(kind), benches.SLEW_NS, LOAD_PF) for kind in ("cell_rise", "cell_fall"))
    tolerance = 0.02
    assert abs(rise - fall) > 2 * tolerance * max(rise, fall), "the arcs are too alike here to show a swap"
    assert figures["tdr_ns"] == pytest.approx(rise, rel=tolerance)
    assert figures["tdf_ns"] == pytest.approx(fall, rel=tolerance)
    assert figures["td_ns"] == pytest.approx(max(rise, fall), rel=tolerance)


def test_energy_per_toggle_against_cv2_plus_internal_energy(cell, tmp_path):
    figures = bench(cell.args[0], "loads", tmp_path, "--cload", "45f")
    internal = sum(at(power.find(kind), benches.SLEW_NS, LOAD_PF)
                   for power in cell.find("pin", "Y").all("internal_power") for kind in ("rise_power", "fall_power"))
    load = LOAD_PF * CELLS[cell.args[0]][1] ** 2  # pJ
    expected_fj = (load + internal) * 1e3
    tolerance = 0.03
    assert internal * 1e3 > 2 * tolerance * expected_fj, "internal energy too small here to show a factor of 2"
    assert figures["e_toggle_fj"] == pytest.approx(expected_fj, rel=tolerance)


def leakage(cell):
    return {group.get("when"): float(group.get("value")) for group in cell.all("leakage_power")}


def test_static_current_against_liberty_leakage(cell, tmp_path):
    figures = bench(cell.args[0], "static", tmp_path)
    stated = leakage(cell)
    for state, when in (("lo", "!A"), ("hi", "A")):
        volts_in = CELLS[cell.args[0]][0] if state == "hi" else 0.0
        watts = (figures[f"iddq_vddl_{state}_ua"] * VDDL + figures[f"iddq_vddh_{state}_ua"] * VDDH
                 + figures[f"iin_{state}_ua"] * volts_in) * 1e-6
        assert watts / 1e-12 == pytest.approx(stated[when], rel=0.05)


def test_leakage_states_differ_enough_to_show_a_swap(cell, request):
    if cell.args[0] == "hu_lsdn_1":
        request.applymarker(pytest.mark.xfail(strict=True, reason="listed miss: hu_lsdn_1 leaks 97.62 and 97.63 pW "
                                              "in its two states at tt, so a swapped state cannot show"))
    stated = leakage(cell)
    assert stated["A"] > 1.2 * stated["!A"] or stated["!A"] > 1.2 * stated["A"], "states too alike to show a swap"


def test_ulc_power_difference_against_the_loads_cv2f(tmp_path):
    def up_power(load):
        done = subprocess.run([sys.executable, "-m", "huvox.benches", "power", "--cell", "hu_ulc_1", "--corner", "tt",
                               "--netlist", str(ROOT / "netlist" / "hu_ulc_1.spice"), "--cload", load,
                               "--dir", str(tmp_path / load)], cwd=ROOT, capture_output=True, text=True,
                              env=benches.outside_signoff(), timeout=600)
        assert done.returncode == 0, done.stderr
        return benches.read_figures(done.stdout)["p45_up_uw"]

    expected_uw = LOAD_PF * 1e-12 * VDDH ** 2 / (ulc_benches.TOGGLE_PERIOD_NS * 1e-9) / 1e-6
    tolerance = 0.15
    assert up_power("45f") - up_power("0") == pytest.approx(expected_uw, rel=tolerance)
