"""Second calculations of the lsup bench figures that signoff does not simulate again (huvox
architecture, section 12), each at one point at tt, against the committed Liberty:
- td: the loads bench's tdr_ns and tdf_ns at 45 fF and the bench's input slew (a grid slew of
  the tables, 50 % thresholds on both) against cell_rise and cell_fall there;
- energy: the loads bench's e_toggle_fj at 45 fF against the load's C*VDDH^2 plus Liberty's
  internal energy of both edges and both supplies at that point;
- leakage: the static bench's settled currents times their sources' volts, in each input
  state, against Liberty's leakage_power in that state.
Each tolerance is checked to be tight enough to catch a factor of 2 or a swapped edge or state.
The benches run on build/extracted/hu_lsup_1.spice (make extract); a missing netlist fails."""
import subprocess
import sys
from pathlib import Path

import pytest

from huvox import benches, liberty

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "hu_lsup_1.spice"
LIB = ROOT / "lib" / "huvox_tt.lib"
VDDL, VDDH, LOAD_PF = 1.2, 3.3, 0.045


def bench(name, tmp_path, *extra):
    assert NETLIST.is_file(), f"no {NETLIST}: run make extract"
    done = subprocess.run([sys.executable, "-m", "huvox.benches", name, "--cell", "hu_lsup_1", "--corner", "tt",
                           "--netlist", str(NETLIST), "--dir", str(tmp_path / name), *extra], cwd=ROOT,
                          capture_output=True, text=True, env=benches.outside_signoff(), timeout=600)
    assert done.returncode == 0, done.stderr
    return benches.read_figures(done.stdout)


def at(table, slew, load):
    index_1, index_2, values = liberty.grid(table)
    i, j = list(index_1).index(slew), list(index_2).index(load)
    return float(values[i, j])


@pytest.fixture(scope="module")
def cell():
    return liberty.read(LIB.read_text()).find("cell", "hu_lsup_1")


def test_td_against_the_liberty_arc(cell, tmp_path):
    figures = bench("loads", tmp_path, "--cload", "45f")
    timing = cell.find("pin", "Y").find("timing")
    rise, fall = (at(timing.find(kind), benches.SLEW_NS, LOAD_PF) for kind in ("cell_rise", "cell_fall"))
    tolerance = 0.02
    assert abs(rise - fall) > 2 * tolerance * max(rise, fall), "the arcs are too alike here to show a swap"
    assert figures["tdr_ns"] == pytest.approx(rise, rel=tolerance)
    assert figures["tdf_ns"] == pytest.approx(fall, rel=tolerance)
    assert figures["td_ns"] == pytest.approx(max(rise, fall), rel=tolerance)


def test_energy_per_toggle_against_cv2_plus_internal_energy(cell, tmp_path):
    figures = bench("loads", tmp_path, "--cload", "45f")
    internal = sum(at(power.find(kind), benches.SLEW_NS, LOAD_PF)
                   for power in cell.find("pin", "Y").all("internal_power") for kind in ("rise_power", "fall_power"))
    load = LOAD_PF * VDDH ** 2  # pJ
    expected_fj = (load + internal) * 1e3
    tolerance = 0.03
    assert internal * 1e3 > 2 * tolerance * expected_fj, "internal energy too small here to show a factor of 2"
    assert figures["e_toggle_fj"] == pytest.approx(expected_fj, rel=tolerance)


def test_static_current_against_liberty_leakage(cell, tmp_path):
    figures = bench("static", tmp_path)
    stated = {group.get("when"): float(group.get("value")) for group in cell.all("leakage_power")}
    for state, when in (("lo", "!A"), ("hi", "A")):
        volts_in = VDDL if state == "hi" else 0.0
        watts = (figures[f"iddq_vddl_{state}_ua"] * VDDL + figures[f"iddq_vddh_{state}_ua"] * VDDH
                 + figures[f"iin_{state}_ua"] * volts_in) * 1e-6
        assert watts / 1e-12 == pytest.approx(stated[when], rel=0.05)
    assert stated["A"] > 1.2 * stated["!A"] or stated["!A"] > 1.2 * stated["A"], "states too alike to show a swap"
