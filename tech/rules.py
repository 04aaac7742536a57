"""The kit's rule values and layer numbers, read at run time from IHP SG13G2 under $PDK_ROOT.

No rule value is typed into huvox: every number comes from the kit's
`libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json` (key "drc_rules"), by the
kit's own names with '.' written as '_' (`Gat_a`, `Cnt_a`, `NW_b1`, `TGO_e`, ...). Layer numbers
come from the kit's layer properties `libs.tech/klayout/tech/sg13g2.lyp`, by the kit's layer
names (Activ, GatPoly, Cont, Metal1, Via1, Metal2, NWell, pSD, ThickGateOx, ...).

A missing file, a file that is not what it should be, a missing key, or a value that is no
number stops with RuleError, which names the file or the rule. The derived pitches that the
generator uses are expressions of kit rules, in `derived()`, each naming the rules it uses.
"""

import json
import math
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"
RULES_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"


class RuleError(Exception):
    """The kit's rule table or layer map cannot give what was asked."""


def kit_root(pdk_root=None, kit=KIT):
    """The kit's folder. A root without the kit stops, naming both."""
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set, so the kit's rule table cannot be found")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise RuleError(f"no kit {kit} under {pdk_root}")
    return root


def _um(value):
    """Round a length to the kit's 5 nm grid, in nm, for exact arithmetic."""
    return round(value * 1000)


class Rules:
    """The kit's rules by name, in µm (`rules["Cnt_a"]`) and in nm (`rules.nm("Cnt_a")`)."""

    def __init__(self, values, source):
        self._values, self.source = values, source

    def __getitem__(self, name):
        if name not in self._values:
            raise RuleError(f"rule {name} is not in {self.source}")
        value = self._values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"rule {name} in {self.source} is no number: {value!r}")
        return float(value)

    def nm(self, name):
        return _um(self[name])

    def __contains__(self, name):
        return name in self._values


def load_rules(path=None, pdk_root=None, kit=KIT):
    """The rule table. `path` overrides the kit's file (tests use it)."""
    path = Path(path) if path else kit_root(pdk_root, kit) / RULES_JSON
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise RuleError(f"cannot read the rule table {path}: {error.strerror}") from None
    except ValueError as error:
        raise RuleError(f"the rule table {path} is not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise RuleError(f"the rule table {path} has no 'drc_rules' table")
    return Rules(data["drc_rules"], path)


class Layers:
    """GDS (layer, datatype) by the kit's layer name and purpose: `layers["Activ"]`, `layers.get("Metal1", "pin")`."""

    def __init__(self, table, source):
        self._table, self.source = table, source

    def get(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self._table:
            raise RuleError(f"layer {key} is not in {self.source}")
        return self._table[key]

    def __getitem__(self, name):
        return self.get(name)


def load_layers(path=None, pdk_root=None, kit=KIT):
    path = Path(path) if path else kit_root(pdk_root, kit) / LAYER_PROPERTIES
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read the layer properties {path}: {error.strerror}") from None
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name, source = re.search(r"<name>([^<]*)</name>", block), re.search(r"<source>([^<]*)</source>", block)
        if not name or not source:
            continue
        numbers = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source[1])
        if not numbers:
            raise RuleError(f"{path}: the layer {name[1]} has no layer/datatype source: {source[1]!r}")
        table[name[1].strip()] = (int(numbers[1]), int(numbers[2]))
    if not table:
        raise RuleError(f"{path} names no layer")
    return Layers(table, path)


def derived(rules):
    """Pitches and widths that the generator uses, in nm, each an expression of the named kit rules."""
    r = rules.nm
    return {
        # A contact with its Activ around it: Cnt_a + 2 Cnt_c. Used for the tap strips and columns.
        "tap_activ": r("Cnt_a") + 2 * r("Cnt_c"),
        # A contacted source/drain between two gates: Cnt_a + 2 Cnt_f.
        "contacted_diff": r("Cnt_a") + 2 * r("Cnt_f"),
        # Metal1 around a contact, with the end-cap on one side: Cnt_a + 2 M1_c1.
        "m1_on_cont": r("Cnt_a") + 2 * r("M1_c1"),
        # The narrowest Metal1 line that holds a Via1 across it: V1_a + 2 V1_c.
        "m1_on_via1": r("V1_a") + 2 * r("V1_c"),
        # The narrowest Metal2 line that holds a Via1 across it: V1_a + 2 M2.c (Mn_c in the table).
        "m2_on_via1": r("V1_a") + 2 * r("Mn_c"),
        # Metal2 past a Via1 at a line's end. The table has no M2.c1; Vn_c1, the same end-cap of
        # Metal(n) over Via(n), stands in, and the larger of it and V1_c1 is taken.
        "m2_endcap_via1": max(r("Vn_c1"), r("V1_c1")),
    }
