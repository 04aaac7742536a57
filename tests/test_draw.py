"""The drawer: deterministic output, the template's supply shapes, and pins that a router can reach."""
import dataclasses
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from huvox.draw import Drawer, DrawError, build, farthest
from huvox.stick import parse
from tech.rules import Rules, load_layers, load_rules
from tech.template import template

CASES = Path(__file__).parent / "cases"


def test_same_input_same_bytes(tmp_path):
    one, _ = build("hu_tap", out=tmp_path / "one.gds")
    two, _ = build("hu_tap", out=tmp_path / "two.gds")
    assert one.read_bytes() == two.read_bytes()


def test_same_input_same_bytes_with_devices(tmp_path):
    one, _ = build("t_ok", cells_dir=CASES / "stick", out=tmp_path / "one.gds")
    two, _ = build("t_ok", cells_dir=CASES / "stick", out=tmp_path / "two.gds")
    assert one.read_bytes() == two.read_bytes()


def test_hu_tap_carries_the_template(tmp_path):
    path, drawer = build("hu_tap", out=tmp_path / "hu_tap.gds")
    layers, t = load_layers(), template()
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("hu_tap")
    m1 = db.Region(cell.shapes(layout.layer(*layers["Metal1"])))
    width = drawer.width
    assert width == 4 * t.site_width
    for span in (t.vss_rail, t.vddl_rail, t.vddh_track):
        assert m1.covering(db.Region(db.Box(1, span.lo + 1, width - 1, span.hi - 1))).count() == 1
    texts = {text.string: (text.x, text.y) for text in db.Texts(cell.shapes(layout.layer(*layers.get("Metal1", "text")))).each()}
    assert set(texts) == {"VDDL", "VDDH", "VSS"}
    assert db.Region(cell.shapes(layout.layer(*layers["Metal2"]))).count() == 1   # the VSS jumper only


def test_pin_reachable_from_one_metal2_track_stops(tmp_path):
    with pytest.raises(DrawError, match="reachable from 1 Metal2 track"):
        build("t_pin", cells_dir=CASES / "stick", out=tmp_path / "x.gds")


def test_missing_cell_folder_stops(tmp_path):
    with pytest.raises(DrawError, match="no cell folder"):
        build("nothing_here", cells_dir=CASES / "stick", out=tmp_path / "x.gds")


def test_device_just_past_its_band_stops(tmp_path):
    """The template probe t_hv fills each band; 5 nm more on the lv band's hv PMOS is refused."""
    source = CASES / "template" / "t_hv"
    shutil.copytree(source, tmp_path / "t_hv")
    sizes = tmp_path / "t_hv" / "sizes.toml"
    sizes.write_text(sizes.read_text().replace("[MPL]\nw = 0.59", "[MPL]\nw = 0.595"))
    with pytest.raises(DrawError, match="MPL is 0.595 um wide; the lv band holds hv devices up to 0.590 um"):
        build("t_hv", cells_dir=tmp_path, out=tmp_path / "x.gds")
    build("t_hv", cells_dir=CASES / "template", out=tmp_path / "ok.gds")


def test_vss_in_the_p_band_without_a_jumper_stops(tmp_path):
    shutil.copytree(CASES / "stick" / "t_ok", tmp_path / "t_ok")
    stick = tmp_path / "t_ok" / "layout.stick"
    stick.write_text("\n".join(line for line in stick.read_text().split("\n") if not line.startswith("jumper")))
    with pytest.raises(DrawError, match="no jumper brings it there"):
        build("t_ok", cells_dir=tmp_path, out=tmp_path / "x.gds")


def _polygons(path, name, layer, purpose="drawing"):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.cell(name).shapes(layout.layer(*load_layers().get(layer, purpose)))).merged()


def test_poly_bar_joins_the_gates_and_the_link_lands_on_metal1(tmp_path):
    """t_bar: two gate columns and their bar are one GatPoly shape; the Metal2 link is one Metal2
    line with a Via1 at each end (the jumper's line is the other)."""
    path, _ = build("t_bar", cells_dir=CASES / "stick", out=tmp_path / "t_bar.gds")
    assert _polygons(path, "t_bar", "GatPoly").count() == 1
    assert _polygons(path, "t_bar", "Metal2").count() == 2
    assert _polygons(path, "t_bar", "Via1").count() == 4


def test_pin_whose_track_the_cells_own_metal2_takes_stops(tmp_path):
    """pin_m2_blocked: A's pin spans Metal2 tracks 2 and 3, but the cell's Metal2 link runs on track 3."""
    with pytest.raises(DrawError, match="the pin A is reachable from 1 Metal2 track"):
        build("pin_m2_blocked", cells_dir=CASES / "stick", out=tmp_path / "x.gds")


def test_hu_lsup_1_same_bytes_and_its_metal2(tmp_path):
    """hu_lsup_1 draws the same bytes twice; its Metal2 is four VSS jumpers (the inverter's with
    the left ptap1 column, MN2's, MN1's, the right ptap1 column's) and the one link that takes A
    over AB: five lines."""
    one, _ = build("hu_lsup_1", out=tmp_path / "one.gds")
    two, _ = build("hu_lsup_1", out=tmp_path / "two.gds")
    assert one.read_bytes() == two.read_bytes()
    assert _polygons(one, "hu_lsup_1", "Metal2").count() == 5


def _shifted(**deltas_nm):
    """The kit's rule table with some rules moved by whole nm."""
    kit = load_rules()
    values = dict(kit._values)
    for name, delta in deltas_nm.items():
        values[name] = (round(kit[name] * 1000) + delta) / 1000
    return Rules(values, "a shifted copy of the kit's table")


def _copy(name, tmp_path, folder="stick"):
    shutil.copytree(CASES / folder / name, tmp_path / name)
    return tmp_path / name


def _worst(drawer):
    return max(farthest(box, drawer.ties[band])[0] for band, _, _, box in drawer.activ if band == "p")


def test_tap_column_shapes(tmp_path):
    """tap_ok: the inner tap column draws a ptap1 like the side edges' in the p band, and in the lv
    band an ntap1 column that joins the VDDL strip, with the lv band's pSD cut pSD.d1 around it and
    Metal1 from its contacts up to the VDDL rail."""
    path, drawer = build("tap_ok", cells_dir=CASES / "stick", out=tmp_path / "tap_ok.gds")
    t, x = template(), drawer.contact_x[3]
    activ = _polygons(path, "tap_ok", "Activ")
    ptap = db.Region(db.Box(x - t.ptap_half_width, t.ptap.lo, x + t.ptap_half_width, t.ptap.hi))
    assert (ptap - activ).is_empty()
    column = db.Region(db.Box(x - t.ptap_half_width, t.lv_ntap_column.lo, x + t.ptap_half_width, t.lv_ntap_column.hi))
    strip = db.Region(db.Box(0, t.lv_ntap.lo, drawer.width, t.lv_ntap.hi))
    joined = activ.interacting(column)
    assert joined.count() == 1 and not (joined & strip).is_empty()
    cut = db.Region(db.Box(x - t.ntap_psd_cut_half_width, t.psd_lv.lo, x + t.ntap_psd_cut_half_width, t.psd_lv.hi))
    psd = _polygons(path, "tap_ok", "pSD")
    assert (psd & cut).is_empty() and not (psd & db.Region(db.Box(0, t.psd_lv.lo, 100, t.psd_lv.hi))).is_empty()
    metal1 = _polygons(path, "tap_ok", "Metal1").interacting(db.Region(db.Box(x - 1, 5000, x + 1, 5001)))
    assert metal1.count() == 1 and metal1.bbox().top >= t.vddl_rail.lo


def test_poly_bar_over_a_tap_column_stops(tmp_path):
    with pytest.raises(DrawError) as caught:
        build("bar_over_tap", cells_dir=CASES / "stick", out=tmp_path / "x.gds")
    assert f"{CASES / 'stick' / 'bar_over_tap' / 'layout.stick'}:13: the poly bar of A crosses the tap column 4" in str(caught.value)


def test_latch_up_just_past_lu_b_stops(tmp_path):
    """lu_far: MN1 runs past the middle of a cell 84 sites (40.32 um) wide with no inner tap column.
    Its Activ lies within the ptap1 columns' height, so at the middle (x = 20.160 um) it lies
    20.160 - 0.150 = 20.010 um from both columns' Activ, past LU.b (20 um)."""
    with pytest.raises(DrawError) as caught:
        build("lu_far", cells_dir=CASES / "stick", out=tmp_path / "x.gds")
    assert "MN1's Activ at x = 20.160 um lies 20.010 um from the nearest ptap1, past LU.b (20 um)" in str(caught.value)


def test_latch_up_one_site_narrower_draws(tmp_path):
    """lu_far at 83 sites: the middle is 19.920 um, so MN1 lies 19.770 um from a ptap1."""
    folder = _copy("lu_far", tmp_path)
    stick = folder / "layout.stick"
    stick.write_text(stick.read_text().replace("width 84", "width 83"))
    _, drawer = build("lu_far", cells_dir=tmp_path, out=tmp_path / "x.gds")
    assert _worst(drawer) == 19770


def test_latch_up_tap_column_in_the_middle_draws(tmp_path):
    """lu_tap: lu_far with a ptap1 column between MN1's seventh and eighth fingers. The farthest
    point is the right Activ's end, 10.580 um from the tap column."""
    _, drawer = build("lu_tap", cells_dir=CASES / "stick", out=tmp_path / "lu_tap.gds")
    assert drawer.width == 84 * template().site_width
    assert _worst(drawer) == 10580


def test_t_wide_needs_its_inner_ptap(tmp_path):
    """t_wide draws with 10.460 um from MN3's Activ to the nearest ptap1 at most; without the ptap1
    of column 58 (the column and its ntap1 stay, so nothing moves) MN3's right end lies 20.300 um
    from the ptap1 of column 5."""
    _, drawer = build("t_wide", cells_dir=CASES / "template", out=tmp_path / "t_wide.gds")
    assert _worst(drawer) == 10460
    folder = _copy("t_wide", tmp_path / "copy", "template")
    stick = folder / "layout.stick"
    line = "tap   -          VSS        VDDH\n"
    assert stick.read_text().count(line) == 1
    stick.write_text(stick.read_text().replace(line, "tap   -          -          VDDH\n"))
    with pytest.raises(DrawError, match=r"MN3's Activ at x = 22\.160 um lies 20\.300 um from the nearest ptap1, past LU\.b"):
        build("t_wide", cells_dir=tmp_path / "copy", out=tmp_path / "x.gds")


def _latch_up(activ, ties):
    drawer = Drawer(parse(CASES / "stick" / "t_ok" / "layout.stick"))
    drawer.activ = [("p", "hv", "MN9", activ)]
    drawer.ties = {"lv": [], "p": ties, "hv": []}
    drawer.latch_up()


def test_farthest_by_hand():
    t = template()
    left = db.Box(-150, t.ptap.lo, 150, t.ptap.hi)
    # at the limit (the kit's LU.b, 20 um) and 5 nm past it
    _latch_up(db.Box(1000, 3140, 20150, 3700), [left])
    with pytest.raises(DrawError, match=r"MN9's Activ at x = 20\.155 um lies 20\.005 um from the nearest ptap1, past LU\.b \(20 um\)"):
        _latch_up(db.Box(1000, 3140, 20155, 3700), [left])
    # a point 3 um right of and 4 um above a tie lies 5 um from it
    assert farthest(db.Box(3150, t.ptap.hi + 4000, 3150, t.ptap.hi + 4000), [left]) == (5000, 3150)


def test_farthest_takes_the_nearest_tie_in_any_order():
    near, far = db.Box(-150, 2760, 150, 3990), db.Box(11850, 2760, 12150, 3990)
    box = db.Box(1000, 3140, 5000, 3700)
    assert farthest(box, [near, far]) == farthest(box, [far, near]) == (4850, 5000)
    # three ties out of order: the farthest points lie half way between neighbours
    ties = [db.Box(9850, 2760, 10150, 3990), db.Box(19850, 2760, 20150, 3990), db.Box(-150, 2760, 150, 3990)]
    assert farthest(db.Box(0, 3140, 20000, 3700), ties) == (4850, 5000)
    assert farthest(db.Box(0, 3140, 20000, 3700), ties[::-1]) == (4850, 5000)


def test_latch_up_without_ties_stops():
    assert farthest(db.Box(0, 3140, 1000, 3700), [])[0] == float("inf")
    with pytest.raises(DrawError, match="MN9's Activ"):
        _latch_up(db.Box(0, 3140, 1000, 3700), [])


def _tgo_columns(path, name):
    """The ThickGateOx above the hv band's: the columns over the p band's thick devices."""
    above = db.Region(db.Box(-10 ** 6, template().tgo_hv.hi, 10 ** 6, 10 ** 6))
    return _polygons(path, name, "ThickGateOx") & above


def test_thick_oxide_columns_exactly_tgo_e_apart_stay_apart(tmp_path):
    """tgo_gap: MP1's gate (1.54 um) parts MN1's and MN2's Activs, so their columns stand
    1.54 - 2 x 0.34 = 0.86 um apart, exactly TGO.e: two columns."""
    path, drawer = build("tgo_gap", cells_dir=CASES / "stick", out=tmp_path / "tgo_gap.gds")
    columns = _tgo_columns(path, "tgo_gap")
    assert columns.count() == 2
    assert sorted(box.left for box in drawer.tgo_columns)[1] - sorted(box.right for box in drawer.tgo_columns)[0] == 860


def test_thick_oxide_columns_nearer_than_tgo_e_are_joined(tmp_path):
    """tgo_gap with MP1 5 nm shorter: the columns stand 0.855 um apart, and the fill joins them."""
    folder = _copy("tgo_gap", tmp_path)
    sizes = folder / "sizes.toml"
    sizes.write_text(sizes.read_text().replace("l = 1.54}", "l = 1.535}"))
    path, drawer = build("tgo_gap", cells_dir=tmp_path, out=tmp_path / "tgo_gap.gds")
    columns = _tgo_columns(path, "tgo_gap")
    assert columns.count() == 1
    left, right = sorted(drawer.tgo_columns, key=lambda box: box.left)
    gap = db.Region(db.Box(left.right, template().tgo_hv.hi, right.left, min(left.top, right.top)))
    assert (gap - columns).is_empty()


def test_tap_column_between_thick_devices_keeps_tgo_e(tmp_path):
    """lu_tap: the tap column between two thick runs is 2 x tap_to_thick_activ wide, so the
    columns on both sides stand exactly TGO.e apart and are not joined over its ptap1. A template
    that gives the column 5 nm less on each side would have the fill cover the ptap1."""
    path, _ = build("lu_tap", cells_dir=CASES / "stick", out=tmp_path / "lu_tap.gds")
    assert _tgo_columns(path, "lu_tap").count() == 2
    narrow = dataclasses.replace(template(), tap_to_thick_activ=template().tap_to_thick_activ - 5)
    drawer = Drawer(parse(CASES / "stick" / "lu_tap" / "layout.stick"), tmpl=narrow)
    with pytest.raises(DrawError, match=r"the p band's tie at x = .* lies within 0\.27 um of ThickGateOx"):
        drawer.draw()


def test_thin_device_in_a_gap_under_tgo_e_stops(tmp_path):
    """tgo_thin with two empty columns on each side of the thin MN2 instead of four: the columns
    stand 0.85 um apart, under TGO.e, and MN2 lies within TGO.b of the ThickGateOx (of the drawn
    columns as well as of the fill: with the kit's rules no thin run, 0.81 um wide at least,
    keeps TGO.b from both columns in a gap under TGO.e)."""
    folder = _copy("tgo_thin", tmp_path)
    stick = folder / "layout.stick"
    empty = "diff  -         -         -\n"
    stick.write_text(stick.read_text().replace(4 * empty, 2 * empty))
    with pytest.raises(DrawError, match=r"the thin MN2 at x = \d+\.\d+ um lies within 0\.27 um of ThickGateOx"):
        build("tgo_thin", cells_dir=tmp_path, out=tmp_path / "x.gds")


def test_thin_device_under_the_fill_alone_stops(tmp_path):
    """tgo_thin draws with the kit's rules: MN2 keeps 0.38 um from both columns, which stand
    1.57 um apart. With TGO.e raised to 1.6 um (a shifted rule table) the fill closes that gap and
    would cover MN2, and the drawer stops naming it."""
    build("tgo_thin", cells_dir=CASES / "stick", out=tmp_path / "tgo_thin.gds")
    drawer = Drawer(parse(CASES / "stick" / "tgo_thin" / "layout.stick"), rules=_shifted(TGO_e=740))
    with pytest.raises(DrawError, match="the thin MN2 at x = "):
        drawer.draw()


def _edit(folder, old, new, name="layout.stick"):
    path = folder / name
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return folder / "layout.stick"


def test_labelled_stick_draws_as_its_numbered_twin():
    labelled = Drawer(parse(CASES / "stick" / "t_label" / "layout.stick")).draw()
    numbered = Drawer(parse(CASES / "stick" / "t_bar" / "layout.stick")).draw()
    assert labelled.shapes == numbered.shapes and labelled.labels == numbered.labels


@pytest.mark.parametrize("case, rule", [("series_thin", "Gat_b"), ("series_thick", "Gat_b1")])
def test_series_pair_on_an_uncontacted_diffusion(tmp_path, case, rule):
    """Two NMOS in series: one Activ from column 1 to column 5, no Cont over column 3, and
    column 3 as wide as the poly space of its gates' oxide."""
    path, drawer = build(case, cells_dir=CASES / "stick", out=tmp_path / f"{case}.gds")
    spans = drawer.spans
    [(band, _, _, box)] = drawer.activ
    assert band == "p" and (box.left, box.right) == (spans[0][0], spans[4][1])
    assert _polygons(path, case, "Activ").interacting(db.Region(box)).count() == 1
    band = template().p_band
    cont = _polygons(path, case, "Cont")
    assert (cont & db.Region(db.Box(spans[2][0], band.lo, spans[2][1], band.hi))).is_empty()
    assert not (cont & db.Region(db.Box(spans[0][0], band.lo, spans[0][1], band.hi))).is_empty()
    assert spans[2][1] - spans[2][0] == drawer.r(rule)


@pytest.mark.parametrize("left, right", [("lv", "hv"), ("hv", "lv")])
def test_uncontacted_diffusion_beside_a_thick_gate_takes_gat_b1(tmp_path, left, right):
    folder = _copy("series_thin", tmp_path)
    _edit(folder, "MN1:lv", f"MN1:{left}")
    stick = _edit(folder, "MN2:lv", f"MN2:{right}")
    drawer = Drawer(parse(stick))
    spans, _ = drawer.place_columns()
    assert spans[2][1] - spans[2][0] == drawer.r("Gat_b1")


@pytest.mark.parametrize("left, right", [
    ("hv", "lv"),
    ("lv", "hv"),
])
def test_thin_and_thick_devices_on_one_activ_stop(tmp_path, left, right):
    folder = _copy("series_thin", tmp_path)
    _edit(folder, "MN1:lv", f"MN1:{left}")
    stick = _edit(folder, "MN2:lv", f"MN2:{right}")
    with pytest.raises(DrawError, match=re.escape(str(stick))):
        build("series_thin", cells_dir=tmp_path, out=tmp_path / "x.gds")


@pytest.mark.parametrize("old", ["-         VSS       -", "-         Y         -"])
def test_activ_ending_on_an_uncontacted_diffusion_stops(tmp_path, old):
    folder = _copy("series_thin", tmp_path)
    stick = _edit(folder, old, "-         ~         -")
    with pytest.raises(DrawError) as caught:
        build("series_thin", cells_dir=tmp_path, out=tmp_path / "x.gds")
    assert f"{stick}:5: an Activ in the p band ends on an uncontacted column" in str(caught.value)


def test_uncontacted_diffusion_beside_no_gate_stops(tmp_path):
    with pytest.raises(DrawError) as caught:
        build("tilde_alone", cells_dir=CASES / "stick", out=tmp_path / "x.gds")
    assert f"{CASES / 'stick' / 'tilde_alone' / 'layout.stick'}:7: " in str(caught.value)


def test_vddl_jumper_runs_from_the_top_edge(tmp_path):
    """jumper_vddl: Metal2 track 3 (x = 1.680 um) from the Via1 on the VDDL rail at the top edge
    down to the Via1 and its Metal1 pad on track 9 (y = 3.990 um)."""
    path, drawer = build("jumper_vddl", cells_dir=CASES / "stick", out=tmp_path / "jumper_vddl.gds")
    t, r, d = template(), drawer.r, drawer.d
    x, y, via, cap = t.m2_x(3), t.track_y(9), r("V1_a") // 2, d["m2_endcap_via1"]
    assert (x, y) == (1680, 3990)
    line = _polygons(path, "jumper_vddl", "Metal2").interacting(db.Region(db.Box(x - 1, y, x + 1, y + 1)))
    assert [str(one.bbox()) for one in line.each()] == [str(db.Box(x - 100, y - via - cap, x + 100, t.height + via + cap))]
    vias = _polygons(path, "jumper_vddl", "Via1").interacting(line)
    assert sorted(str(one.bbox()) for one in vias.each()) == \
        sorted(str(db.Box(x - via, level - via, x + via, level + via)) for level in (y, t.height))
    metal1 = _polygons(path, "jumper_vddl", "Metal1")
    pad = db.Region(db.Box(x - via - r("V1_c1"), y - d["m1_on_via1"] // 2, x + via + r("V1_c1"), y + d["m1_on_via1"] // 2))
    assert (pad - metal1).is_empty()
    rail = db.Region(db.Box(0, t.vddl_rail.lo, drawer.width, t.vddl_rail.hi))
    reach = via + r("V1_c1")
    assert (db.Region(db.Box(x - reach, t.height - reach, x + reach, t.height + reach)) - rail).is_empty()
    assert (rail - metal1).is_empty()


@pytest.mark.parametrize("track, lands", [(5, False), (6, True), (9, True), (10, False)])
def test_vddl_jumper_lands_in_the_p_band(tmp_path, track, lands):
    folder = _copy("jumper_vddl", tmp_path)
    stick = _edit(folder, "jumper VDDL t 3 k 9", f"jumper VDDL t 3 k {track}")
    if lands:
        build("jumper_vddl", cells_dir=tmp_path, out=tmp_path / "x.gds")
        return
    with pytest.raises(DrawError) as caught:
        build("jumper_vddl", cells_dir=tmp_path, out=tmp_path / "x.gds")
    assert f"{stick}:10: the VDDL jumper must land in the p band; track {track} is outside it" in str(caught.value)


def test_vss_in_the_p_band_with_only_a_vddl_jumper_stops(tmp_path):
    folder = _copy("jumper_vddl", tmp_path)
    _edit(folder, "jumper t 0 k 6\n", "")
    with pytest.raises(DrawError, match="no jumper brings it there"):
        build("jumper_vddl", cells_dir=tmp_path, out=tmp_path / "x.gds")


def test_vss_jumper_with_and_without_its_net_word_same_bytes(tmp_path):
    one, _ = build("jumper_vddl", cells_dir=CASES / "stick", out=tmp_path / "one.gds")
    folder = _copy("jumper_vddl", tmp_path / "copy")
    _edit(folder, "jumper t 0 k 6", "jumper VSS t 0 k 6")
    two, _ = build("jumper_vddl", cells_dir=tmp_path / "copy", out=tmp_path / "two.gds")
    assert one.read_bytes() == two.read_bytes()


def _column_poly(path, name, drawer, i, lo, hi):
    x0, x1 = drawer.spans[i]
    return _polygons(path, name, "GatPoly") & db.Region(db.Box(x0, lo, x1, hi))


def test_gate_past_its_devices_keeps_gat_d_from_the_p_band_activ(tmp_path):
    """gate_neck: MP1's gate runs from the hv band past MN1's Activ, which ends on its left side,
    to its contact on track 10, Gat_a wide and centred in its 0.45 um column: 0.16 um from the
    Activ."""
    path, drawer = build("gate_neck", cells_dir=CASES / "stick", out=tmp_path / "gate_neck.gds")
    r, t = drawer.r, template()
    poly, activ = _polygons(path, "gate_neck", "GatPoly"), _polygons(path, "gate_neck", "Activ")
    assert poly.separation_check(activ, r("Gat_d")).is_empty()
    pairs = list(poly.separation_check(activ, 1000).each())
    assert min(pair.distance() for pair in pairs) == 160
    bottom, top = drawer.gate_span[3][-1][1], t.track_y(10) - (r("Cnt_a") + 2 * r("Cnt_d")) // 2
    neck = _column_poly(path, "gate_neck", drawer, 3, bottom, top)
    x0, x1 = drawer.spans[3]
    assert neck.count() == 1 and neck.bbox() == db.Box(x0 + 160, bottom, x1 - 160, top) and neck.area() == neck.bbox().area()
    assert neck.bbox().width() == r("Gat_a")
    assert neck.width_check(r("Gat_a")).is_empty() and not neck.width_check(r("Gat_a") + 1).is_empty()


def test_gate_pad_exactly_gat_b_away_keeps_the_neck(tmp_path):
    """gate_pad: the contact pad stands Gat_b above the gate's end, so a Gat_a neck joins them and
    the notch beside it is exactly Gat_b high."""
    path, drawer = build("gate_pad", cells_dir=CASES / "stick", out=tmp_path / "gate_pad.gds")
    r = drawer.r
    end, pad = drawer.gate_span[1][-1][1], template().track_y(9) - (r("Cnt_a") + 2 * r("Cnt_d")) // 2
    assert pad - end == r("Gat_b")
    assert _column_poly(path, "gate_pad", drawer, 1, end, pad).bbox().width() == r("Gat_a")
    poly = _polygons(path, "gate_pad", "GatPoly")
    assert poly.notch_check(r("Gat_b")).is_empty() and not poly.notch_check(r("Gat_b") + 1).is_empty()


def test_gate_pad_nearer_than_gat_b_joins_at_full_width(tmp_path):
    """gate_pad with MN1 5 nm wider: the pad stands 0.175 um above the gate's end, and the gate
    runs on to it at full width, one rectangle with no notch."""
    folder = _copy("gate_pad", tmp_path)
    _edit(folder, "w = 0.34", "w = 0.345", "sizes.toml")
    path, drawer = build("gate_pad", cells_dir=tmp_path, out=tmp_path / "gate_pad.gds")
    r = drawer.r
    x0, x1 = drawer.spans[1]
    bottom, top = drawer.gate_span[1][0][0], template().track_y(9) + (r("Cnt_a") + 2 * r("Cnt_d")) // 2
    poly = _polygons(path, "gate_pad", "GatPoly")
    assert poly.count() == 1 and poly.bbox() == db.Box(x0, bottom, x1, top) and poly.area() == poly.bbox().area()
    assert poly.notch_check(r("Gat_b")).is_empty()


@pytest.mark.parametrize("order", [
    (9, 10, 11),
    (11, 10, 9),
])
def test_chain_of_gate_pads_joins_in_any_order(tmp_path, order):
    folder = _copy("gate_pads", tmp_path)
    _edit(folder, "pc    2 k 9\npc    2 k 10\npc    2 k 11\n", "".join(f"pc    2 k {k}\n" for k in order))
    path, drawer = build("gate_pads", cells_dir=tmp_path, out=tmp_path / "gate_pads.gds")
    r = drawer.r
    x0, x1 = drawer.spans[1]
    top = template().track_y(11) + (r("Cnt_a") + 2 * r("Cnt_d")) // 2
    poly = _polygons(path, "gate_pads", "GatPoly")
    assert poly.notch_check(r("Gat_b")).is_empty()
    assert poly.count() == 1 and poly.bbox() == db.Box(x0, drawer.gate_span[1][0][0], x1, top) and poly.area() == poly.bbox().area()


def test_poly_bar_near_the_gates_joins_at_full_width(tmp_path):
    """t_bar: the bar on track 9 stands 0.045 um above the gates' end; each gate column is one full
    width rectangle from its gate's lower end to the bar's top (column 2's to its contact pad's)."""
    path, drawer = build("t_bar", cells_dir=CASES / "stick", out=tmp_path / "t_bar.gds")
    r, track = drawer.r, template().track_y(9)
    for i, top in ((1, track + (r("Cnt_a") + 2 * r("Cnt_d")) // 2), (3, track + r("Gat_a") // 2)):
        x0, x1 = drawer.spans[i]
        bottom = drawer.gate_span[i][0][0]
        column = _column_poly(path, "t_bar", drawer, i, bottom - 1000, top + 1000)
        assert column.count() == 1 and column.bbox() == db.Box(x0, bottom, x1, top) and column.area() == column.bbox().area()


def test_gate_between_two_bands_keeps_gat_d_from_the_p_band_activ(tmp_path):
    path, drawer = build("gate_between", cells_dir=CASES / "stick", out=tmp_path / "gate_between.gds")
    poly, activ = _polygons(path, "gate_between", "GatPoly"), _polygons(path, "gate_between", "Activ")
    assert poly.separation_check(activ, drawer.r("Gat_d")).is_empty()


@pytest.mark.parametrize("name", ["hu_lsup_1", "hu_lsdn_1"])
def test_level_shifters_still_draw(tmp_path, name):
    path, drawer = build(name, out=tmp_path / f"{name}.gds")
    assert path.exists() and drawer.width % template().site_width == 0


def test_hu_ulc_1_same_bytes_and_its_width(tmp_path):
    one, drawer = build("hu_ulc_1", out=tmp_path / "one.gds")
    two, _ = build("hu_ulc_1", out=tmp_path / "two.gds")
    assert one.read_bytes() == two.read_bytes()
    assert drawer.width == 310 * template().site_width == 148800


def test_device_with_no_diffusion_in_its_band_stops(tmp_path):
    """A gate column's NMOS with no diff net beside it in the p band, while its PMOS has one."""
    folder = _copy("t_ok", tmp_path)
    stick = folder / "layout.stick"
    text = stick.read_text()
    lines = [line for line in text.split("\n") if line.startswith("diff")]
    for line in lines:
        words = line.split()
        stick.write_text(stick.read_text().replace(line, f"diff  {words[1]}  -  {words[3]}", 1))
    with pytest.raises(DrawError, match="MN1 lies on no Activ"):
        build("t_ok", cells_dir=tmp_path, out=tmp_path / "x.gds")
