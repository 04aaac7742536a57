import math
from pathlib import Path

import pytest

from huvox.study import td

ROOT = Path(__file__).resolve().parent.parent
PULL = ROOT / "tests" / "cases" / "benches" / "pull_models.spice"


def figures(up=(1.2, 1.5), down=(0.9, 1.0)):
    return {"tdr_up_ns": up[0], "tdf_up_ns": up[1], "tdr_down_ns": down[0], "tdf_down_ns": down[1]}


@pytest.mark.parametrize("up, down, td_up, td_down, td_ns", [
    ((1.2, 1.5), (0.9, 1.0), 1.5, 1.0, 1.5),
    ((1.5, 1.2), (1.0, 0.9), 1.5, 1.0, 1.5),
    ((0.9, 1.0), (1.2, 1.5), 1.0, 1.5, 1.5),
    ((1.0, 0.9), (1.5, 1.2), 1.0, 1.5, 1.5),
    ((1.1, 1.1), (1.1, 1.1), 1.1, 1.1, 1.1),
])
def test_td_is_the_worse_mode_of_the_worse_edges(up, down, td_up, td_down, td_ns):
    assert td.verdict(figures(up, down)) == {"td_up_ns": td_up, "td_down_ns": td_down, "td_ns": td_ns}


def test_one_picosecond_shows():
    base = td.verdict(figures((1.2, 1.5), (0.9, 1.4999)))["td_ns"]
    assert td.verdict(figures((1.2, 1.5), (0.9, 1.501)))["td_ns"] - base == pytest.approx(0.001)


@pytest.mark.parametrize("name, value, reason", [
    ("tdf_down_ns", None, "no tdf_down_ns"),
    ("tdr_up_ns", math.nan, "not a positive delay"),
    ("tdr_up_ns", -0.2, "not a positive delay"),
    ("tdf_up_ns", 0.0, "not a positive delay"),
])
def test_a_missing_or_unusable_edge_fails(name, value, reason):
    found = figures()
    if value is None:
        del found[name]
    else:
        found[name] = value
    with pytest.raises(td.TdError, match=reason):
        td.verdict(found)


def test_the_printed_figures_read_back_and_a_garbled_file_fails():
    text = "tdr_up_ns = 1.2\ntdf_up_ns = 1.5\ntdr_down_ns = 0.9\ntdf_down_ns = 1\nop_fallback = 0\n# a note\n"
    assert td.verdict(td.read(text))["td_ns"] == 1.5
    with pytest.raises(td.TdError, match="unparsed line"):
        td.read(text + "tdf_up_ns 1.5\n")
    with pytest.raises(td.TdError, match="unparsed value"):
        td.read("tdr_up_ns = 1.2x\n")


def test_a_stand_in_with_hand_delays(tmp_path):
    """model_ulc_pull charges 45 fF through 10 kohm on a rise and 20 kohm on a fall in both modes:
    0.45 ns ln 2 and 0.90 ns ln 2, so Td is the fall's in both."""
    found = td.verdict(td.simulate(PULL, "tt", tmp_path, subckt="model_ulc_pull"))
    assert found["td_ns"] == pytest.approx(0.9 * math.log(2), abs=0.005)
    assert found["td_up_ns"] == pytest.approx(found["td_down_ns"], abs=0.005)
