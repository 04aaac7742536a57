import dataclasses
from pathlib import Path

import pytest

from huvox.study import rank
from huvox.study.rank import RankError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "study" / "rank_cases.spice"
EXTRACTED = ROOT / "build" / "extracted" / "hu_ulc_1.spice"
SHORT = (("up", "10"),)


def devices(subckt, path=CASES):
    _, found, _ = rank.fingers(path.read_text(), subckt)
    return found


def schematic(subckt, path=CASES):
    return [dataclasses.replace(device, name=device.name.lstrip("Xx")) for device in devices(subckt, path)]


# reading and instrumenting

@pytest.mark.parametrize("subckt, reason", [
    ("with_resistor", "a resistor, whose losses"),
    ("with_call", "neither a MOS device nor a capacitor"),
    ("no_mos", "holds no MOS device"),
    ("no_ends", "has no .ends"),
    ("absent", "no .subckt absent"),
])
def test_unusable_netlists_fail(subckt, reason):
    with pytest.raises(RankError, match=reason):
        rank.fingers(CASES.read_text(), subckt)


def test_every_terminal_gets_its_own_ammeter():
    text, found, probes = rank.instrumented(CASES.read_text(), "inverter_fingers")
    assert [finger.name for finger in found] == ["X0", "X1", "X2", "X3"]
    assert "X1 a1d a1g a1s a1b sg13_lv_pmos w=0.5u l=0.13u" in text
    assert "va1d vout a1d 0" in text and "va1b vddl a1b 0" in text
    assert "C1 VOUT VSS 55f" in text and text.startswith(".subckt inverter_fingers_ammeters VIN S1 S0 VOUT")
    assert probes["X3"] == [("a3d", "va3d"), ("a3g", "va3g"), ("a3s", "va3s"), ("a3b", "va3b")]


# gathering fingers

def test_fingers_gather_with_drain_and_source_swapped():
    matched = rank.gather(devices("inverter_fingers"), schematic("inverter"))
    assert matched == {"X0": "MP", "X1": "MP", "X2": "MN", "X3": "MNX"}


def test_identical_branches_bind_their_middles_one_way():
    matched = rank.gather(devices("branches_extracted"), schematic("branches"))
    assert matched in ({"X0": "MB2", "X2": "MB1", "X1": "MA1", "X3": "MA2"},
                       {"X0": "MA2", "X2": "MA1", "X1": "MB1", "X3": "MB2"})
    assert sorted(matched.values()) == ["MA1", "MA2", "MB1", "MB2"]


def test_a_finger_that_fits_two_devices_fails():
    with pytest.raises(RankError, match=r"fits 2 devices \(MT1, MT2\): X0 VOUT VIN VSS VSS"):
        rank.gather(devices("twins_extracted"), schematic("twins"))


def test_a_finger_that_fits_none_or_a_device_with_none_fails():
    with pytest.raises(RankError, match="fits no device of the schematic: X0 VOUT VIN VSS VSS sg13_hv_nmos"):
        rank.gather(devices("wrong_kind"), schematic("inverter"))
    with pytest.raises(RankError, match="schematic devices with no finger: MNX"):
        rank.gather(devices("inverter_fingers")[:3], schematic("inverter"))


def test_the_extracted_cell_gathers_into_its_schematic():
    matched = rank.gather(devices("hu_ulc_1", EXTRACTED), schematic("hu_ulc_1", ROOT / "netlist" / "hu_ulc_1.spice"))
    assert len(matched) == 162 and len(set(matched.values())) == 69
    assert sum(name == "MPD4" for name in matched.values()) == 10


# ranking

@pytest.mark.parametrize("powers, order", [
    ({"MA": 2.0, "MB": 1.0, "MC": 3.0}, ["MC", "MA", "MB"]),
    ({"MA": 1.0, "MB": 2.0, "MC": 3.0}, ["MC", "MB", "MA"]),
    ({"MA": 3.0, "MB": 2.0, "MC": 1.0}, ["MA", "MB", "MC"]),
    ({"MB": 1.0, "MA": 1.0}, ["MA", "MB"]),
])
def test_the_larger_power_ranks_first(powers, order):
    assert rank.rank(powers) == order


@pytest.mark.parametrize("powers, chosen", [
    ({"MA": 5.0, "MB": 3.0, "MC": 2.0}, ["MA"]),  # exactly half
    ({"MA": 4.9, "MB": 3.0, "MC": 2.1}, ["MA", "MB"]),  # just short of it
    ({"MA": 5.1, "MB": 3.0, "MC": 1.9}, ["MA"]),  # just past it
    ({"MA": 3.0, "MB": 3.0, "MC": 3.0, "MD": 1.0}, ["MA", "MB"]),
])
def test_the_hungry_set_takes_half_the_thin_power(powers, chosen):
    assert rank.hungry({**powers, "MZ": 100.0}, set(powers)) == chosen


def test_no_thin_power_fails():
    with pytest.raises(RankError, match="draw no power"):
        rank.hungry({"MA": 1.0, "MB": 0.0}, {"MB"})


def test_missing_or_garbled_measurements_fail():
    windows = [rank.Window("0_up_10", 0.0, 10.0)]
    log = "e0_w0_up_10 = 1e-15\ns_vddl_w0_up_10 = 2e-15\n"
    assert rank.energies(log, 1, ["vddl"], windows) == ({"0_up_10": [1e-15]}, {"0_up_10": {"vddl": 2e-15}})
    with pytest.raises(RankError, match="measured no e1 over 0_up_10"):
        rank.energies(log, 2, ["vddl"], windows)
    with pytest.raises(RankError, match="unparsed measurement"):
        rank.energies(log + "e0_w1 = 1.0x\n", 1, ["vddl"], windows)


@pytest.mark.parametrize("device, source, ok", [(101.9, 100.0, True), (102.1, 100.0, False), (98.1, 100.0, True),
                                                (97.9, 100.0, False), (-100.0, -100.0, False)])
def test_the_cross_check_bound(device, source, ok):
    window = rank.Window("0_up_10", 0.0, 10.0)
    per_finger, per_source = {"cycles_0_up_10": [device / 2, device / 2]}, {"cycles_0_up_10": {"vddl": source}}
    if ok:
        assert rank.cross_check(per_finger, per_source, [window]) == {"0_up_10": (device, source)}
    else:
        with pytest.raises(RankError, match="whole cycles"):
            rank.cross_check(per_finger, per_source, [window])


# simulations

def test_an_inverter_takes_c_v_squared_f(tmp_path):
    """inverter drives 100 fF (45 fF from the bench, 55 fF of its own) at 50 MHz from VDDL at tt:
    2 whole cycles are 2 x 100 fF x 1.2^2 = 288 fJ, and the junctions and crossover current add a
    few per cent. A device with no current ranks with about none."""
    found, matched, modes, cycles, per_finger, per_source, stop = rank.simulate(
        CASES, "hu_ulc_1", "tt", tmp_path, CASES, SHORT, periods=3, still=5.0, subckt="inverter_fingers",
        schematic_subckt="inverter")
    checks = rank.cross_check(per_finger, per_source, cycles)
    device, source = checks["0_up_10"]
    assert 288e-15 <= device <= 1.1 * 288e-15
    window = rank.Window("cycles_0_up_10", cycles[0].start, cycles[0].stop)
    powers = rank.powers(found, matched, per_finger, window)
    assert rank.rank(powers)[-1] == "MNX" and abs(powers["MNX"]) < 1e-3 * powers["MP"]
    assert powers["MP"] > 0 and powers["MN"] > 0


def test_the_extracted_cell_balances_within_its_bound(tmp_path):
    """One up-mode stretch of hu_ulc_1's extracted netlist at tt: over a whole VIN cycle the devices
    take what the supplies and the drivers deliver, within 2 %."""
    found, matched, modes, cycles, per_finger, per_source, stop = rank.simulate(
        EXTRACTED, "hu_ulc_1", "tt", tmp_path, ROOT / "netlist" / "hu_ulc_1.spice", SHORT, periods=2, still=5.0)
    device, source = rank.cross_check(per_finger, per_source, cycles)["0_up_10"]
    assert source > 0 and abs(device - source) <= 0.02 * source


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(RankError, match="no netlist"):
        rank.simulate(tmp_path / "none.spice", "hu_ulc_1", "tt", tmp_path, CASES, SHORT)
    with pytest.raises(RankError, match="2 VIN periods"):
        rank.simulate(EXTRACTED, "hu_ulc_1", "tt", tmp_path, CASES, SHORT, periods=1)
