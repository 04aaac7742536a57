"""The drawer: deterministic output, the template's supply shapes, and pins that a router can reach."""
from pathlib import Path

import klayout.db as db
import pytest

from huvox.draw import DrawError, build
from tech.rules import load_layers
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
    import shutil
    source = CASES / "template" / "t_hv"
    shutil.copytree(source, tmp_path / "t_hv")
    sizes = tmp_path / "t_hv" / "sizes.toml"
    sizes.write_text(sizes.read_text().replace("[MPL]\nw = 0.59", "[MPL]\nw = 0.595"))
    with pytest.raises(DrawError, match="MPL is 0.595 um wide; the lv band holds hv devices up to 0.590 um"):
        build("t_hv", cells_dir=tmp_path, out=tmp_path / "x.gds")
    build("t_hv", cells_dir=CASES / "template", out=tmp_path / "ok.gds")


def test_vss_in_the_p_band_without_a_jumper_stops(tmp_path):
    import shutil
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
