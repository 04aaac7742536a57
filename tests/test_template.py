"""The row template: each edge at one point by hand, and bands just too small."""
import pytest

from tech.rules import Rules, load_rules
from tech.template import PLAN, TemplateError, template


def shifted(**deltas_nm):
    """The kit's rule table with some rules moved by whole nm."""
    kit = load_rules()
    values = {name: kit._values[name] for name in kit._values}
    for name, delta in deltas_nm.items():
        values[name] = (round(kit[name] * 1000) + delta) / 1000
    return Rules(values, "a shifted copy of the kit's table")


def test_edges_by_hand():
    r, t = load_rules().nm, template()
    # VDDH track on Metal1 track 1, its ntap1 one contact high (Cnt_a + 2 Cnt_c) around it.
    assert t.vddh_track.lo == 210 + 420 - 150
    assert t.hv_ntap.hi == 630 + (r("Cnt_a") + 2 * r("Cnt_c")) // 2
    # hv band: ntap top + pSD.d1 + pSD.i1 + the plan's 0.69 um finger + NW.c1 is the NWell's top edge.
    assert t.nwell_hv.hi == t.hv_ntap.hi + r("pSD_d1") + r("pSD_i1") + 690 + r("NW_c1")
    assert t.nwell_hv.hi == 2520          # the plan's first cut
    assert t.p_band.hi - t.p_band.lo == r("NW_b1")
    assert t.nwell_lv.lo == 4320          # the plan's first cut
    assert t.lv_nmos_p_band.size == r("NW_b1") - 2 * r("NW_d")
    assert t.hv_nmos_p_band.size == r("NW_b1") - 2 * r("NW_d1")
    assert t.lv_pmos_lv_band.hi == 6300 - (r("Cnt_a") + 2 * r("Cnt_c")) // 2 - r("pSD_d1") - r("pSD_i")
    # ThickGateOx over the hv band stops TGO.d below the thinnest thin gate in the p band.
    assert t.tgo_hv.hi == t.p_band.lo + r("NW_d") - r("TGO_d")
    # Both NWells and the hv band's ThickGateOx run at least 0.31 um past their edges (R11).
    assert t.nwell_hv.lo == -310 and t.tgo_hv.lo == -310
    assert t.nwell_lv.hi - 6300 >= 310
    assert t.nwell_lv.hi == 6300 + (r("Cnt_a") + 2 * r("Cnt_c")) // 2 + r("NW_e")


def test_the_plans_capacities_hold():
    t = template()
    assert t.hv_pmos_hv_band.size == PLAN["hv_pmos_in_hv_band"]
    assert t.lv_nmos_p_band.size >= PLAN["lv_nmos_in_p_band"]
    assert t.hv_nmos_p_band.size >= PLAN["hv_nmos_in_p_band"]
    assert t.lv_pmos_lv_band.size >= PLAN["lv_pmos_in_lv_band"]


def test_lv_band_just_too_small():
    # 5 nm more NW.c1 pushes the p band up; the plan's hv PMOS still fits, but the lv band gets
    # 5 nm less. A finger 5 nm wider than the band can hold fails, naming the rules.
    with pytest.raises(TemplateError, match="NW_c"):
        template(plan={"lv_pmos_in_lv_band": template().lv_pmos_lv_band.size + 5})
    template(plan={"lv_pmos_in_lv_band": template().lv_pmos_lv_band.size})


def test_p_band_just_too_small_for_hv_nmos():
    with pytest.raises(TemplateError, match="NW_d1"):
        template(shifted(NW_d1=5))
    template(shifted(NW_d1=0))


def test_p_band_just_too_small_for_lv_nmos():
    with pytest.raises(TemplateError, match="NW_b1"):
        template(plan={"lv_nmos_in_p_band": 1185})
    template(plan={"lv_nmos_in_p_band": 1180})


def test_lone_cell_well_past_the_bottom_edge():
    # NW.e1 around the VDDH tie: an overhang 5 nm short of it fails.
    t, r = template(), load_rules().nm
    short = r("NW_e1") - t.hv_ntap.lo - 5
    with pytest.raises(TemplateError, match="NW_e1"):
        template(plan={"edge_overhang": short})
    template(plan={"edge_overhang": short + 5})


def test_thick_gate_oxide_edge_without_room():
    # TGO.c from the hv PMOS gates and TGO.d from the thin NMOS gates leave an edge of 0.25 um room.
    t, r = template(), load_rules().nm
    room = t.tgo_hv.hi - (t.hv_pmos_hv_band.hi + r("TGO_c"))
    with pytest.raises(TemplateError, match="TGO_c"):
        template(shifted(TGO_c=room + 5))
    template(shifted(TGO_c=room))


def test_readme_table_is_the_template():
    """tech/README.md documents every template value; its table must be what template() gives."""
    import dataclasses
    import re
    from pathlib import Path

    from tech.template import Span

    text = (Path(__file__).resolve().parent.parent / "tech" / "README.md").read_text()
    rows = dict(re.findall(r"^\| (\w+) \| ([-\d. ]+?) \|", text, re.M))
    t = template()
    documented = {field.name for field in dataclasses.fields(t)} - {"m1_pitch", "m1_offset", "m1_tracks", "m2_pitch",
                                                                    "m2_offset", "pin_tracks", "hv_ntap_cont", "lv_ntap_cont"}
    assert documented <= set(rows), f"not in tech/README.md: {sorted(documented - set(rows))}"
    for name in documented:
        value = getattr(t, name)
        if isinstance(value, Span):
            want = f"{value.lo / 1000:.3f} .. {value.hi / 1000:.3f}"
        elif isinstance(value, tuple):
            want = " ".join(f"{one / 1000:.3f}" for one in value)
        else:
            want = f"{value / 1000:.3f}"
        assert rows[name] == want, name


def test_missing_rule_stops_the_template_with_its_name():
    from tech.rules import RuleError

    kit = load_rules()
    values = {name: kit._values[name] for name in kit._values if name != "NW_b1"}
    with pytest.raises(RuleError, match="NW_b1"):
        template(Rules(values, "a copy of the kit's table without NW_b1"))


def test_thick_gate_oxide_top_takes_the_lower_limit_in_both_orders():
    # The hv band's ThickGateOx stops TGO.d below the thin NMOS gates and TGO.b below the ptap1
    # columns; in the kit's table both give 2.49 um. Moving either one up moves the edge down.
    base = template().tgo_hv.hi
    assert template(shifted(TGO_d=10)).tgo_hv.hi == base - 10
    assert template(shifted(TGO_b=10)).tgo_hv.hi == base - 10
    assert template(shifted(TGO_d=10, TGO_b=20)).tgo_hv.hi == base - 20
    assert template(shifted(TGO_d=20, TGO_b=10)).tgo_hv.hi == base - 20


def test_lv_column_top_takes_the_lower_limit_in_both_orders():
    r = load_rules().nm
    t = template()
    # The kit's table: half of TGO.e below the top edge (5.87) is lower than TGO.b below the VDDL tie (5.88).
    assert t.tgo_column_top_lv == 6300 - -(-r("TGO_e") // 10) * 5
    moved = template(shifted(TGO_b=20))
    assert moved.tgo_column_top_lv == moved.lv_ntap.lo - r("TGO_b") - 20


def test_lv_well_top_takes_the_higher_need_in_both_orders():
    r, t = load_rules().nm, template()
    assert t.nwell_lv.hi == t.lv_ntap.hi + r("NW_e")          # NW.e needs more than the overhang
    assert template(plan={"edge_overhang": 400}).nwell_lv.hi == 6300 + 400   # the overhang needs more


def test_column_side_takes_the_higher_need_in_both_orders():
    r, t = load_rules().nm, template()
    assert t.tgo_column_side == -(-r("TGO_e") // 10) * 5       # half of TGO.e (0.43) over 0.15 + TGO.b (0.42)
    assert template(shifted(TGO_b=20)).tgo_column_side == t.ptap_half_width + r("TGO_b") + 20


def test_tap_columns_by_hand():
    r, t = load_rules().nm, template()
    # ntap1 columns: NW.e inside the lv NWell's lower edge up to the VDDL strip, and from the VDDH
    # strip up to NW.e1 inside the hv NWell's upper edge
    assert t.lv_ntap_column.lo == 4320 + r("NW_e") == 4560
    assert t.lv_ntap_column.hi == t.lv_ntap.lo == 6150
    assert t.hv_ntap_column.lo == t.hv_ntap.hi == 780
    assert t.hv_ntap_column.hi == 2520 - r("NW_e1") == 1900
    assert t.ntap_psd_cut_half_width == 150 + r("pSD_d1") == 180
    # beside thin devices: the column's half width and pSD.c1 + pSD.d (0.21, as are pSD.d1 + pSD.c and Act.b)
    assert t.tap_to_activ == 150 + r("pSD_c1") + r("pSD_d") == 360
    # beside thick devices: tgo_column_side, then TGO.c (0.34) to the gate under the column
    assert t.tap_to_thick_activ == t.tgo_column_side + r("TGO_c") == 430 + 340 == 770


@pytest.mark.parametrize("rule", ["pSD_d", "pSD_c", "Act_b"])
def test_tap_to_activ_takes_the_highest_need(rule):
    # the three needs are equal in the kit's table; 20 nm more on any one of them wins
    assert template(shifted(**{rule: 20})).tap_to_activ == template().tap_to_activ + 20


def test_tap_to_thick_activ_takes_the_higher_need_in_both_orders():
    t = template()
    assert t.tap_to_thick_activ > t.tap_to_activ
    wide = template(shifted(Act_b=500))                   # the thin need: 0.15 + 0.71 = 0.86 um
    assert wide.tap_to_activ == 860 and wide.tap_to_thick_activ == 860
    assert template(shifted(TGO_c=20)).tap_to_thick_activ == t.tap_to_thick_activ + 20


def test_hv_ntap_column_just_too_short():
    # the column must hold two contacts: 2 Cnt.c + 2 Cnt.a + Cnt.b = 0.64 um, of 1.12 um. 0.48 um
    # more NW.e1 leaves exactly that; 0.485 um more fails. The overhang grows so that NW.e1's own
    # check at the bottom edge holds.
    with pytest.raises(TemplateError, match="an ntap1 column in the hv band"):
        template(shifted(NW_e1=485), plan={"edge_overhang": 700})
    assert template(shifted(NW_e1=480), plan={"edge_overhang": 700}).hv_ntap_column.size == 640
