"""A second calculation of hu_ulc_1's VOUT capacitance with both drivers off, from the extracted
netlist and the kit's hv MOS model cards, against huvox.characterise_ulc.off_capacitance at tt.

The hand sum is the charge VOUT takes as it swings from 0 to VDDL, over VDDL, in three parts:
- wire: every extracted capacitor with VOUT on one side, each in full. Its other nets are held
  by sources (VIN, S0, S1 and the supplies) or by a conducting transistor (dnen, upen, upenb,
  drv, u1, u2) and settle back within the characteriser's hold. Only the stack nodes between
  two off devices ride along with VOUT, and each of them couples a few aF.
- junction: the drain or source junction of every device on VOUT, from the juncap parameters
  of the kit's model cards sg13g2_hv_nmos_psp and sg13g2_hv_pmos_psp at their reference
  temperature (trj, 21 C) rather than the corner's 25 C. With swjuncap = 3 the bottom takes the area (ad or as), the gate edge the width
  less 2 wot, and the STI edge the rest of the perimeter (pd or ps). Each part follows
  C0 (1 + V/vbir)^-p under a reverse bias V, which is VOUT for the NMOS (bulk at VSS) and
  VDDH - VOUT for the PMOS (well at VDDH), and is averaged by charge over the swing.
- overlap: the gate-drain overlap of the same devices, eps0 epsroxo (w - 2 wot + dwq) lov / toxovo,
  with the overlap region depleted by novo. In a block state every device on VOUT is off with
  its gate at its own bulk's rail, so the overlap sees the same bias as the junction.
"""
import dataclasses
import math
import re
from pathlib import Path

import pytest

from huvox import characterise, characterise_ulc, spice, ulc_benches

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "hu_ulc_1.spice"
CASES = ROOT / "tests" / "cases" / "characterise" / "off_capacitance.spice"

EPSILON0 = 8.8541878128e-12
ELECTRON = 1.602176634e-19
SILICON = 11.7 * EPSILON0


class HandError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Mos:
    polarity: int
    cjorbot: float
    cjorsti: float
    cjorgat: float
    vbirbot: float
    vbirsti: float
    vbirgat: float
    pbot: float
    psti: float
    pgat: float
    wot: float
    dwq: float
    lov: float
    toxovo: float
    epsroxo: float
    novo: float


# the tt section scales cjorbot, cjorsti, cjorgat and toxovo by 1, and lov is the card's own
# expression at pre_layout=0
MODELS = {
    "sg13_hv_nmos": Mos(polarity=1, cjorbot=8.5856e-4, cjorsti=2.4557e-11, cjorgat=1.3846e-11, vbirbot=0.74373,
                        vbirsti=1.597, vbirgat=0.6629, pbot=0.27424, psti=0.16571, pgat=0.1451, wot=3e-8, dwq=3e-8,
                        lov=6.3866e-8 - 1e-8, toxovo=7.4256e-9, epsroxo=3.9, novo=5.5814e24),
    "sg13_hv_pmos": Mos(polarity=-1, cjorbot=8.095e-4, cjorsti=4.2583e-11, cjorgat=3.1e-11, vbirbot=0.72606,
                        vbirsti=0.69819, vbirgat=1.199, pbot=0.33078, psti=0.22409, pgat=0.4474, wot=0.0, dwq=3e-8,
                        lov=3.471e-8 - 2.4e-8, toxovo=6.945e-9, epsroxo=3.9, novo=1.99e26),
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


@dataclasses.dataclass
class HandSum:
    wire: float = 0.0
    junction: float = 0.0
    overlap: float = 0.0

    @property
    def total(self):
        return self.wire + self.junction + self.overlap


def value(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise HandError(f"{text!r} is not a number")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def subckt_lines(text, cell):
    joined = re.sub(r"\n\s*\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?\n(.*?)^\.ends\b", joined)
    if not found:
        raise HandError(f"no .subckt {cell}")
    return [line.split() for line in found[1].splitlines() if line.strip() and not line.lstrip().startswith("*")]


def averaged(charge, low, high):
    return (charge(high) - charge(low)) / (high - low)


def junction_charge(zero_bias, built_in, grading):
    return lambda reverse: zero_bias * built_in / (1 - grading) * (1 + reverse / built_in) ** (1 - grading)


def overlap_charge(model, width):
    oxide = EPSILON0 * model.epsroxo / model.toxovo
    body = math.sqrt(2 * ELECTRON * model.novo * SILICON) / oxide
    area = (width - 2 * model.wot + model.dwq) * model.lov

    def charge(bias):
        depletion = ((math.sqrt(body ** 2 + 4 * bias) - body) / 2) ** 2
        return oxide * area * (bias - depletion)

    return charge


def terminal(name, model, params, area_key, perimeter_key, bulk_volts, swing):
    """(junction, overlap) in F of one drain or source on the output, averaged over the swing."""
    missing = [key for key in (area_key, perimeter_key, "w") if key not in params]
    if missing:
        raise HandError(f"{name} gives no {', '.join(missing)}")
    area, perimeter, width = (value(params[key]) for key in (area_key, perimeter_key, "w"))
    low, high = sorted(model.polarity * (volts - bulk_volts) for volts in (0.0, swing))
    if low < 0:
        raise HandError(f"{name}'s junction is forward biased over the swing")
    gate_edge = width - 2 * model.wot
    parts = [(area * model.cjorbot, model.vbirbot, model.pbot),
             ((perimeter - gate_edge) * model.cjorsti, model.vbirsti, model.psti),
             (gate_edge * model.cjorgat, model.vbirgat, model.pgat)]
    junction = sum(averaged(junction_charge(*part), low, high) for part in parts)
    return junction, averaged(overlap_charge(model, width), low, high)


def hand_sum(text, cell, rails, swing, out="VOUT"):
    """The output's off-state capacitance (F) of a C-only extracted netlist, in its three parts."""
    found = HandSum()
    touched = False
    for words in subckt_lines(text, cell):
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) < 4:
                raise HandError(f"{words[0]} is not a capacitor line")
            if out in (words[1].upper(), words[2].upper()):
                found.wire += value(words[3])
                touched = True
        elif kind == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            pins = [node.upper() for node in nodes[:-1]]
            if out not in pins:
                continue
            model = MODELS.get(nodes[-1].lower())
            if model is None or len(pins) != 4:
                raise HandError(f"{words[0]} on {out} is a {nodes[-1]}, which the sum holds no parameters for")
            if pins[1] == out or pins[3] == out:
                raise HandError(f"{words[0]} has {out} on its gate or bulk")
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if any(value(params.get(key, default)) != number
                   for key, default, number in (("pre_layout", "1", 0), ("m", "1", 1), ("ng", "1", 1))):
                raise HandError(f"{words[0]} must be one finger with pre_layout=0")
            bulk = rails.get(pins[3])
            if bulk is None:
                raise HandError(f"{words[0]}'s bulk {nodes[3]} is none of {', '.join(rails)}")
            for pin, keys in ((pins[0], ("ad", "pd")), (pins[2], ("as", "ps"))):
                if pin == out:
                    junction, overlap = terminal(words[0], model, params, *keys, bulk, swing)
                    found.junction += junction
                    found.overlap += overlap
                    touched = True
    if not touched:
        raise HandError(f"nothing in {cell} is on {out}")
    return found


RAILS = {"VSS": 0.0, "VDDL": 1.2, "VDDH": 3.3}


def test_hand_sum_of_a_small_netlist():
    # the nmos drain's bottom, STI edge and gate edge hold 0.1717, 0.0334 and 0.0061 fF at zero
    # bias and 0.1852 fF together over 0 to 1.2 V, the pmos source's 0.1214, 0.0341 and 0.0155 fF
    # and 0.1060 fF over 2.1 to 3.3 V; their overlaps are 0.1177 and 0.0282 fF of oxide, 0.1047
    # and 0.0277 fF once depleted
    found = hand_sum(CASES.read_text(), "small", RAILS, 1.2)
    assert found.wire == pytest.approx(3.5e-15, rel=1e-9)
    assert found.junction == pytest.approx(0.18518e-15 + 0.10595e-15, rel=1e-3)
    assert found.overlap == pytest.approx(0.10469e-15 + 0.02767e-15, rel=1e-3)


@pytest.mark.parametrize("cell, reason", [("no_area", "gives no ad, pd"), ("no_vout", "nothing in no_vout is on VOUT"),
                                          ("low_voltage", "sg13_lv_nmos"), ("garbled", "'1.2x' is not a number"),
                                          ("absent", "no .subckt absent")])
def test_hand_sum_fails(cell, reason):
    with pytest.raises(HandError, match=re.escape(reason)):
        hand_sum(CASES.read_text(), cell, RAILS, 1.2)


def test_off_capacitance_against_the_hand_sum(tmp_path):
    """Run at tt on build/extracted/hu_ulc_1.spice: the characteriser gave 0.014318 pF in block
    state 00 and 0.014326 pF in 11. The hand sum is 0.014354 pF (wire 0.011787, junction
    0.001311, overlap 0.001256), so the greatest is 0.998 of it.

    The bound is 3 %. The junction and overlap parts are 18 % of the sum. An ngspice operating
    point of one hv NMOS at 0.6 V gave cjd and cgdol within 1 % and 3 % of the hand's
    incremental values there, so the hand's simplifications move the total by under 1 %, and
    the rest allows for the held nets' finite drive. A factor of 2, or a swing taken as VDDH,
    lands far outside."""
    assert NETLIST.is_file(), f"no {NETLIST}: run make extract"
    corner = spice.corners()["tt"]
    hand = hand_sum(NETLIST.read_text(), "hu_ulc_1", characterise.supplies(corner), corner.vddl)
    cell = characterise.read_cell("hu_ulc_1", NETLIST, ROOT / "lef")
    found = characterise_ulc.off_capacitance(cell, ulc_benches.ulc_tables("hu_ulc_1"), corner, NETLIST, tmp_path)
    tolerance = 0.03
    assert tolerance < min(0.5, 1 - corner.vddl / corner.vddh), "too loose to catch a factor of 2 or a VDDH swing"
    assert sorted(found) == ["00", "11"]
    assert max(found.values()) == pytest.approx(hand.total / 1e-12, rel=tolerance)
