"""The row template huvox_site: band, rail, track, well, implant and ThickGateOx edges.

Every edge is computed here from the kit's rules (tech/rules.py) and the plan's few choices
(`PLAN`: the site, the tracks, the rail widths, and what each band must hold). When a band
cannot hold what the plan asks, `template()` stops with TemplateError naming the rules whose
sum fell short. All lengths are integers in nm, y from the cell's bottom edge (the VSS rail's
centre line). The tech README ("tech: the kit's rules and the row template huvox_site")
documents every value.
"""

import dataclasses

from tech.rules import RuleError, derived, load_rules

# The plan's choices (huvox architecture, section 3, and the review's R10 and R11). None is a kit rule.
PLAN = {
    "site_width": 480,       # one Metal2 pitch
    "height": 6300,          # 15 Metal1 pitches
    "m1_pitch": 420, "m1_offset": 210, "m1_tracks": 15,
    "m2_pitch": 480, "m2_offset": 240,
    "rail_width": 440,       # VSS and VDDL, centred on the bottom and top edges
    "vddh_track": 1,         # the VDDH track's Metal1 track index
    "vddh_width": 300,
    "pin_tracks": (6, 9),    # signal pins lie on these Metal1 tracks, both included
    "edge_overhang": 310,    # wells and the hv band's ThickGateOx run at least this far past the top and bottom edges (R11)
    # what each band must hold, as the width of one finger (Activ height)
    "hv_pmos_in_hv_band": 690,   # R10
    "lv_pmos_in_lv_band": 1100,
    "lv_nmos_in_p_band": 1180,
    "hv_nmos_in_p_band": 560,
}


class TemplateError(Exception):
    """A band cannot hold what the plan asks; the message names the rules."""


@dataclasses.dataclass(frozen=True)
class Span:
    lo: int
    hi: int

    @property
    def size(self):
        return self.hi - self.lo


@dataclasses.dataclass(frozen=True)
class Template:
    site_width: int
    height: int
    m1_pitch: int
    m1_offset: int
    m1_tracks: int
    m2_pitch: int
    m2_offset: int
    pin_tracks: tuple
    # Metal1 supply shapes (y spans; each runs the cell's whole width)
    vss_rail: Span
    vddl_rail: Span
    vddh_track: Span
    # ntap1 strips (Activ, full width) and their contacts' y span
    hv_ntap: Span
    lv_ntap: Span
    hv_ntap_cont: Span
    lv_ntap_cont: Span
    # wells: y spans, and how far each runs past the side edges
    nwell_hv: Span
    nwell_lv: Span
    nwell_hv_side: int
    nwell_lv_side: int
    p_band: Span
    # ThickGateOx over the hv band, and how far past the side edges
    tgo_hv: Span
    tgo_hv_side: int
    # pSD bands, full width
    psd_hv: Span
    psd_lv: Span
    # the y spans that device Activ may take in each band
    hv_pmos_hv_band: Span
    lv_pmos_lv_band: Span
    hv_pmos_lv_band: Span
    lv_nmos_p_band: Span
    hv_nmos_p_band: Span
    # ThickGateOx columns: the highest top in the lv band, and the least distance to a side edge
    tgo_column_top_lv: int
    tgo_column_side: int
    # ptap1 columns, centred on both side edges of the p band
    ptap_half_width: int
    ptap: Span
    ptap_psd_half_width: int
    ptap_psd: Span
    ptap_cont: tuple          # y of each contact's lower edge
    ptap_m1: Span
    # what a device's Activ keeps from a ptap column's centre line (x), by kind
    ptap_to_nmos_activ: int
    ptap_to_lv_ngate: int
    ptap_to_hv_ngate: int
    # inner tap columns: the ntap1 columns' Activ in each NWell band, which joins the band's
    # strip, and what a neighbour's Activ keeps from a tap column's centre line
    lv_ntap_column: Span
    hv_ntap_column: Span
    ntap_psd_cut_half_width: int
    tap_to_activ: int
    tap_to_thick_activ: int

    def track_y(self, k):
        if not 0 <= k < self.m1_tracks:
            raise TemplateError(f"Metal1 track {k} is off the grid (0 to {self.m1_tracks - 1})")
        return self.m1_offset + k * self.m1_pitch

    def m2_x(self, n):
        return self.m2_offset + n * self.m2_pitch


def _holds(what, found, wanted, rules_used):
    if found < wanted:
        raise TemplateError(f"{what} holds {found / 1000:.3f} um, less than the plan's {wanted / 1000:.3f} um "
                            f"(rules {', '.join(rules_used)})")


def _at_least(what, found, wanted, rules_used):
    if found < wanted:
        raise TemplateError(f"{what} is {found / 1000:.3f} um, less than {wanted / 1000:.3f} um (rules {', '.join(rules_used)})")


def template(rules=None, plan=None):
    """The template from a rule table (the kit's by default)."""
    rules = rules or load_rules()
    plan = {**PLAN, **(plan or {})}
    r, d = rules.nm, derived(rules)
    height, half_rail = plan["height"], plan["rail_width"] // 2
    if height != plan["m1_tracks"] * plan["m1_pitch"] or plan["site_width"] != plan["m2_pitch"]:
        raise TemplateError("the site is no whole number of Metal1 pitches high and one Metal2 pitch wide")

    # Metal1 supplies
    vss_rail, vddl_rail = Span(-half_rail, half_rail), Span(height - half_rail, height + half_rail)
    track = plan["m1_offset"] + plan["vddh_track"] * plan["m1_pitch"]
    vddh = Span(track - plan["vddh_width"] // 2, track + plan["vddh_width"] // 2)
    _at_least("the VDDH track's width", vddh.size, r("M1_a"), ["M1_a"])
    _at_least("the space from the VSS rail to the VDDH track", vddh.lo - vss_rail.hi, r("M1_b"), ["M1_b"])

    # ntap1 strips under the VDDH track and the VDDL rail: one contact high.
    tap = d["tap_activ"]
    _at_least("the VDDH track over its ntap1 contacts", vddh.size, r("Cnt_a"), ["Cnt_a", "M1_c"])
    hv_ntap, lv_ntap = Span(track - tap // 2, track + tap // 2), Span(height - tap // 2, height + tap // 2)
    cont = r("Cnt_a")
    hv_ntap_cont, lv_ntap_cont = Span(track - cont // 2, track + cont // 2), Span(height - cont // 2, height + cont // 2)

    # hv band: hv PMOS between the VDDH ntap1 (pSD.d1 to the tie, pSD.i1 around the gate) and the NWell edge (NW.c1).
    hv_pmos_lo = hv_ntap.hi + r("pSD_d1") + r("pSD_i1")
    nwell_hv_top = hv_pmos_lo + plan["hv_pmos_in_hv_band"] + r("NW_c1")
    hv_pmos_hv_band = Span(hv_pmos_lo, nwell_hv_top - r("NW_c1"))
    # p band: NW.b1 wide, between NWells of different nets.
    p_band = Span(nwell_hv_top, nwell_hv_top + r("NW_b1"))
    lv_nmos = Span(p_band.lo + r("NW_d"), p_band.hi - r("NW_d"))
    hv_nmos = Span(p_band.lo + r("NW_d1"), p_band.hi - r("NW_d1"))
    _holds("the p band's lv NMOS", lv_nmos.size, plan["lv_nmos_in_p_band"], ["NW_b1", "NW_d"])
    _holds("the p band's hv NMOS", hv_nmos.size, plan["hv_nmos_in_p_band"], ["NW_b1", "NW_d1"])
    # lv band: lv PMOS between the NWell edge (NW.c) and the VDDL ntap1 (pSD.d1, pSD.i).
    lv_pmos = Span(p_band.hi + r("NW_c"), lv_ntap.lo - r("pSD_d1") - r("pSD_i"))
    _holds("the lv band's lv PMOS", lv_pmos.size, plan["lv_pmos_in_lv_band"], ["NW_c", "pSD_d1", "pSD_i", "Cnt_a", "Cnt_c"])

    # Wells past the top and bottom edges: the plan's overhang, or more where a tie needs it (NW.e1, NW.e).
    over = plan["edge_overhang"]
    _at_least("NWell around the VDDH ntap1 at a lone cell's bottom edge", hv_ntap.lo + over, r("NW_e1"), ["NW_e1"])
    nwell_hv = Span(-over, nwell_hv_top)
    nwell_lv = Span(p_band.hi, max(height + over, lv_ntap.hi + r("NW_e")))
    # The ntap1 strips run the whole width, so their wells run past the side edges by the tie's enclosure.
    nwell_hv_side, nwell_lv_side = r("NW_e1"), r("NW_e")

    # ptap1 columns, centred on the side edges of the p band: NW.f from both NWells.
    ptap_lo = p_band.lo + r("NW_f")
    # ThickGateOx over the hv band: over the hv PMOS gates (TGO.c), clear of thin Activ (TGO.b) and thin gates (TGO.d).
    tgo_lo_limit = hv_pmos_hv_band.hi + r("TGO_c")
    tgo_hi_limit = min(lv_nmos.lo - r("TGO_d"), ptap_lo - r("TGO_b"))
    _at_least("the room for the hv band's ThickGateOx edge", tgo_hi_limit - tgo_lo_limit, 0, ["TGO_c", "TGO_d", "TGO_b", "NW_d", "NW_f"])
    _at_least("ThickGateOx around the VDDH ntap1", hv_ntap.lo + over, r("TGO_a"), ["TGO_a"])
    tgo_hv = Span(-over, tgo_hi_limit)
    tgo_hv_side = r("TGO_a")

    # pSD bands: the hv one from pSD.d1 above the VDDH tie to pSD.i1 above the hv PMOS gates; the lv one from
    # pSD.i below the lv PMOS gates to pSD.d1 below the VDDL tie.
    psd_hv = Span(hv_ntap.hi + r("pSD_d1"), hv_pmos_hv_band.hi + r("pSD_i1"))
    psd_lv = Span(lv_pmos.lo - r("pSD_i"), lv_ntap.lo - r("pSD_d1"))
    _at_least("the pSD band over the hv band to the p band's lv NMOS gates", lv_nmos.lo - psd_hv.hi, r("pSD_j"), ["pSD_j", "pSD_i1"])
    _at_least("the lv pSD band to the p band's lv NMOS gates", psd_lv.lo - lv_nmos.hi, r("pSD_j"), ["pSD_j", "pSD_i"])
    _at_least("the lv pSD band to the p band's hv NMOS gates", psd_lv.lo - hv_nmos.hi, r("pSD_j1"), ["pSD_j1", "pSD_i"])

    # hv PMOS in the lv band sit under a ThickGateOx column, which stops TGO.b below the VDDL tie and
    # half of TGO.e below the top edge, so that the mirrored row's column keeps TGO.e from it.
    half_tgo_e = -(-r("TGO_e") // 10) * 5        # half of TGO.e, rounded up to the 5 nm grid
    tgo_column_top_lv = min(lv_ntap.lo - r("TGO_b"), height - half_tgo_e)
    # A ThickGateOx column keeps half of TGO.e from each side edge (an abutted cell's column may
    # stand as near on the other side), and TGO.b from the ptap1 column's Activ on the edge.
    tgo_column_side = max(half_tgo_e, tap // 2 + r("TGO_b"))
    hv_pmos_lv = Span(p_band.hi + r("NW_c1"), min(tgo_column_top_lv - r("TGO_c"), psd_lv.hi - r("pSD_i1")))

    # ptap1 columns: pSD.c1 around them, pSD.b from the lv pSD band, and contacts Cnt.c inside.
    ptap_psd_lo = ptap_lo - r("pSD_c1")
    ptap_psd_hi = psd_lv.lo - r("pSD_b")
    ptap = Span(ptap_lo, ptap_psd_hi - r("pSD_c1"))
    _at_least("the pSD band over the hv band to a ptap1 column's pSD", ptap_psd_lo - psd_hv.hi, r("pSD_b"), ["pSD_b", "NW_f", "pSD_c1"])
    room = Span(ptap.lo + r("Cnt_c"), ptap.hi - r("Cnt_c"))
    count = (room.size + r("Cnt_b")) // (cont + r("Cnt_b"))
    if count < 1:
        raise TemplateError("a ptap1 column holds no contact (rules Cnt_a, Cnt_b, Cnt_c, NW_f, pSD_b)")
    used = count * cont + (count - 1) * r("Cnt_b")
    first = room.lo + (room.size - used) // 2 // 5 * 5
    ptap_cont = tuple(first + n * (cont + r("Cnt_b")) for n in range(count))
    ptap_m1 = Span(ptap_cont[0] - r("M1_c1"), ptap_cont[-1] + cont + r("M1_c1"))
    half = tap // 2

    # Inner tap columns. An ntap1 column runs from its NWell's tie strip to NW.e (lv band) or
    # NW.e1 (hv band, under ThickGateOx) inside the NWell's edge, and the band's pSD is cut
    # pSD.d1 around it. A neighbour's Activ keeps pSD.c1 + pSD.d from a ptap1, pSD.d1 + pSD.c from
    # an ntap1 and Act.b from either; a thick neighbour's ThickGateOx column keeps tgo_column_side,
    # which is TGO.b from the tap's Activ and half of TGO.e, so that the columns on both sides stay
    # TGO.e apart and are not merged over the tap.
    lv_ntap_column = Span(nwell_lv.lo + r("NW_e"), lv_ntap.lo)
    hv_ntap_column = Span(hv_ntap.hi, nwell_hv_top - r("NW_e1"))
    _at_least("an ntap1 column in the hv band", hv_ntap_column.size, 2 * r("Cnt_c") + cont + r("Cnt_b") + cont, ["NW_e1", "Cnt_b", "Cnt_c"])
    tap_to_activ = half + max(r("pSD_c1") + r("pSD_d"), r("pSD_d1") + r("pSD_c"), r("Act_b"))
    tap_to_thick_activ = max(tap_to_activ, tgo_column_side + max(r("TGO_a"), r("TGO_c")))
    return Template(
        site_width=plan["site_width"], height=height, m1_pitch=plan["m1_pitch"], m1_offset=plan["m1_offset"],
        m1_tracks=plan["m1_tracks"], m2_pitch=plan["m2_pitch"], m2_offset=plan["m2_offset"], pin_tracks=tuple(plan["pin_tracks"]),
        vss_rail=vss_rail, vddl_rail=vddl_rail, vddh_track=vddh, hv_ntap=hv_ntap, lv_ntap=lv_ntap,
        hv_ntap_cont=hv_ntap_cont, lv_ntap_cont=lv_ntap_cont,
        nwell_hv=nwell_hv, nwell_lv=nwell_lv, nwell_hv_side=nwell_hv_side, nwell_lv_side=nwell_lv_side, p_band=p_band,
        tgo_hv=tgo_hv, tgo_hv_side=tgo_hv_side, psd_hv=psd_hv, psd_lv=psd_lv,
        hv_pmos_hv_band=hv_pmos_hv_band, lv_pmos_lv_band=lv_pmos, hv_pmos_lv_band=hv_pmos_lv,
        lv_nmos_p_band=lv_nmos, hv_nmos_p_band=hv_nmos, tgo_column_top_lv=tgo_column_top_lv,
        tgo_column_side=tgo_column_side,
        ptap_half_width=half, ptap=ptap, ptap_psd_half_width=half + r("pSD_c1"), ptap_psd=Span(ptap_psd_lo, ptap_psd_hi),
        ptap_cont=ptap_cont, ptap_m1=ptap_m1,
        ptap_to_nmos_activ=half + r("pSD_c1") + r("pSD_d"),
        ptap_to_lv_ngate=half + r("pSD_c1") + r("pSD_j"),
        ptap_to_hv_ngate=half + r("pSD_c1") + r("pSD_j1"),
        lv_ntap_column=lv_ntap_column, hv_ntap_column=hv_ntap_column,
        ntap_psd_cut_half_width=half + r("pSD_d1"),
        tap_to_activ=tap_to_activ, tap_to_thick_activ=tap_to_thick_activ,
    )


def main():
    """Print the template, one value a line, in um."""
    try:
        found = template()
    except (TemplateError, RuleError) as error:
        raise SystemExit(f"template: {error}")
    for field in dataclasses.fields(found):
        value = getattr(found, field.name)
        if isinstance(value, Span):
            text = f"{value.lo / 1000:.3f} .. {value.hi / 1000:.3f}"
        elif isinstance(value, tuple):
            text = " ".join(f"{v / 1000:.3f}" if isinstance(v, int) and field.name != "pin_tracks" else str(v) for v in value)
        else:
            text = f"{value / 1000:.3f}" if field.name not in ("m1_tracks",) else str(value)
        print(f"{field.name:22s} {text}")


if __name__ == "__main__":
    main()
