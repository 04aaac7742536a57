import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from huvox.study import rank, size
from huvox.study.size import HIGH, LOW, SizeError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "study" / "size_cases.spice"
EXTRACTED = ROOT / "build" / "extracted" / "hu_ulc_1.spice"
MATCHED = {
    "X0": "MPD0", "X1": "MPD0", "X2": "MND0", "X3": "MND1", "X4": "MND2", "X5": "MPD1", "X6": "MPD2",
    "X7": "MPD3", "X8": "MND3", "X9": "MPD4", "X10": "MPD4", "X11": "MND4", "X13": "MND4",
    "X12": "MND5", "X14": "MND5", "X15": "MPS1", "X16": "MNS1", "X18": "MND6",
}
FIGURE = re.compile(r"(?<![^\s+])(w|ad|as|pd|ps|l)=(\S+)")
SUFFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "p": 1e-12, "f": 1e-15}


def value(text):
    number, suffix = re.fullmatch(r"([-+.\de]+?)([a-z]*)", text).groups()
    return float(number) * SUFFIX[suffix]


def statements(text, cell):
    """{finger name: (model, {parameter: value in SI units})} over a subckt's fingers."""
    _, found, _ = rank.fingers(text, cell)
    return {finger.name: (finger.model, {key: value(raw) for key, raw in FIGURE.findall(finger.line)})
            for finger in found}


def scaled(multiples, text=None, **options):
    return size.scale(CASES.read_text() if text is None else text, "down_fingers", MATCHED, multiples, **options)


# groups

def test_the_groups_hold_the_paths_devices_only():
    _, devices, _ = rank.fingers((ROOT / "netlist" / "hu_ulc_1.spice").read_text(), "hu_ulc_1")
    paths = {device.name.lstrip("X") for device in devices if re.fullmatch(r"XM[NP][UD]\d\w*", device.name)}
    grouped = [name for group in size.GROUPS.values() for name in group]
    assert len(grouped) == len(set(grouped)) == 34 and set(grouped) == paths
    kinds = {device.name.lstrip("X"): device.model for device in devices}
    for group, members in size.GROUPS.items():
        assert {kinds[name][-4:] for name in members} == {group[-1] + "mos"}


# transform

@pytest.mark.parametrize("m", [LOW, HIGH, LOW - 1e-9, HIGH + 1e-9, math.nan, math.inf, -math.inf, "one", None])
def test_a_multiple_at_or_past_a_bound_has_no_variable(m):
    with pytest.raises(SizeError):
        size.variable(m)


@pytest.mark.parametrize("m", [LOW + 1e-9, HIGH - 1e-9])
def test_a_multiple_just_inside_a_bound_has_a_variable(m):
    assert size.multiple(size.variable(m)) == pytest.approx(m, abs=1e-12)


def test_the_start_lies_strictly_inside_with_a_slope():
    start = size.variable(1.0)
    assert LOW < size.multiple(start) < HIGH and size.multiple(start) == pytest.approx(1.0, abs=1e-12)
    step = 1e-6
    slope = (size.multiple(start + step) - size.multiple(start - step)) / (2 * step)
    assert slope == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("x", np.linspace(-5.0, 5.0, 11))
def test_the_variable_round_trips(x):
    assert size.variable(size.multiple(x)) == pytest.approx(x, abs=1e-12)
    assert LOW < size.multiple(x) < HIGH


@pytest.mark.parametrize("m", [0.6, 1.0, 1.7, 2.9])
def test_the_multiple_round_trips(m):
    assert size.multiple(size.variable(m)) == pytest.approx(m, abs=1e-12)


@pytest.mark.parametrize("x", [math.nan, math.inf, "x"])
def test_a_variable_that_is_no_finite_number_fails(x):
    with pytest.raises(SizeError):
        size.multiple(x)


# finger scaling

def test_every_finger_of_a_group_scales_and_nothing_else_moves():
    before, text = CASES.read_text(), scaled({"down_n": 1.5, "down_p": 0.8})
    old, new = statements(before, "down_fingers"), statements(text, "down_fingers")
    for name, device in MATCHED.items():
        factor = {"MN": 1.5, "MP": 0.8}[device[:2]] if device[:3] in ("MND", "MPD") else 1.0
        assert new[name][0] == old[name][0]
        for key, figure in old[name][1].items():
            assert new[name][1][key] == pytest.approx(figure * (1.0 if key == "l" else factor), rel=1e-12)
    assert "X11 drv dnb VSS VSS sg13_hv_nmos ad=0.1596p pd=1.41u as=0.2856p ps=2.7u w=2.52u l=0.45u pre_layout=0" in text
    assert "X2 vind VIN VSS VSS sg13_hv_nmos ad=8.55e-14 pd=1.02u" in text
    assert "+ ad=0.1596p pd=1.41u as=0.1596p ps=1.41u w=3.36u l=0.45u pre_layout=0" in text
    changed = [line for line, was in zip(text.splitlines(), before.splitlines()) if line != was]
    assert len(text.splitlines()) == len(before.splitlines()) and len(changed) == 16


def test_only_the_named_group_moves():
    before, text = CASES.read_text(), scaled({"down_p": 2.0})
    kept = [line for line in before.splitlines(keepends=True) if not re.match(r"X(0|1|5|6|7|9|10) ", line)]
    assert [line for line in text.splitlines(keepends=True) if not re.match(r"X(0|1|5|6|7|9|10) ", line)] == kept
    assert "X9 drv dnb VDDL VDDL sg13_hv_pmos ad=0.3068p pd=3.4u as=0.3068p ps=3.4u w=7.08u" in text


def test_a_later_subckt_is_left_alone():
    text = scaled({"down_n": 2.5, "down_p": 2.5})
    assert text.split(".ends\n")[-2] == CASES.read_text().split(".ends\n")[-2]


def test_a_thick_device_takes_the_thick_model_and_length():
    before, text = CASES.read_text(), scaled({}, thick=("MND3", "MPD3"), thick_length=0.45)
    changed = [line for line, was in zip(text.splitlines(), before.splitlines()) if line != was]
    assert changed == [
        "X7 dnb d2 VDDL VDDL sg13_hv_pmos ad=0.209p pd=1.48u as=0.374p ps=2.88u w=3.3u l=0.45u pre_layout=0",
        "X8 VSS d2 dnb VSS sg13_hv_nmos ad=0.19p pd=1.76u as=0.1p ps=0.9u w=1u l=0.45u pre_layout=0",
    ]


def test_a_thick_device_in_a_group_also_scales():
    models = statements(scaled({"down_n": 2.0}, thick=("MND3",), thick_length=0.5), "down_fingers")
    assert models["X8"][0] == "sg13_hv_nmos"
    assert models["X8"][1]["w"] == pytest.approx(2e-6) and models["X8"][1]["l"] == pytest.approx(0.5e-6)


@pytest.mark.parametrize("m", [LOW + 1e-9, HIGH - 1e-9])
def test_a_multiple_just_inside_a_bound_scales(m):
    assert statements(scaled({"down_n": m}), "down_fingers")["X3"][1]["w"] == pytest.approx(1.68e-6 * m, rel=1e-12)


@pytest.mark.parametrize("multiples, options, reason", [
    ({"down_n": LOW}, {}, "not inside"),
    ({"down_n": HIGH}, {}, "not inside"),
    ({"down_n": LOW - 1e-9}, {}, "not inside"),
    ({"down_p": HIGH + 1e-9}, {}, "not inside"),
    ({"down_p": math.nan}, {}, "not finite"),
    ({"down_p": "1.2"}, {}, "no number"),
    ({"side_n": 1.2}, {}, "no width group 'side_n'"),
    ({"up_n": 1.2}, {}, "group up_n names devices that no finger was gathered to: MNU0, MNU1"),
    ({}, {"thick": ("MND4",), "thick_length": 0.45}, "MND4 is to be made thick but is not thin"),
    ({}, {"thick": ("MNX",), "thick_length": 0.45}, "MNX is to be made thick but no finger"),
    ({}, {"thick": ("MND3",)}, "the thick length"),
    ({}, {"thick": ("MND3",), "thick_length": 0.0}, "not positive"),
])
def test_unusable_multiples_or_thick_choices_fail(multiples, options, reason):
    with pytest.raises(SizeError, match=re.escape(reason)):
        scaled(multiples, **options)


@pytest.mark.parametrize("old, new, reason", [
    ("X11 drv dnb VSS VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u w=1.68u",
     "X11 drv dnb VSS VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u", "a finger of MND4 with 0 w="),
    ("ps=1.8u w=1.68u l=0.45u pre_layout=0\nX13", "ps=1.8u w=1.68u w=1u l=0.45u pre_layout=0\nX13", "with 2 w="),
    ("w=2.24u l=0.45u pre_layout=0\nX5", "w=2.24um2 l=0.45u pre_layout=0\nX5", "no number, w=2.24um2"),
    ("w=2.24u l=0.45u pre_layout=0\nX5", "w={2.24u} l=0.45u pre_layout=0\nX5", "no number, w={2.24u}"),
    ("X16 s1b", "R1 s1b S1 1k\nX16 s1b", "a resistor"),
    ("X16 s1b", "X17 s1b S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u\nX16 s1b", "not gathered: X17"),
    ("X16 s1b S1 VSS VSS sg13_lv_nmos ad=0.1p pd=0.9u as=0.1p ps=0.9u w=0.5u l=0.13u pre_layout=0\n", "",
     "fingers gathered but not in .subckt down_fingers: X16"),
    (".subckt down_fingers", ".subckt elsewhere", "no .subckt down_fingers"),
])
def test_missing_or_garbled_finger_lines_fail(old, new, reason):
    text = CASES.read_text()
    assert old in text
    with pytest.raises(SizeError, match=re.escape(reason)):
        scaled({"down_n": 2.0}, text.replace(old, new))


def test_letters_after_a_scale_factor_stay():
    text = CASES.read_text().replace("w=2.24u l=0.45u pre_layout=0\nX5", "w=2.24um l=0.45u pre_layout=0\nX5")
    assert "w=4.48um l=0.45u" in scaled({"down_n": 2.0}, text)


def test_a_thick_finger_without_a_length_fails():
    text = CASES.read_text().replace("w=1u l=0.13u", "w=1u")
    with pytest.raises(SizeError, match="moved thick without l="):
        scaled({}, text, thick=("MND3",), thick_length=0.45)


# the extracted cell

@pytest.fixture(scope="module")
def extracted():
    text = EXTRACTED.read_text()
    _, found, _ = rank.fingers(text, "hu_ulc_1")
    _, devices, _ = rank.fingers((ROOT / "netlist" / "hu_ulc_1.spice").read_text(), "hu_ulc_1")
    schematic = [dataclasses.replace(device, name=device.name.lstrip("Xx")) for device in devices]
    return text, rank.gather(found, schematic)


def test_the_extracted_up_nmos_width_scales_by_its_multiple(extracted):
    text, matched = extracted
    m = 1.7
    old, new = statements(text, "hu_ulc_1"), statements(size.scale(text, "hu_ulc_1", matched, {"up_n": m}), "hu_ulc_1")
    group = [name for name in old if matched[name] in size.GROUPS["up_n"]]
    assert len(group) == 26
    assert sum(new[name][1]["w"] for name in group) == pytest.approx(m * sum(old[name][1]["w"] for name in group), rel=1e-12)
    assert all(new[name] == old[name] for name in old if name not in group)
    lines = text.splitlines()
    moved = [line for line, was in zip(size.scale(text, "hu_ulc_1", matched, {"up_n": m}).splitlines(), lines) if line != was]
    assert len(moved) == len(group)


def test_a_multiple_of_one_leaves_the_extracted_cell_as_it_was(extracted):
    text, matched = extracted
    assert size.scale(text, "hu_ulc_1", matched, dict.fromkeys(size.GROUPS, 1.0)) == text


# fingers

@pytest.mark.parametrize("total, limit, count", [
    (1.68 - 1e-6, 0.56, 3),
    (1.68, 0.56, 3),
    (3 * 0.56, 0.56, 3),
    (1.68 + 0.5e-9, 0.56, 3),
    (1.68 + 2e-9, 0.56, 4),
    (1.68 + 1e-6, 0.56, 4),
    (0.55, 0.56, 1),
    (0.56, 0.56, 1),
    (0.57, 0.56, 2),
    (1e-12, 0.56, 1),
])
def test_a_width_takes_the_fewest_fingers_within_the_limit(total, limit, count):
    assert size.fingers(total, limit) == count


@pytest.mark.parametrize("total, limit", [(0.0, 0.56), (-1.0, 0.56), (1.0, 0.0), (1.0, -0.56), (math.nan, 0.56),
                                          (1.0, math.inf), ("wide", 0.56), (1.0, None)])
def test_a_width_or_limit_that_is_not_positive_fails(total, limit):
    with pytest.raises(SizeError):
        size.fingers(total, limit)


@pytest.mark.parametrize("model, bulk, limit", [
    ("sg13_hv_nmos", "VSS", 0.56),
    ("sg13_lv_nmos", "VSS", 1.18),
    ("sg13_lv_pmos", "VDDL", 1.19),
    ("sg13_hv_pmos", "VDDH", 0.69),
    ("sg13_hv_pmos", "VDDL", 0.59),
    ("SG13_HV_PMOS", "vddl", 0.59),
])
def test_each_band_gives_its_finger_limit(model, bulk, limit):
    assert size.finger_limit(model, bulk) == pytest.approx(limit, abs=1e-12)


def test_a_thick_inverter_pmos_at_its_baseline_width_takes_six_fingers():
    assert size.fingers(3.3, size.finger_limit("sg13_hv_pmos", "VDDL")) == 6


@pytest.mark.parametrize("model, bulk", [("sg13_hv_pmos", "VSS"), ("sg13_lv_pmos", "VDDH"), ("sg13_hv_nmos", "VDDH"),
                                         ("rppd", "VSS"), (None, None)])
def test_a_model_no_band_holds_fails(model, bulk):
    with pytest.raises(SizeError, match="no band holds"):
        size.finger_limit(model, bulk)


# choice

@pytest.mark.parametrize("results, chosen", [
    ({(): (1.0, []), ("MND3",): (0.9, [])}, ("MND3",)),
    ({(): (0.9, []), ("MND3",): (1.0, [])}, ()),
    ({("MND3",): (1.0, []), (): (0.9, [])}, ()),
    ({("MND3", "MPD3"): (0.97, []), ("MPD3",): (0.98, []), (): (0.99, [])}, ("MND3", "MPD3")),
    ({("MND3", "MPD3"): (0.99, []), ("MPD3",): (0.98, []), (): (0.97, [])}, ()),
])
def test_the_least_objective_is_chosen(results, chosen):
    assert size.choose(results) == chosen


def test_a_combination_with_a_miss_is_never_chosen():
    results = {(): (1.0, []), ("MND3", "MPD3"): (0.5, ["ulcx_td45 at ss"]), ("MND3",): (0.6, ["ulcx_power_up at tt"])}
    assert size.choose(results) == ()


def test_equal_objectives_go_to_the_fewer_thick_devices():
    assert size.choose({("MND3",): (1.0, []), (): (1.0, [])}) == ()
    assert size.choose({("MND3", "MPD3"): (0.8, []), ("MPD3",): (0.8, [])}) == ("MPD3",)


def test_every_combination_missing_fails_naming_each():
    results = {(): (1.0, ["ulcx_td45 at ss"]), ("MND3",): (0.9, ["ulcx_td45 at ss", "ulcx_lv_max at tt"])}
    with pytest.raises(SizeError, match=re.escape("all thin misses ulcx_td45 at ss; MND3 thick misses ulcx_td45 at ss, "
                                                  "ulcx_lv_max at tt")):
        size.choose(results)


@pytest.mark.parametrize("results", [
    {(): (math.nan, []), ("MND3",): (1.0, [])},
    {(): (1.0, []), ("MND3",): (math.nan, ["ulcx_td45 at ss"])},
    {(): (math.inf, [])},
    {(): ("low", [])},
    {(): 1.0},
    {(): (1.0, "ulcx_td45 at ss")},
    {},
])
def test_a_nan_or_garbled_result_fails(results):
    with pytest.raises(SizeError):
        size.choose(results)


# conjugate gradient

LOWEST = np.array([0.3, -1.2, 2.0, 0.5])
WEIGHTS = np.array([1.0, 2.0, 3.0, 4.0])


def bowl(x):
    return float(np.sum(WEIGHTS * (x - LOWEST) ** 2)) + 1.0, 2 * WEIGHTS * (x - LOWEST)


def test_cg_finds_a_shifted_bowls_lowest_point():
    calls = []

    def counted(x):
        calls.append(x.copy())
        return bowl(x)

    result = size.minimize(counted, np.zeros(4), maxiter=50)
    assert result.nit >= 1 and np.allclose(result.x, LOWEST, atol=1e-5) and result.fun == pytest.approx(1.0, abs=1e-9)
    assert len(calls) == result.nfev


def test_a_flat_objective_fails_as_no_iteration():
    returned = []
    with pytest.raises(SizeError, match="no iteration"):
        returned.append(size.minimize(lambda x: (2.0, np.zeros(4)), np.zeros(4), maxiter=10))
    assert not returned


@pytest.mark.parametrize("evaluate", [
    lambda x: (math.nan, np.zeros(4)),
    lambda x: (1.0, np.full(4, math.nan)),
    lambda x: bowl(x) if np.all(x == 0) else (math.nan, bowl(x)[1]),
    lambda x: (1.0, np.zeros(3)),
    lambda x: 1.0,
])
def test_a_nan_or_garbled_evaluation_fails(evaluate):
    with pytest.raises(SizeError):
        size.minimize(evaluate, np.zeros(4), maxiter=10)


@pytest.mark.parametrize("x0, maxiter", [([], 5), ([[0.0]], 5), ([math.nan], 5), (None, 5), ([0.0], 0), ([0.0], 2.5),
                                         ([0.0], True)])
def test_an_unusable_start_or_maxiter_fails(x0, maxiter):
    with pytest.raises(SizeError):
        size.minimize(bowl, x0, maxiter)


@pytest.mark.parametrize("gain, ok", [(0.0, False), (-1e-12, True), (1e-12, False)])
def test_a_run_must_end_below_its_start(monkeypatch, gain, ok):
    def stand_in(fun, x0, jac, method, options, callback=None):
        start, _ = fun(x0)
        return optimize.OptimizeResult(x=x0, fun=start + gain, nit=1, nfev=1, success=True, message="stand-in")

    monkeypatch.setattr(size.optimize, "minimize", stand_in)
    if ok:
        assert size.minimize(bowl, np.zeros(4), maxiter=5).fun < bowl(np.zeros(4))[0]
    else:
        with pytest.raises(SizeError, match="no lower than the start"):
            size.minimize(bowl, np.zeros(4), maxiter=5)
