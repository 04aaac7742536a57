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
    models = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name, text in files.items():
        (models / name).write_text(text)
    return {**benches.outside_signoff(), "PDK_ROOT": str(tmp_path / "kit")}


@pytest.mark.parametrize("files, words", [
    ({"cornerDIO.lib": ".LIB dio_tt\n.ENDL dio_tt\n"}, "no model file"),
    ({"cornerRES.lib": ".LIB res_typ\n.ENDL res_typ\n"}, "no model file"),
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
