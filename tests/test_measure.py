"""huvox.measure: crossings inside and just outside their window, both edges, slews, charge less
its standing current, the worst of values in both orders, and wrdata files that must fail."""
import math

import numpy as np
import pytest

from huvox import measure
from huvox.measure import MeasureError

T = np.linspace(0, 10e-9, 1001)  # 10 ps steps
RAMP = np.clip((T - 2e-9) / 1e-9, 0, 1)  # 0 to 1 V from 2 ns to 3 ns: 0.5 V at 2.5 ns


def test_rising_crossing_interpolates():
    assert measure.crossing(T, RAMP, 0.5, "rise") == pytest.approx(2.5e-9, abs=1e-15)


def test_falling_crossing_of_the_mirrored_ramp():
    assert measure.crossing(T, 1 - RAMP, 0.5, "fall") == pytest.approx(2.5e-9, abs=1e-15)
    with pytest.raises(MeasureError):
        measure.crossing(T, 1 - RAMP, 0.5, "rise")


def test_crossing_just_inside_the_window_is_found():
    assert measure.crossing(T, RAMP, 0.5, "rise", 0, 2.5e-9 + 1e-13) == pytest.approx(2.5e-9, abs=1e-15)
    assert measure.crossing(T, RAMP, 0.5, "rise", 2.5e-9 - 1e-13, 5e-9) == pytest.approx(2.5e-9, abs=1e-15)


def test_crossing_just_outside_the_window_is_no_crossing():
    with pytest.raises(MeasureError):
        measure.crossing(T, RAMP, 0.5, "rise", 0, 2.5e-9 - 1e-13)
    with pytest.raises(MeasureError):
        measure.crossing(T, RAMP, 0.5, "rise", 2.5e-9 + 1e-13, 5e-9)


def test_unknown_edge_fails():
    with pytest.raises(MeasureError):
        measure.crossing(T, RAMP, 0.5, "up")


def test_slew_rising_and_falling():
    assert measure.slew(T, RAMP, 0.2, 0.8, "rise") == pytest.approx(0.6e-9, abs=1e-15)
    assert measure.slew(T, 1 - RAMP, 0.2, 0.8, "fall") == pytest.approx(0.6e-9, abs=1e-15)


def test_slew_needs_low_below_high():
    with pytest.raises(MeasureError):
        measure.slew(T, RAMP, 0.8, 0.2, "rise")


def test_charge_subtracts_the_standing_current():
    # 1 uA standing, plus 1 mA for 1 ns: 1 pC beyond the standing current
    current = 1e-6 + np.where((T >= 4e-9) & (T <= 5e-9), 1e-3, 0.0)
    assert measure.charge(T, current, 1e-9, 9e-9) == pytest.approx(1e-12, rel=0.02)


def test_charge_window_outside_the_run_fails():
    with pytest.raises(MeasureError):
        measure.charge(T, RAMP, 0, 11e-9)


def test_worst_in_both_orders():
    assert measure.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert measure.worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert measure.worst({"a": 1.0, "b": 2.0}, min) == ("a", 1.0)
    assert measure.worst({"b": 2.0, "a": 1.0}, min) == ("a", 1.0)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        measure.worst({})
    with pytest.raises(MeasureError):
        measure.worst({"a": math.nan, "b": 1.0})


def write(path, rows):
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def test_wrdata_is_read(tmp_path):
    write(tmp_path / "w.txt", [[0, 0, 1], [1e-9, 0.5, 1], [2e-9, 1, 1]])
    waves = measure.read_wrdata(tmp_path / "w.txt", ["v(a)", "v(y)"])
    assert list(waves["v(a)"]) == [0, 0.5, 1] and len(waves["time"]) == 3


def test_wrdata_missing_truncated_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(a)"])
    (tmp_path / "cut.txt").write_text("0 0 1\n1e-9 0.5 1\n2e-9 1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "cut.txt", ["v(a)", "v(y)"])
    (tmp_path / "bad.txt").write_text("0 0 1\n1e-9 nonsense 1\n2e-9 1 1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "bad.txt", ["v(a)", "v(y)"])
    write(tmp_path / "nan.txt", [[0, 0, 1], [1e-9, "nan", 1], [2e-9, 1, 1]])
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "nan.txt", ["v(a)", "v(y)"])


def test_wrdata_header_must_name_the_vectors(tmp_path):
    (tmp_path / "h.txt").write_text(" time v(a) v(y)\n0 0 1\n1e-9 0.5 1\n2e-9 1 1\n")
    assert len(measure.read_wrdata(tmp_path / "h.txt", ["v(a)", "v(y)"])["time"]) == 3
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "h.txt", ["v(a)", "v(z)"])


def test_crossing_after_the_input():
    t = np.linspace(0, 4e-9, 401)
    rise = np.clip(t / 1e-9 - 2.0, 0, 1)  # through 0.5 at 2.5 ns
    assert measure.crossing_after(t, rise, 0.5, "rise", 0, 2.4e-9, 4e-9) == pytest.approx(2.5e-9)
    with pytest.raises(MeasureError, match="at 2.5 ns, before A's rise at 2.6 ns"):
        measure.crossing_after(t, rise, 0.5, "rise", 0, 2.6e-9, 4e-9, "A's rise")
    with pytest.raises(MeasureError, match="at 2.5 ns, before"):  # a crossing the other way counts as well
        measure.crossing_after(t, 1 - rise, 0.5, "rise", 0, 2.6e-9, 4e-9)
    with pytest.raises(MeasureError, match="makes no fall"):
        measure.crossing_after(t, rise, 0.5, "fall", 0, 2.4e-9, 4e-9)
    glitch = rise + np.where((t > 1.0e-9) & (t < 1.2e-9), 1.0, 0.0)  # up and back before the input
    with pytest.raises(MeasureError, match="before"):
        measure.crossing_after(t, glitch, 0.5, "rise", 0, 2.4e-9, 4e-9)
