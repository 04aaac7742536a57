"""The sizing's objective: P/P0 + Td/Td0 and the row term that holds each mode's Td at ss below
the ulcx_td45 row less the margin; and the points log that a resumed run takes figures from."""

import math
import types
from pathlib import Path

import numpy as np
import pytest

from huvox.study import runs, size
from huvox.study.size import SizeError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "hu_ulc_1.spice"
SCHEMATIC = ROOT / "netlist" / "hu_ulc_1.spice"
BASE = types.SimpleNamespace(power_w=29.0e-6, td={"td_up_ns": 2.2, "td_down_ns": 2.0, "td_ns": 2.2})
AIM = 1.9


def td(up, down):
    return {"td_up_ns": up, "td_down_ns": down, "td_ns": max(up, down)}


# the aim

def test_the_aim_is_the_rows_limit_less_the_margin():
    assert size.aim() == pytest.approx(2.0 * (1 - size.MARGIN), rel=1e-15) == pytest.approx(1.9, rel=1e-15)


@pytest.mark.parametrize("table", [
    [],
    [("ulcx_levels", "loads", "swing", None, 0.9, ["45f"])],
    [("ulcx_td45", "loads", "td_ns", None, 1.0, ["45f"])],
    [("ulcx_td45", "loads", "td_ns", 2.0, None, ["45f"])] * 2,
    [("ulcx_td45", "loads", "td_ns", "two", None, ["45f"])],
])
def test_no_single_td_row_with_a_max_fails(table):
    with pytest.raises(SizeError):
        size.aim(table)


# the row term

def test_at_or_below_the_aim_the_row_term_is_zero():
    assert size.row_term(td(AIM, AIM), AIM) == 0.0
    assert size.row_term(td(AIM * (1 - 1e-9), 1.0), AIM) == 0.0


def test_just_past_the_aim_the_row_term_is_its_square():
    assert size.row_term(td(AIM * 1.001, 1.0), AIM) == pytest.approx(size.RHO * 1e-6, rel=1e-6)
    assert size.row_term(td(AIM * 1.01, AIM * 1.02), AIM) == pytest.approx(size.RHO * (1e-4 + 4e-4), rel=1e-6)


@pytest.mark.parametrize("up, down", [(2.0, 1.5), (1.5, 2.0)])
def test_either_mode_past_the_aim_counts_and_the_other_not(up, down):
    """Td_up and Td_down unequal, in both orders: only the one past the aim adds."""
    assert size.row_term(td(up, down), AIM) == pytest.approx(size.RHO * (2.0 / AIM - 1) ** 2, rel=1e-12)


@pytest.mark.parametrize("figures, target", [
    ({"td_up_ns": 2.0}, AIM),
    (td(math.nan, 1.0), AIM),
    (td(1.0, math.inf), AIM),
    (td(-1.0, 1.0), AIM),
    (td(1.0, 0.0), AIM),
    ({"td_up_ns": "2.0", "td_down_ns": 1.0}, AIM),
    (None, AIM),
    (td(1.0, 1.0), 0.0),
    (td(1.0, 1.0), math.nan),
])
def test_a_missing_or_garbled_figure_fails_the_row_term(figures, target):
    with pytest.raises(SizeError):
        size.row_term(figures, target)


# the objective

def test_the_start_scores_two_and_its_row_term():
    value, plain = size.objective(BASE.power_w, BASE.td, BASE, AIM)
    assert plain == 2.0
    assert value == pytest.approx(2.0 + size.RHO * ((2.2 / AIM - 1) ** 2 + (2.0 / AIM - 1) ** 2), rel=1e-12)


def test_the_objective_by_hand():
    """10 % more power and Td 1.8 ns, both modes under the aim: 1.1 + 1.8 / 2.2."""
    value, plain = size.objective(31.9e-6, td(1.8, 1.7), BASE, AIM)
    assert value == plain == pytest.approx(1.1 + 1.8 / 2.2, rel=1e-12)


@pytest.mark.parametrize("watts, figures", [
    (0.0, td(1.0, 1.0)),
    (-1e-6, td(1.0, 1.0)),
    (math.nan, td(1.0, 1.0)),
    (None, td(1.0, 1.0)),
    (30e-6, {"td_up_ns": 1.0, "td_down_ns": 1.0}),
    (30e-6, {**td(1.0, 1.0), "td_ns": 0.0}),
])
def test_a_missing_or_garbled_power_or_td_fails_the_objective(watts, figures):
    with pytest.raises(SizeError):
        size.objective(watts, figures, BASE, AIM)


# the points log

@pytest.fixture
def stand_in_runs(monkeypatch):
    """runs.power and runs.delay replaced by figures that change with each call, so a new simulation shows."""
    calls = []

    def power(path, corner, folder):
        calls.append(path)
        return 29e-6 * (1 + 0.1 * len(calls))

    monkeypatch.setattr(runs, "power", power)
    monkeypatch.setattr(runs, "delay", lambda path, corner, folder: td(2.2 - 0.01 * len(calls), 2.0))
    return calls


def test_a_resumed_study_takes_its_figures_from_the_log(tmp_path, stand_in_runs):
    first = size.Study(EXTRACTED, SCHEMATIC, tmp_path, pool=None)
    points = [size.start(), size.start() + np.array([0.1, 0.0, -0.2, 0.3])]
    measured = [first.measure(x, thick) for x, thick in zip(points, [(), ("MND3", "MPD3")])]
    assert len(stand_in_runs) == 2
    again = size.Study(EXTRACTED, SCHEMATIC, tmp_path, pool=None, resume=True)
    assert again.resumed == 2
    assert [again.measure(x, thick) for x, thick in zip(points, [(), ("MND3", "MPD3")])] == measured
    assert len(stand_in_runs) == 2
    assert again.measure(points[1], ()) != measured[1] and len(stand_in_runs) == 3


def test_a_study_that_does_not_resume_starts_a_new_log(tmp_path, stand_in_runs):
    size.Study(EXTRACTED, SCHEMATIC, tmp_path, pool=None).measure(size.start(), ())
    fresh = size.Study(EXTRACTED, SCHEMATIC, tmp_path, pool=None)
    assert fresh.cache == {} and len((tmp_path / "points.log").read_text().splitlines()) == 1


def test_a_log_of_other_netlists_fails(tmp_path, stand_in_runs):
    size.Study(EXTRACTED, SCHEMATIC, tmp_path, pool=None).measure(size.start(), ())
    other = tmp_path / "other.spice"
    other.write_text(EXTRACTED.read_text() + "* one more line\n")
    with pytest.raises(SizeError, match="not a log of these netlists"):
        size.Study(other, SCHEMATIC, tmp_path, pool=None, resume=True)


@pytest.mark.parametrize("old, new", [
    ("p_w=", "p_x="),
    ("p_w=", "p_w=nan#"),
    ("td_down_ns=", "td_down_ns=two#"),
    ("x=", "x=0.0,"),
    ("thick=", "thin="),
])
def test_a_garbled_log_line_fails(tmp_path, stand_in_runs, old, new):
    size.Study(EXTRACTED, SCHEMATIC, tmp_path, pool=None).measure(size.start(), ())
    log = tmp_path / "points.log"
    head, line = log.read_text().splitlines()
    log.write_text(f"{head}\n{line.replace(old, new, 1).replace('#', ' ')}\n")
    with pytest.raises(SizeError, match="unparsed line"):
        size.Study(EXTRACTED, SCHEMATIC, tmp_path, pool=None, resume=True)


def test_a_point_before_the_start_is_measured_fails(tmp_path, stand_in_runs):
    study = size.Study(EXTRACTED, SCHEMATIC, tmp_path, pool=None)
    with pytest.raises(SizeError, match="no P0 or Td0"):
        study.point(size.start(), ())
    study.begin()
    assert study.point(size.start(), ()).plain == 2.0


# the report

def outcome(fun, misses, x=None, ss=None):
    x = size.start() if x is None else x
    row = {"power": 30e-6, "ss": ss or td(1.95, 1.9), "tt": td(1.1, 1.0), "plain": 1.9, "objective": fun}
    return {"result": types.SimpleNamespace(nit=3, nfev=7, status=1, message="Maximum number of iterations has been "
                                            "exceeded.", x=x, fun=fun), "iterates": [row, row], "misses": misses}


def study_stand_in():
    base = size.Point(2.5, 2.0, 29e-6, td(2.2, 2.0))
    return types.SimpleNamespace(base=base, target=AIM, resumed=4)


def test_the_report_names_the_choice_the_others_and_the_second_calculation(tmp_path):
    outcomes = {(): outcome(1.9, []), ("MPD3",): outcome(1.8, ["ss: ulcx_td45 at 45f: td_ns 2.1 above 2"]),
                ("MND3",): {"error": "CG made no iteration"},
                ("MND3", "MPD3"): outcome(2.5, ["not checked"], ss=td(1.9, 2.1))}
    ray = [(1.5, size.Point(2.1, 2.1, 34e-6, td(1.87, 1.74)))]
    checks = {"tt": {("loads", "45f"): {"td_ns": 1.0, "other": 3.0}}}
    size.report(tmp_path / "sizing.md", "test", 600.0, 8, study_stand_in(), ["MND3", "MPD3"], outcomes, (), checks,
                central=1.0, forward=1.1, maxiter=8, ray=ray)
    text = (tmp_path / "sizing.md").read_text()
    assert text.startswith("<!-- reports/sizing.md: generated by huvox.study.size")
    assert "The chosen combination is all thin" in text
    assert "MPD3 thick (objective 1.800000; at its last iterate P 30.00 uW at tt, Td_up 1.9500 and Td_down 1.9000 ns at ss; ss: ulcx_td45" in text
    assert "Td_down 2.1000 ns at ss, past the ulcx_td45 row's 2 ns; not checked)" in text
    assert "MND3 thick (failed: CG made no iteration)" in text and "within 20 %" in text
    assert "4 points' figures were taken from an earlier run's points.log" in text
    assert "grows from the start's at every multiple measured" in text
    assert "| tt | loads 45f | td_ns 1 |" in text


def test_a_report_with_no_choice_says_no_sizes_were_written(tmp_path):
    outcomes = {(): outcome(1.9, ["tt: ulcx_td45 at 45f: no td_ns"])}
    size.report(tmp_path / "sizing.md", "test", 60.0, 8, study_stand_in(), ["MND3", "MPD3"], outcomes, None, {},
                math.nan, math.nan, ray=[(1.5, size.Point(1.9, 1.9, 26e-6, td(1.87, 1.74)))])
    text = (tmp_path / "sizing.md").read_text()
    assert "so no sizes were written" in text and "is below the start's at 1.5" in text


@pytest.mark.parametrize("central, forward, says", [(1.0, 1.2, "within 20 %"), (1.0, 1.21, "21 % apart"),
                                                    (-1.0, -0.79, "21 % apart"), (0.0, 0.1, "inf % apart")])
def test_the_second_calculation_is_judged_at_20_percent(tmp_path, central, forward, says):
    size.report(tmp_path / "sizing.md", "test", 60.0, 8, study_stand_in(), ["MND3"], {(): outcome(1.9, [])}, (), {},
                central, forward)
    assert says in (tmp_path / "sizing.md").read_text()


# the difference step near a bound

@pytest.mark.parametrize("m, moved", [(1.0, 1.01), (2.97, 2.97 * 1.01), (2.98, 2.98 * 0.99), (0.5001, 0.5001 * 1.01)])
def test_the_step_goes_up_unless_that_leaves_the_range(m, moved):
    assert size.step(m, size.STEP) == pytest.approx(moved, rel=1e-15)


@pytest.mark.parametrize("m, share", [(1.0, 2.5), (math.nan, 0.01), ("one", 0.01)])
def test_a_step_that_leaves_the_range_either_way_fails(m, share):
    with pytest.raises(SizeError):
        size.step(m, share)


@pytest.mark.parametrize("m", [1.0, 2.98])
def test_the_gradient_near_the_upper_bound_is_a_backward_difference(tmp_path, m):
    """A stand-in whose objective is linear in each multiple: each component is the secant of the
    multiple over the step, 1 % up at 1.0 and 1 % down at 2.98, where 1 % up leaves the range.
    Near the bound that secant is well off the tangent (0.032 against 0.0198 at 2.98)."""
    import concurrent.futures
    slopes = np.array([1.0, -2.0, 0.5, 3.0])

    class Linear(size.Study):
        def __init__(self, pool):
            self.pool = pool

        def point(self, x, thick):
            value = float(slopes @ np.array([size.multiple(v) for v in x]))
            return size.Point(value, value, 1.0, {})

    x = np.full(4, size.variable(m))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        _, gradient = Linear(pool).evaluate(x, ())
    moved = m * (1.01 if m < 2.9 else 0.99)
    secant = (moved - m) / (size.variable(moved) - x[0])
    assert gradient == pytest.approx(slopes * secant, rel=1e-9)
