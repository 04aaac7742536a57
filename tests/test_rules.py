"""The rule table and the layer map: read from the kit at run time, and fail loudly."""
import json
import os
from pathlib import Path

import pytest

from tech.rules import KIT, RULES_JSON, RuleError, derived, load_layers, load_rules

CASES = Path(__file__).parent / "cases" / "rules"


def kit_json():
    return json.loads((Path(os.environ["PDK_ROOT"]) / KIT / RULES_JSON).read_text())["drc_rules"]


def test_values_come_from_the_kit():
    rules, table = load_rules(), kit_json()
    for name in ("Gat_a", "Cnt_a", "NW_b1", "TGO_e", "pSD_i1"):
        assert rules[name] == table[name]
        assert rules.nm(name) == round(table[name] * 1000)


def test_missing_key_stops_with_its_name():
    with pytest.raises(RuleError, match="NoSuchRule_q"):
        load_rules()["NoSuchRule_q"]


def test_value_that_is_no_number_stops_with_its_name():
    # The kit's own table holds such a value (LBE_h); reading it must stop.
    with pytest.raises(RuleError, match="LBE_h"):
        load_rules()["LBE_h"]
    with pytest.raises(RuleError, match="Cnt_a"):
        load_rules(CASES / "not_a_number.json")["Cnt_a"]


def test_garbled_table_stops():
    with pytest.raises(RuleError, match="not JSON"):
        load_rules(CASES / "garbled.json")
    with pytest.raises(RuleError, match="drc_rules"):
        load_rules(CASES / "no_table.json")
    with pytest.raises(RuleError, match="cannot read"):
        load_rules(CASES / "missing.json")


def test_kit_named_nokit_stops():
    with pytest.raises(RuleError, match="nokit"):
        load_rules(kit="nokit")
    with pytest.raises(RuleError, match="nokit"):
        load_layers(kit="nokit")


def test_no_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        load_rules()


def test_layers_by_the_kits_names():
    layers = load_layers()
    assert layers["Activ"] != layers["GatPoly"]
    assert layers.get("Metal1", "text")[0] == layers["Metal1"][0]
    with pytest.raises(RuleError, match="NoLayer.drawing"):
        layers["NoLayer"]


def test_garbled_layer_map_stops():
    with pytest.raises(RuleError, match="Activ"):
        load_layers(CASES / "garbled.lyp")


def test_derived_widths_at_one_point():
    table, found = kit_json(), derived(load_rules())
    nm = lambda name: round(table[name] * 1000)  # noqa: E731
    assert found["tap_activ"] == nm("Cnt_a") + nm("Cnt_c") + nm("Cnt_c")
    assert found["contacted_diff"] == nm("Cnt_a") + 2 * nm("Cnt_f")
    assert found["m1_on_via1"] == nm("V1_a") + 2 * nm("V1_c")
