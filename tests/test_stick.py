"""The stick parser: each malformed input stops with its file, its line and the reason."""
import shutil
from pathlib import Path

import pytest

from huvox.stick import StickError, parse

CASES = Path(__file__).parent / "cases" / "stick"
ROOT = Path(__file__).resolve().parent.parent


def stick(name):
    return CASES / name / "layout.stick"


def test_a_good_stick_parses():
    found = parse(stick("t_ok"))
    assert found.name == "t_ok"
    assert [column.kind for column in found.columns] == ["diff", "gate", "diff"]
    assert found.devices["MP1"].kind == "sg13_lv_pmos" and found.devices["MN1"].kind == "sg13_lv_nmos"
    assert found.devices["MN1"].nf == 1 and found.devices["MP1"].w == 1.0
    assert [pin.net for pin in found.pins] == ["A", "Y"]
    assert found.jumpers == [("VSS", 0, 6, 8)]


def test_hu_tap_parses():
    found = parse(ROOT / "cells" / "hu_tap" / "layout.stick")
    assert found.width == 4 and not found.devices and found.jumpers


@pytest.mark.parametrize("case, line, reason", [
    ("unknown_keyword", 3, "unknown keyword 'via'"),
    ("no_size", 3, "MN1 has no size"),
    ("thin_in_hv_band", 3, "lv device, which may not sit in the hv band"),
    ("off_grid", 3, "off the track grid"),
    ("off_grid_fraction", 3, "off the track grid"),
    ("two_pins", 6, "two pins claim the net A"),
])
def test_stops_with_file_line_and_reason(case, line, reason):
    with pytest.raises(StickError) as caught:
        parse(stick(case))
    assert f"{stick(case)}:{line}: " in str(caught.value)
    assert reason in str(caught.value)


def test_size_with_no_device_names_the_sizes_file():
    with pytest.raises(StickError) as caught:
        parse(stick("size_without_device"))
    assert f"{CASES / 'size_without_device' / 'sizes.toml'}:3: " in str(caught.value)
    assert "MN2 names no device" in str(caught.value)


def test_fingers_must_match_the_gate_columns():
    with pytest.raises(StickError, match="nf = 2 but stands in 1 gate columns"):
        parse(stick("fingers"))


def test_garbled_sizes_and_missing_files_stop():
    with pytest.raises(StickError, match="sizes.toml"):
        parse(stick("garbled_sizes"))
    with pytest.raises(StickError, match="cannot read"):
        parse(CASES / "nothing_here" / "layout.stick")


def test_poly_bar_and_metal2_link_parse():
    found = parse(stick("t_bar"))
    bars = [wire for wire in found.wires if wire.layer == "poly"]
    links = [wire for wire in found.wires if wire.layer == "m2"]
    assert [(bar.net, bar.x, bar.k) for bar in bars] == [("A", ("c2", "c4"), (9, 9))]
    assert [(link.net, link.x, link.k) for link in links] == [("A", ("t3", "t3"), (7, 12))]


@pytest.mark.parametrize("case, reason", [
    ("bar_other_gate", "the poly bar of A crosses column 4, the gate of B"),
    ("bar_on_diff", "a poly bar starts and ends on gate columns"),
    ("m2_two_tracks", "a Metal2 link runs on one Metal2 track (tN) between two Metal1 tracks"),
])
def test_bad_bars_and_links_stop(case, reason):
    with pytest.raises(StickError) as caught:
        parse(stick(case))
    assert f"{stick(case)}:7: " in str(caught.value)
    assert reason in str(caught.value)


def test_a_pin_on_metal2_stops(tmp_path):
    shutil.copytree(CASES / "t_ok", tmp_path / "t_ok")
    path = tmp_path / "t_ok" / "layout.stick"
    path.write_text(path.read_text().replace("pin A m1 t0..t1 k 8", "pin A m2 t0..t1 k 8"))
    with pytest.raises(StickError, match="'m2' is no wiring layer of a cell pin"):
        parse(path)


def test_tap_columns_parse():
    found = parse(stick("tap_ok"))
    assert [column.kind for column in found.columns] == ["diff", "gate", "diff", "tap", "diff", "gate", "diff"]
    tap = found.columns[3]
    assert tap.nets == ("VDDL", "VSS", None) and tap.devices == () and tap.line == 8


@pytest.mark.parametrize("case, line, reason", [
    ("tap_wrong_tie", 5, "a tap in the hv band ties VDDH, not VDDL"),
    ("tap_no_tie", 5, "a tap column with no tap"),
    ("tap_first", 2, "a tap column stands between two columns that are no taps"),
    ("tap_last", 5, "a tap column stands between two columns that are no taps"),
    ("tap_twice", 5, "a tap column stands between two columns that are no taps"),
    ("tap_malformed", 5, "a tap column gives one tie a band (lv p hv)"),
])
def test_bad_tap_columns_stop(case, line, reason):
    with pytest.raises(StickError) as caught:
        parse(stick(case))
    assert f"{stick(case)}:{line}: " in str(caught.value)
    assert reason in str(caught.value)


def _edited(tmp_path, case, old, new):
    """A copy of the case with one piece of text changed, and the line it stands on."""
    shutil.copytree(CASES / case, tmp_path / case)
    path = tmp_path / case / "layout.stick"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return path, text[:text.index(old)].count("\n") + 1


def test_labelled_stick_parses_as_its_numbered_twin():
    labelled, numbered = parse(stick("t_label")), parse(stick("t_bar"))
    assert labelled.columns == numbered.columns
    assert labelled.wires == numbered.wires
    assert labelled.poly_contacts == numbered.poly_contacts == [(2, 9, 13)]
    assert labelled.devices == numbered.devices and labelled.jumpers == numbered.jumpers


@pytest.mark.parametrize("old, new, reason", [
    ("pc    @g1 k 9", "pc    @g9 k 9", "no column is labelled @g9"),
    ("m1 @g1 k 9..12", "m1 @nowhere k 9..12", "no column is labelled @nowhere"),
    ("poly @g1..@g2", "poly @g1..@gx", "no column is labelled @gx"),
    ("@g2\n", "@g1\n", "'@g1' is no new column label"),
    ("@drain\n", "@1x\n", "'@1x' is no new column label"),
    ("@drain\n", "@\n", "'@' is no new column label"),
    ("m1 @drain k 8..10", "m1 @1x k 8..10", "'@1x' is no x position"),
    ("pc    @g1 k 9", "pc    @ k 9", "'pc COLUMN k TRACK'"),
    ("pc    @g1 k 9", "pc    @drain k 9", "column 3 is no gate column"),
    ("poly @g1..@g2", "poly @g1..@drain", "a poly bar starts and ends on gate columns"),
])
def test_bad_labels_stop(tmp_path, old, new, reason):
    path, line = _edited(tmp_path, "t_label", old, new)
    with pytest.raises(StickError) as caught:
        parse(path)
    assert f"{path}:{line}: " in str(caught.value)
    assert reason in str(caught.value)


def test_uncontacted_diffusion_parses():
    found = parse(stick("series_thin"))
    nets = [column.nets for column in found.columns if column.kind == "diff"]
    assert nets == [(None, "VSS", None), (None, "~", None), (None, "Y", None)]


@pytest.mark.parametrize("case, old, new, reason", [
    ("series_thin", "-         ~         -", "-         ~~        -", "'~~' is no net name"),
    ("series_thin", "-         ~         -", "-         ~Y        -", "'~Y' is no net name"),
    ("series_thin", "-         ~         -", "-         Y~        -", "'Y~' is no net name"),
    ("series_thin", "gate  A  -      MN1:lv", "gate  ~  -      MN1:lv", "a gate column gives its net"),
    ("tap_ok", "tap   VDDL      VSS       -", "tap   VDDL      ~         -", "a tap in the p band ties VSS, not ~"),
])
def test_other_words_in_place_of_a_net_stop(tmp_path, case, old, new, reason):
    path, line = _edited(tmp_path, case, old, new)
    with pytest.raises(StickError) as caught:
        parse(path)
    assert f"{path}:{line}: " in str(caught.value)
    assert reason in str(caught.value)


def test_jumpers_parse_with_their_net(tmp_path):
    assert parse(stick("jumper_vddl")).jumpers == [("VSS", 0, 6, 9), ("VDDL", 3, 9, 10)]
    path, _ = _edited(tmp_path, "jumper_vddl", "jumper t 0 k 6", "jumper VSS t 0 k 6")
    assert parse(path).jumpers == [("VSS", 0, 6, 9), ("VDDL", 3, 9, 10)]


@pytest.mark.parametrize("new", [
    "jumper VDDH t 3 k 9",
    "jumper vddl t 3 k 9",
    "jumper VDDL VSS t 3 k 9",
    "jumper VDDL 3 k 9",
    "jumper VDDL t 3 k",
])
def test_bad_jumpers_stop(tmp_path, new):
    path, line = _edited(tmp_path, "jumper_vddl", "jumper VDDL t 3 k 9", new)
    with pytest.raises(StickError) as caught:
        parse(path)
    assert f"{path}:{line}: 'jumper [VSS|VDDL] t N k TRACK'" in str(caught.value)
