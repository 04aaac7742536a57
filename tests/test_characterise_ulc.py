import argparse
from pathlib import Path

import numpy as np
import pytest

from huvox import benches, liberty, measure, spice, ulc_benches, verilog
from huvox import characterise as ch
from huvox import characterise_ulc as ulc
from huvox.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
TABLES = ulc_benches.ulc_tables("hu_ulc_1")
CORNER = spice.Corner("tt", "tt", 1.2, 3.3, 25)
VOLTS = ch.supplies(CORNER)
NS = 1e-9


# the sequence

def test_the_sequence_times_each_arc_once():
    changes = ulc.walk(TABLES)
    timed = [change.arc for change in changes if change.arc]
    assert len(timed) == len(set(timed)) == 20
    ulc.check_coverage(TABLES, changes)


def test_the_steps_name_their_arcs():
    changes = ulc.walk(TABLES)
    assert changes[0].arc == ulc.Arc("data", "VIN", "S1&!S0", "rise")
    assert changes[2].arc == ulc.Arc("disable", "S1", "!S0", "rise")  # VOUT low, so 0 to Z
    assert changes[4].arc == ulc.Arc("enable", "S1", "!S0", "rise")
    assert changes[5].arc == ulc.Arc("disable", "S1", "!S0", "fall")
    assert changes[11].arc == ulc.Arc("enable", "S1", "!S0", "fall")
    assert changes[7].arc == ulc.Arc("data", "VIN", "!S1&S0", "fall")


def test_an_enable_from_vddh_is_not_timed():
    change = ulc.walk(TABLES)[6]
    assert (change.pin, change.vout, change.vout_after, change.arc) == ("S0", "H", "L", None)


def test_a_short_sequence_fails():
    with pytest.raises(CharacteriseError, match="leaves out enable S0 when S1 fall"):
        ulc.check_coverage(TABLES, ulc.walk(TABLES, sequence=ulc.SEQUENCE[:-1]))


@pytest.mark.parametrize("start, sequence, reason", [
    (ulc.START, [("01", 0)], "step 1 of the sequence changes 2 pins"),
    (ulc.START, [("10", 1), ("11", 0)], "step 2 of the sequence changes 2 pins"),
    (ulc.START, [("10", 0)], "step 1 of the sequence changes 0 pins"),
    (("00", 0), [("10", 0)], "must start in a mode"),
])
def test_an_unusable_sequence_fails(start, sequence, reason):
    with pytest.raises(CharacteriseError, match=reason):
        ulc.walk(TABLES, start, sequence)


def test_a_sequence_that_starts_high_follows_vout():
    changes = ulc.walk(TABLES, ("01", 1), [("00", 1)])
    assert changes[0].arc == ulc.Arc("disable", "S0", "!S1", "fall")


@pytest.mark.parametrize("kind, pin, side, sense", [
    ("enable", "S1", "!S0", "positive_unate"), ("enable", "S1", "S0", "negative_unate"),
    ("enable", "S0", "!S1", "positive_unate"), ("enable", "S0", "S1", "negative_unate"),
    ("disable", "S1", "!S0", "negative_unate"), ("disable", "S1", "S0", "positive_unate"),
    ("disable", "S0", "!S1", "negative_unate"), ("disable", "S0", "S1", "positive_unate"),
    ("data", "VIN", "S1&!S0", "positive_unate"),
])
def test_senses(kind, pin, side, sense):
    assert ulc.sense(ulc.Arc(kind, pin, side, "rise"), TABLES) == sense


# the deck's sources

def test_the_pull_holds_vout_until_just_before_each_timed_enable():
    step = ulc.plan(0.0186, 0.045)
    changes = ulc.walk(TABLES)
    points = ulc.source_points(TABLES, VOLTS, step, changes)
    enables = [change for change in changes if change.arc and change.arc.kind == "enable"]
    for name, edge in (("pull0", "rise"), ("pull1", "fall")):
        corners = points[name][1:]
        mine = [change for change in enables if change.arc.edge == edge]
        assert len(corners) == 4 * len(mine) == 16
        for change, at in zip(mine, range(0, len(corners), 4)):
            on, off = corners[at][0], corners[at + 3][0]
            assert on == pytest.approx(step.time(change.at - 1) + step.ramp / 2 + ulc.PULL_GAP_NS)
            assert off == pytest.approx(step.time(change.at) - step.ramp / 2 - ulc.PULL_GAP_NS)
            assert corners[at + 1][1] == ulc.PULL_S
    assert points["S1"][0] == (0.0, 1.2) and points["S0"][0] == (0.0, 0.0)


# measurements on made-up waves

def ramp(t, start, length, low, high):
    return low + (high - low) * np.clip((t - start) / length, 0, 1)


def made_up(step, change, vout, upen=None, upenb=None):
    """Waves for one change: the changing pin's ramp as the deck drives it, a given VOUT, the up
    driver's nodes, no currents."""
    t = np.linspace(0, step.stop(change.at + 2) * NS, 20001)
    points = ulc.source_points(TABLES, VOLTS, step, [change])
    waves = {"time": t, "v(vout)": vout(t)}
    for pin in ("VIN", "S1", "S0"):
        corners = np.array(points[pin])
        waves[f"v({pin.lower()})"] = np.interp(t, corners[:, 0] * NS, corners[:, 1])
        waves[f"i(v_{pin.lower()})"] = np.zeros_like(t)
    for name in ("i(v_vddl)", "i(v_vddh)"):
        waves[name] = np.zeros_like(t)
    waves["v(xdut.upen)"] = upen(t) if upen else np.zeros_like(t)
    waves["v(xdut.upenb)"] = upenb(t) if upenb else np.full_like(t, 3.3)
    waves["v(xdut.dnen)"] = np.zeros_like(t)
    return waves


STEP = ulc.plan(0.0186, 0.045)


def enable_rise():
    return ulc.walk(TABLES, ulc.START, [("00", 0), ("00", 1), ("10", 1)])[2]


def test_an_enable_delay_and_transition():
    change = enable_rise()
    t_in = STEP.time(change.at) * NS
    waves = made_up(STEP, change, lambda t: ramp(t, t_in + 1.0 * NS, 0.5 * NS, 0.0, 3.3))
    found = ulc.measure_change(TABLES, CORNER, STEP, waves, change)
    # 0.6 V of a 3.3 V ramp is 0.0909 ns into it; 20-80 % of VDDL is 0.72 V of it
    assert found["delay"] == pytest.approx(1.0 * NS + 0.6 / 3.3 * 0.5 * NS, abs=2e-13)
    assert found["transition"] == pytest.approx(0.72 / 3.3 * 0.5 * NS, abs=2e-13)


def test_an_output_that_moves_before_its_enable_fails():
    """A glitch through 0.6 V inside S1's 2.1 ns ramp, before its 50 % point."""
    change = enable_rise()
    slow = ulc.plan(1.263, 0.045)
    t_in = slow.time(change.at) * NS

    def vout(t):
        glitch = ramp(t, t_in - 0.8 * NS, 0.1 * NS, 0.0, 1.0) - ramp(t, t_in - 0.5 * NS, 0.1 * NS, 0.0, 1.0)
        return glitch + ramp(t, t_in + 1.0 * NS, 0.5 * NS, 0.0, 3.3)

    with pytest.raises(measure.MeasureError, match="before S1's rise"):
        ulc.measure_change(TABLES, CORNER, slow, made_up(slow, change, vout), change)
    clean = ulc.measure_change(TABLES, CORNER, slow, made_up(slow, change, lambda t: vout(t + NS)), change)
    assert clean["delay"] > 0


def test_an_enable_that_does_not_settle_fails():
    change = enable_rise()
    t_in = STEP.time(change.at) * NS
    with pytest.raises(measure.MeasureError, match="not settled at 3.3 V"):
        ulc.measure_change(TABLES, CORNER, STEP, made_up(STEP, change, lambda t: ramp(t, t_in + NS, 0.5 * NS, 0, 3.1)),
                           change)


def disable_fall():
    return ulc.walk(TABLES, ("10", 1), [("00", 1)])[0]


@pytest.mark.parametrize("upen_off, upenb_off", [(1.0, 1.5), (1.5, 1.0)])
def test_a_disable_ends_with_the_later_driver_node(upen_off, upenb_off):
    """UPEN falls and UPENB rises, each over 0.5 ns; the driver conducts until both are within 0.3 V
    of off, whichever is later."""
    change = disable_fall()
    t_in = STEP.time(change.at) * NS
    waves = made_up(STEP, change, lambda t: np.full_like(t, 3.3),
                    upen=lambda t: ramp(t, t_in + upen_off * NS, 0.5 * NS, 3.3, 0.0),
                    upenb=lambda t: ramp(t, t_in + upenb_off * NS, 0.5 * NS, 0.0, 3.3))
    found = ulc.measure_change(TABLES, CORNER, STEP, waves, change)
    assert found["delay"] == pytest.approx(1.5 * NS + 3.0 / 3.3 * 0.5 * NS, abs=2e-13)
    assert found["transition"] == pytest.approx(0.6 * 0.5 * NS, abs=2e-13)


def test_a_driver_that_stays_on_or_was_off_fails():
    change = disable_fall()
    t_in = STEP.time(change.at) * NS
    on = made_up(STEP, change, lambda t: np.full_like(t, 3.3), upen=lambda t: np.full_like(t, 3.3))
    with pytest.raises(measure.MeasureError, match="still conducts"):
        ulc.measure_change(TABLES, CORNER, STEP, on, change)
    off = made_up(STEP, change, lambda t: np.full_like(t, 3.3))
    with pytest.raises(measure.MeasureError, match="does not conduct when the disable starts"):
        ulc.measure_change(TABLES, CORNER, STEP, off, change)


def test_a_disable_that_lets_vout_flip_fails():
    change = disable_fall()
    t_in = STEP.time(change.at) * NS
    waves = made_up(STEP, change, lambda t: ramp(t, t_in + 2.0 * NS, 0.5 * NS, 3.3, 0.0),
                    upen=lambda t: ramp(t, t_in + NS, 0.5 * NS, 3.3, 0.0))
    with pytest.raises(measure.MeasureError, match="after the disable"):
        ulc.measure_change(TABLES, CORNER, STEP, waves, change)


# Liberty and Verilog from made-up figures

def made_up_data():
    """Every figure of a change is its step number (delay in ns, transition half of it, energy in
    pJ), the same at every grid point, so each table shows which step it was taken from."""
    changes = ulc.walk(TABLES)
    figures = [{"delay": (change.at + 1) * NS, "transition": (change.at + 1) * NS / 2,
                "energy_VDDL": (change.at + 1) * 1e-12, "energy_VDDH": 0.0,
                "charge": (10 + change.at) * 1e-15 * 1.2} for change in changes]
    points = {(i, j): figures for i in range(len(ulc.SLEWS_NS)) for j in range(len(ulc.LOADS_PF))}
    leakage = {"S1&!S0&!VIN": 1e-6, "!S1&!S0&!VIN": 3e-6}
    return {"tables": TABLES, "points": points, "leakage": leakage, "off": {"00": 0.012, "11": 0.014}}


@pytest.fixture(scope="module")
def cell_text():
    cell = ch.read_cell("hu_ulc_1", ROOT / "netlist" / "hu_ulc_1.spice", ROOT / "lef")
    ranges = {"VDDL": ["1.08", "1.2"], "VDDH": ["3", "3.3"]}
    library = ch.Group("library", ["t"], [])
    library.groups = ulc.templates() + [ulc.cell_group(cell, CORNER, made_up_data(), ranges)]
    return liberty.write(library)


def timing(cell, kind, pin, side):
    output = cell.find("pin", "VOUT")
    found = [group for group in output.all("timing") if group.get("timing_type") == kind
             and group.get("related_pin").strip('"') == pin and group.get("when").strip('"') == side]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("kind, pin, side, rise, fall", [
    ("combinational", "VIN", "S1&!S0", 1, 2), ("combinational", "VIN", "!S1&S0", 9, 8),
    ("three_state_enable", "S1", "!S0", 5, 12), ("three_state_disable", "S1", "!S0", 3, 6),
    ("three_state_enable", "S0", "S1", 15, 32), ("three_state_disable", "S0", "S1", 13, 16),
    ("three_state_enable", "S1", "S0", 29, 20), ("three_state_disable", "S1", "S0", 27, 18),
    ("three_state_enable", "S0", "!S1", 23, 26), ("three_state_disable", "S0", "!S1", 21, 10),
])
def test_each_table_comes_from_its_own_step(cell_text, kind, pin, side, rise, fall):
    cell = liberty.read(cell_text).find("cell", "hu_ulc_1")
    found = timing(cell, kind, pin, side)
    for name, step in (("cell_rise", rise), ("cell_fall", fall), ("rise_transition", rise / 2),
                       ("fall_transition", fall / 2)):
        assert np.allclose(liberty.grid(found.find(name))[2], step), name


def test_pins_leakage_and_vout(cell_text):
    cell = liberty.read(cell_text).find("cell", "hu_ulc_1")
    vout = cell.find("pin", "VOUT")
    assert (vout.get("three_state"), vout.get("function")) == ("!(S1 ^ S0)", "VIN")
    assert float(vout.get("capacitance")) == 0.014  # the greater block state
    assert float(cell.get("cell_leakage_power")) == pytest.approx(2e6)
    assert vout.get("output_voltage_range") == ["1.08", "3.3"]
    # VIN's changes are steps 1, 2, 4, 8, ...: charge 10 + at fF at 1.2 V; the least and greatest
    vin_steps = [change.at for change in ulc.walk(TABLES) if change.pin == "VIN"]
    expected = np.sqrt((10 + min(vin_steps)) * (10 + max(vin_steps))) / 1e3
    assert float(cell.find("pin", "VIN").get("capacitance")) == pytest.approx(expected, rel=1e-5)


def test_capacitance_takes_the_geometric_mean_in_either_order():
    data = made_up_data()
    forward = ulc.capacitance(data, "S1", 1.2)
    reverse = {**data, "points": {key: [{**figure, "charge": (60 - index) * 1e-15 * 1.2}
                                        for index, figure in enumerate(figures)]
                                  for key, figures in data["points"].items()}}
    steps = [change.at for change in ulc.walk(TABLES) if change.pin == "S1"]
    assert forward == pytest.approx(np.sqrt((10 + min(steps)) * (10 + max(steps))) * 1e-3)
    assert ulc.capacitance(reverse, "S1", 1.2) == pytest.approx(np.sqrt((60 - min(steps)) * (60 - max(steps))) * 1e-3)


def test_verilog_is_a_bufif0_with_six_delay_paths(cell_text):
    cell = liberty.read(cell_text).find("cell", "hu_ulc_1")
    text = verilog.module(cell, "t.lib")
    assert "  bufif0 (VOUT, VIN, ~(S1 ^ S0));" in text
    assert "    if (S1&~S0) (VIN => VOUT) = (1.0000, 2.0000);" in text
    # (01, 10, 0z, z1, 1z, z0): enable rise 5, fall 12; disable from 0 at step 3, from 1 at step 6
    assert "    if (~S0) (S1 => VOUT) = (5.0000, 12.0000, 3.0000, 5.0000, 6.0000, 12.0000);" in text


def test_verilog_of_an_enable_without_its_disable_fails(cell_text):
    cell = liberty.read(cell_text).find("cell", "hu_ulc_1")
    output = cell.find("pin", "VOUT")
    output.groups.remove(timing(cell, "three_state_disable", "S1", "!S0"))
    with pytest.raises(verilog.VerilogError, match="S1 to VOUT when !S0 has three_state_enable, not an enable"):
        verilog.module(cell, "t.lib")


# second simulations, on the extracted netlist

EXTRACTED = ROOT / "build" / "extracted" / "hu_ulc_1.spice"


def committed_cell(corner="tt"):
    return liberty.read((ROOT / "lib" / f"huvox_{corner}.lib").read_text()).find("cell", "hu_ulc_1")


def table_at(group, slew, load):
    """A table's value at (slew, load), straight between its slews; the load must be one of its own."""
    index_1, index_2, values = liberty.grid(group)
    column = list(index_2).index(load)
    return float(np.interp(slew, index_1, values[:, column]))


def bench_setup(tmp_path):
    args = argparse.Namespace(bench="modes", cell="hu_ulc_1", corner="tt", netlist=str(EXTRACTED), dir=str(tmp_path),
                              cload="45f", subckt=None, ports=None, passive_models=False, substrate=None)
    return benches.setup(args)


def test_an_enable_against_the_benches_deck(tmp_path):
    """The benches' own deck and schedule (huvox.benches: start, enter, select_levels, ulc_run, at
    the ulc_modes bench's step and the benches' 0.0966 ns slew) leave up mode for block 00 with VIN
    low, raise VIN, and raise S1 a select hold later. VOUT's rise from S1's 50 % to 50 % of VDDL is
    timed there and against lib/huvox_tt.lib's three_state_enable from S1 when !S0, taken between the
    table's slews at 45 fF. VIN's rise lifts the undriven VOUT by the wiring's coupling (tens of mV),
    where the characteriser holds it at 0, so the bench's edge starts a little ahead. At the commit
    that brought this test the bench gave 1.485 ns, the table 1.502 ns, and the table's cell_fall
    1.383 ns, which a swapped edge would take."""
    u = bench_setup(tmp_path)
    schedule = ulc_benches.start(u)
    entered = ulc_benches.enter(u, schedule, "00")
    schedule.set(entered, {"VIN": u.volts["VDDL"]})
    at = entered + ulc_benches.SELECT_HOLD_NS
    schedule.set(at, ulc_benches.select_levels(u, "10"))
    waves = ulc_benches.ulc_run(u, "enable", schedule.sources(), at + 10.0, ulc_benches.STEPS_PER_NS, ["v(s1)", "v(vout)"], "45f")
    t, half = waves["time"], u.volts["VDDL"] / 2
    t_s1 = measure.crossing(t, waves["v(s1)"], half, "rise", (at - 1) * NS)
    bench = measure.crossing_after(t, waves["v(vout)"], half, "rise", (at - 1) * NS, t_s1, (at + 10) * NS) - t_s1
    enable = timing(committed_cell(), "three_state_enable", "S1", "!S0")
    table = table_at(enable.find("cell_rise"), benches.SLEW_NS, 0.045) * NS
    assert bench == pytest.approx(table, rel=0.03)
    assert abs(bench - table_at(enable.find("cell_fall"), benches.SLEW_NS, 0.045) * NS) > 0.05 * bench


@pytest.mark.parametrize("vin, kind", [(1, "cell_fall"), (0, "cell_rise")])
def test_a_disable_against_the_benches_deck(tmp_path, vin, kind):
    """signoff's arcs check does not simulate three_state_disable, so this one stands in: in the
    benches' own deck, up mode with VIN at the given level, S1 falls a select hold later, and the
    up driver's conduction (ulc_benches.conducts on UPEN and UPENB, the ulc_modes bench's measure) must
    end where lib/huvox_tt.lib's three_state_disable from S1 when !S0 says, at 45 fF, taken between
    the table's slews."""
    u = bench_setup(tmp_path)
    schedule = ulc_benches.start(u)
    if vin:
        schedule.set(ulc_benches.START_NS, {"VIN": u.volts["VDDL"]})
    at = ulc_benches.START_NS + ulc_benches.SELECT_HOLD_NS
    schedule.set(at, ulc_benches.select_levels(u, "00"))
    probes = ["v(s1)", "v(vddh)", "v(xdut.upen)", "v(xdut.upenb)"]
    waves = ulc_benches.ulc_run(u, f"disable_{vin}", schedule.sources(), at + 10.0, ulc_benches.STEPS_PER_NS, probes, "45f")
    t = waves["time"]
    t_s1 = measure.crossing(t, waves["v(s1)"], u.volts["VDDL"] / 2, "fall", (at - 1) * NS)
    spans = ulc_benches.conducts(t, waves["v(vddh)"], [waves["v(xdut.upen)"]], [waves["v(xdut.upenb)"]])
    ends = [stop for start, stop in spans if start <= t_s1 <= stop]
    assert len(ends) == 1 and ends[0] < t[-1]
    disable = timing(committed_cell(), "three_state_disable", "S1", "!S0")
    assert ends[0] - t_s1 == pytest.approx(table_at(disable.find(kind), benches.SLEW_NS, 0.045) * NS, rel=0.03)
