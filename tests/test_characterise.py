"""huvox.characterise: the measurement of one grid point on made-up waveforms (delays and
transitions of each edge, the sense of the arc, energy less the load's C*V^2 on the rising
edge, input charge), an output that does not settle, outputs of behavioural stand-ins that
cross before or after their input, leakage from printed currents, and inputs that must fail."""
from pathlib import Path

import numpy as np
import pytest

from huvox import characterise as ch
from huvox import measure, spice

ROOT = Path(__file__).resolve().parent.parent
CORNER = spice.Corner("tt", "tt", 1.2, 3.3, 25)


def cell(function="A"):
    pins = {"A": ch.Pin("A", "input", "VDDL"), "Y": ch.Pin("Y", "output", "VDDH", function)}
    return ch.Cell("t", pins, 1.0, ["A", "Y", "VDDL", "VDDH", "VSS"])


EDGES = ROOT / "tests" / "cases" / "characterise" / "edges.spice"


def stand_in(name):
    return ch.Cell(name, {"A": ch.Pin("A", "input", "VDDL"), "Y": ch.Pin("Y", "output", "VDDH", "A")}, 1.0,
                   ["A", "Y", "VDDL", "VDDH", "VSS"])


def waves(step, function="A", out_delay=(0.3, 0.5), settle=True, top=1.0, floor=0.0):
    """A straight-ramp input as the deck drives it, an output that ramps 0.2 ns (0-100 %) after
    the given delays from `floor` to `top` (shares of VDDH), and supply currents: a 1 pC pulse
    from VDDH on each output edge."""
    t = np.linspace(0, step.stop * 1e-9, 40001)
    ns = t * 1e9
    half = step.ramp / 2
    v_in = 1.2 * (np.clip((ns - (step.rise - half)) / step.ramp, 0, 1) - np.clip((ns - (step.fall - half)) / step.ramp, 0, 1))
    up, down = step.rise + out_delay[0], step.fall + out_delay[1]
    level = np.clip((ns - (up - 0.1)) / 0.2, 0, 1) - np.clip((ns - (down - 0.1)) / 0.2, 0, 1)
    if function == "!A":
        level = 1 - level
    if not settle:
        level = np.minimum(level, 0.9)
    level = floor + (top - floor) * level
    i_h = -1e-6 - sum(np.where((ns >= at) & (ns < at + 0.1), 1e-12 / 0.1e-9, 0.0) for at in (up, down))
    return {"time": t, "v(a)": v_in, "v(y)": 3.3 * level, "i(v_a)": np.zeros_like(t), "i(v_vddl)": np.full_like(t, -1e-7),
            "i(v_vddh)": i_h}


def test_grid_point_delays_transitions_and_energy():
    step = ch.plan(0.1, 0.01)
    found = ch.measure_point(cell(), CORNER, step, waves(step))
    assert found["delay_rise"] == pytest.approx(0.3e-9, abs=2e-13)
    assert found["delay_fall"] == pytest.approx(0.5e-9, abs=2e-13)  # unequal, so a swapped edge shows
    assert found["transition_rise"] == pytest.approx(0.12e-9, abs=2e-13)  # 20-80 % of a 0.2 ns ramp
    # 1 pC from VDDH on each edge is 3.3 pJ; the rising output's edge less its 10 fF load's C*V^2
    assert found["energy_fall_VDDH"] == pytest.approx(3.3e-12, rel=1e-3)
    assert found["energy_rise_VDDH"] == pytest.approx(3.3e-12 - 10e-15 * 3.3 ** 2, rel=1e-3)
    assert abs(found["energy_rise_VDDL"]) < 1e-18  # a standing current only, which is taken off


def test_negative_unate_output_edges_follow_the_function():
    step = ch.plan(0.1, 0.01)
    found = ch.measure_point(cell("!A"), CORNER, step, waves(step, "!A"))
    # the input's rise makes the output fall, 0.3 ns later
    assert found["delay_fall"] == pytest.approx(0.3e-9, abs=2e-13)
    assert found["delay_rise"] == pytest.approx(0.5e-9, abs=2e-13)
    # now the output rises on the input's fall: the load's C*V^2 comes off that edge
    assert found["energy_rise_VDDH"] == pytest.approx(3.3e-12 - 10e-15 * 3.3 ** 2, rel=1e-3)


def test_output_that_does_not_settle_fails():
    step = ch.plan(0.1, 0.01)
    with pytest.raises(measure.MeasureError):
        ch.measure_point(cell(), CORNER, step, waves(step, settle=False))


@pytest.mark.parametrize("top, floor, ok", [(0.979, 0.0, False), (0.981, 0.0, True), (1.021, 0.0, False),
                                            (1.019, 0.0, True), (1.0, 0.021, False), (1.0, 0.019, True),
                                            (1.0, -0.021, False), (1.0, -0.019, True)])
def test_settle_limit_on_either_side_of_each_rail(top, floor, ok):
    step = ch.plan(0.1, 0.01)
    if ok:
        ch.measure_point(cell(), CORNER, step, waves(step, top=top, floor=floor))
    else:
        with pytest.raises(measure.MeasureError, match="not settled"):
            ch.measure_point(cell(), CORNER, step, waves(step, top=top, floor=floor))


def test_transition_spans_an_edge_that_starts_before_the_input_crosses():
    step = ch.plan(0.1, 0.01)
    found = ch.measure_point(cell(), CORNER, step, waves(step, out_delay=(0.05, 0.05)))
    # the output's 20 % comes 10 ps before the input's 50 %, its 50 % 50 ps after
    assert found["delay_rise"] == pytest.approx(0.05e-9, abs=2e-13)
    assert found["transition_rise"] == pytest.approx(0.12e-9, abs=2e-13)
    assert found["transition_fall"] == pytest.approx(0.12e-9, abs=2e-13)


def test_stand_ins_assume_the_second_slew_at_1v2():
    assert ch.SLEWS_NS[1] == 0.0966 and CORNER.vddl == 1.2


def test_output_1ps_after_its_input_passes(tmp_path):
    _, found = ch._run_point(stand_in("late"), CORNER, EDGES, tmp_path, (1, 1))
    assert found["delay_rise"] == pytest.approx(1e-12, abs=0.1e-12)
    assert found["delay_fall"] == pytest.approx(1e-12, abs=0.1e-12)


@pytest.mark.parametrize("name, edge, at_ns", [("early_rise", "rise", 0.611), ("early_fall", "fall", 5.572),
                                               ("glitch_rise", "rise", 0.6006), ("glitch_fall", "fall", 5.562)])
def test_output_that_crosses_before_its_input_fails_the_point(tmp_path, name, edge, at_ns):
    step = ch.plan(ch.SLEWS_NS[1], ch.LOADS_PF[1])
    with pytest.raises(ch.CharacteriseError) as failed:
        ch._run_point(stand_in(name), CORNER, EDGES, tmp_path, (1, 1))
    message = str(failed.value)
    assert message.startswith(f"{name} at tt, arc A to Y, slew 0.0966 ns, load 0.01 pF: the output crosses 1.65 V at ")
    assert f"before A's {edge} at {getattr(step, edge):.4g} ns" in message
    assert float(message.split(" V at ")[1].split()[0]) == pytest.approx(at_ns, abs=0.002)


def test_voltage_ranges_in_both_orders():
    tt, ss = CORNER, spice.Corner("ss", "ss", 1.08, 3.0, 125)
    expected = {"VDDL": ["1.08", "1.2"], "VDDH": ["3", "3.3"]}
    assert ch.voltage_ranges([tt, ss]) == expected
    assert ch.voltage_ranges([ss, tt]) == expected


def test_grid_point_refuses_an_earlier_runs_file(tmp_path, monkeypatch, stand_in_path):
    """A real run of a behavioural stand-in leaves wave.txt; a stand-in ngspice that writes
    nothing must not hand it back."""
    index, found = ch._run_point(stand_in("late"), CORNER, EDGES, tmp_path, (1, 1))
    assert index == (1, 1) and np.isfinite(found["delay_rise"])
    assert (tmp_path / "late" / "s1l1" / "wave.txt").is_file()
    monkeypatch.setenv("PATH", stand_in_path)
    with pytest.raises(spice.SpiceError, match="wrote no wave.txt"):
        ch._run_point(stand_in("late"), CORNER, EDGES, tmp_path, (1, 1))


def test_ramp_and_plan():
    assert ch.ramp_ns(0.06) == pytest.approx(0.1)
    step = ch.plan(0.1, 0.2)
    assert step.fall - step.rise == pytest.approx(4.0 + 16.0 + ch.ramp_ns(0.1))
    assert 0 < step.rise - step.ramp / 2


def test_leakage_from_printed_currents():
    text = "s0_v_vddl = -1e-11\ns0_v_vddh = -1e-12\ns0_v_vss = 1.1e-11\ns0_v_a = 0\n" \
           "s1_v_vddl = -2e-11\ns1_v_vddh = -1e-12\ns1_v_vss = 1e-11\ns1_v_a = -1e-11\n"
    found = ch.read_leakage(cell(), CORNER, text, ["v_vddl", "v_vddh", "v_vss", "v_a"], [{"A": 0.0}, {"A": 1.2}])
    assert found["!A"] == pytest.approx(1.2e-11 + 3.3e-12)
    assert found["A"] == pytest.approx(2.4e-11 + 3.3e-12 + 1.2e-11)  # the input's own source counts


def test_leakage_with_a_missing_current_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.read_leakage(cell(), CORNER, "s0_v_vddl = -1e-11\n", ["v_vddl", "v_vddh"], [{"A": 0.0}])


def test_cell_without_pins_file_or_with_a_pin_off_the_netlist_fails(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text(".subckt nokit_cell A Y VDDL VDDH VSS\n.ends\n")
    with pytest.raises(ch.CharacteriseError):
        ch.read_cell("nokit_cell", netlist, tmp_path)
    netlist.write_text(".subckt hu_lsup_1 B Y VDDL VDDH VSS\n.ends\n")
    with pytest.raises(ch.CharacteriseError):
        ch.read_cell("hu_lsup_1", netlist, "lef")


def test_lef_without_the_macro_fails(tmp_path):
    (tmp_path / "x.lef").write_text("MACRO other\n  SIZE 1 BY 2 ;\nEND other\n")
    with pytest.raises(ch.CharacteriseError):
        ch.lef_area(tmp_path / "x.lef", "hu_lsup_1")
    assert ch.lef_area(tmp_path / "x.lef", "other") == 2.0
