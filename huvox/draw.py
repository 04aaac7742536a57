"""Draw a huvox cell from its stick diagram with klayout.db, on the row template.

    python -m huvox.draw CELL [--cells DIR] [--out build/gds/CELL.gds]

The drawer places the template's shapes (rails, the VDDH track, the ntap1 strips under the
VDDL rail and the VDDH track, both NWells, the hv band's ThickGateOx and pSD, the lv band's
pSD, the ptap1 columns at both side edges of the p band, the boundary), then the stick's
devices (Activ, gates, contacts, a ThickGateOx column over every thick device outside the hv
band), poly bars that join gate columns, poly contacts, the Metal2 VSS jumpers and Metal2
links, and Metal1 wires and pins. It labels every port on Metal1 in the top cell, and every
other net of a Metal1 wire on the first such wire. Layer numbers come from the kit's layer
names; lengths from the kit's rules through tech/template.py. The same inputs give the same
bytes.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from huvox.stick import BANDS, StickError, parse
from tech.rules import RuleError, derived, load_layers, load_rules
from tech.template import TemplateError, template

ROOT = Path(__file__).resolve().parent.parent


class DrawError(Exception):
    pass


def nm(um):
    return round(um * 1000)


class Cell:
    """Shapes by kit layer name, in nm."""

    def __init__(self, name):
        self.name, self.shapes, self.labels, self.cuts = name, {}, [], {}

    def add(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise DrawError(f"{self.name}: an empty {layer} box ({x0}, {y0}, {x1}, {y1})")
        self.shapes.setdefault(layer, []).append(db.Box(x0, y0, x1, y1))

    def cut(self, layer, x0, y0, x1, y1):
        self.cuts.setdefault(layer, []).append(db.Box(x0, y0, x1, y1))

    def label(self, text, x, y, layer="Metal1"):
        self.labels.append((layer, text, x, y))


class Drawer:
    def __init__(self, stick, rules=None, layers=None, tmpl=None):
        self.stick = stick
        self.rules = rules or load_rules()
        self.layers = layers or load_layers()
        self.t = tmpl or template(self.rules)
        self.r = self.rules.nm
        self.d = derived(self.rules)
        self.cell = Cell(stick.name)

    # --- placement -------------------------------------------------------------------------

    def _fail(self, line, reason):
        raise DrawError(f"{self.stick.path}:{line}: {reason}")

    def place_columns(self):
        """x spans of the columns, and the cell's width in nm.

        Also sets self.contact_x: the x of the contacts' centre line in each contacted diff
        column, which lies `lead` (Cnt.f beside a gate, Cnt.c at an Activ end) from the
        column's left side and so is the span's middle only when both sides are alike.
        A ThickGateOx column keeps the template's tgo_column_side from both side edges: the columns
        are moved right, and the cell widened, until every thick run's column does."""
        r, t, columns = self.r, self.t, self.stick.columns
        spans, x = [], 0
        self.contact_x = {}
        for n, column in enumerate(columns):
            before = columns[n - 1] if n else None
            after = columns[n + 1] if n + 1 < len(columns) else None
            if column.kind == "tap":
                keep = self.t.tap_to_thick_activ if self._thick_beside(n) else self.t.tap_to_activ
                spans.append((x, x + 2 * keep))
                self.contact_x[n] = x + keep
            elif column.kind == "diff":
                if not before:
                    x = t.ptap_to_nmos_activ
                if all(net in (None, "~") for net in column.nets):
                    thick = any(self._oxide(c) == "hv" for c in (before, after) if c)
                    width = r("Gat_b1") if thick else r("Gat_b")
                else:
                    lead = r("Cnt_f") if before and before.kind == "gate" else r("Cnt_c")
                    tail = r("Cnt_f") if after and after.kind == "gate" else r("Cnt_c")
                    width = lead + r("Cnt_a") + tail
                    self.contact_x[n] = x + lead + r("Cnt_a") // 2
                spans.append((x, x + width))
            else:
                lengths = {nm(self.stick.devices[name].l) for name in column.devices if name}
                if len(lengths) > 1:
                    self._fail(column.line, "the devices of one gate column have different gate lengths")
                if not before or before.kind != "diff" or not after or after.kind != "diff":
                    self._fail(column.line, "a gate column needs a diff column on each side")
                width = lengths.pop()
                spans.append((x, x + width))
            x = spans[-1][1]
        need = x + (self.t.ptap_to_nmos_activ if columns else 0)
        # Thick runs outside the hv band carry a ThickGateOx column (_tgo_column), which keeps its
        # clearance from both side edges.
        margin, clear = self._tgo_margin(), self.t.tgo_column_side
        thick = [(spans[run[0]][0] - margin, spans[run[-1]][1] + margin) for _, run in self._thick_runs()]
        shift = max([0] + [clear - lo for lo, _ in thick])
        if shift:
            spans = [(lo + shift, hi + shift) for lo, hi in spans]
            self.contact_x = {n: x + shift for n, x in self.contact_x.items()}
            need += shift
        need = max([need] + [hi + shift + clear for _, hi in thick])
        site = self.t.site_width
        width = -(-max(need, site) // site) * site
        if self.stick.width:
            if self.stick.width * site < need:
                raise DrawError(f"{self.stick.path}: width {self.stick.width} sites is less than the columns need "
                                f"({need / 1000:.3f} um)")
            width = self.stick.width * site
        return spans, width

    def _thick_beside(self, n):
        """Whether the gate column nearest to tap column n on either side holds a thick device in
        the lv or p band: its ThickGateOx column then keeps tgo_column_side from the tap."""
        columns = self.stick.columns
        for step in (-1, 1):
            i = n + step
            while 0 <= i < len(columns) and columns[i].kind == "diff":
                i += step
            if 0 <= i < len(columns) and columns[i].kind == "gate":
                for band, name in zip(BANDS, columns[i].devices):
                    if name and band != "hv" and self.stick.devices[name].oxide == "hv":
                        return True
        return False

    def _runs(self, b):
        """The Activ runs of band b, each a list of column indices: a diff column, then (gate, diff) pairs."""
        columns, n = self.stick.columns, 0
        while n < len(columns):
            if columns[n].kind != "diff" or columns[n].nets[b] is None:
                n += 1
                continue
            run = [n]
            while run[-1] + 2 < len(columns) and columns[run[-1] + 1].kind == "gate" and columns[run[-1] + 1].devices[b] \
                    and columns[run[-1] + 2].nets[b] is not None:
                run += [run[-1] + 1, run[-1] + 2]
            n = run[-1] + 1
            yield run

    def _thick_runs(self):
        """(band, run) of every run of thick devices outside the hv band: each gets a ThickGateOx column."""
        columns = self.stick.columns
        for b, band in enumerate(BANDS):
            if band == "hv":
                continue
            for run in self._runs(b):
                names = [columns[i].devices[b] for i in run if columns[i].kind == "gate"]
                if names and self.stick.devices[names[0]].oxide == "hv":
                    yield band, run

    def _tgo_margin(self):
        """How far a ThickGateOx column runs past its devices' Activ: TGO.a (over Activ), TGO.c (over a gate)."""
        return max(self.r("TGO_a"), self.r("TGO_c"))

    def _oxide(self, column):
        if column.kind != "gate":
            return None
        return next(self.stick.devices[name].oxide for name in column.devices if name)

    # --- drawing ---------------------------------------------------------------------------

    def draw(self):
        self.spans, self.width = self.place_columns()
        self.template_shapes()
        self.taps()
        self.devices()
        self.merge_thick_oxide()
        self.latch_up()
        self.poly_bars()
        self.poly_contacts()
        self.m2_lines = []
        self.jumpers()
        self.m2_links()
        if any(column.nets[1] == "VSS" for column in self.stick.columns if column.kind == "diff") \
                and not any(net == "VSS" for net, *_ in self.stick.jumpers):
            raise DrawError(f"{self.stick.path}: VSS is used in the p band but no jumper brings it there")
        self.wires()
        self.labels()
        return self.cell

    def template_shapes(self):
        c, t, r, w = self.cell, self.t, self.r, self.width
        c.add("Metal1", 0, t.vss_rail.lo, w, t.vss_rail.hi)
        c.add("Metal1", 0, t.vddl_rail.lo, w, t.vddl_rail.hi)
        c.add("Metal1", 0, t.vddh_track.lo, w, t.vddh_track.hi)
        for tap, cont in ((t.hv_ntap, t.hv_ntap_cont), (t.lv_ntap, t.lv_ntap_cont)):
            c.add("Activ", 0, tap.lo, w, tap.hi)
            for n in range(w // t.site_width):
                x = t.m2_x(n)
                c.add("Cont", x - r("Cnt_a") // 2, cont.lo, x + r("Cnt_a") // 2, cont.hi)
        c.add("NWell", -t.nwell_hv_side, t.nwell_hv.lo, w + t.nwell_hv_side, t.nwell_hv.hi)
        c.add("NWell", -t.nwell_lv_side, t.nwell_lv.lo, w + t.nwell_lv_side, t.nwell_lv.hi)
        c.add("ThickGateOx", -t.tgo_hv_side, t.tgo_hv.lo, w + t.tgo_hv_side, t.tgo_hv.hi)
        c.add("pSD", 0, t.psd_hv.lo, w, t.psd_hv.hi)
        c.add("pSD", 0, t.psd_lv.lo, w, t.psd_lv.hi)
        self.ties = {band: [] for band in BANDS}
        self.ties["lv"].append(db.Box(0, t.lv_ntap.lo, w, t.lv_ntap.hi))
        self.ties["hv"].append(db.Box(0, t.hv_ntap.lo, w, t.hv_ntap.hi))
        for x in (0, w):
            self._ptap(x)
        c.shapes.setdefault("prBoundary.boundary", []).append(db.Box(0, 0, w, t.height))

    def _ptap(self, x):
        c, t, cont = self.cell, self.t, self.r("Cnt_a")
        half, ph = t.ptap_half_width, t.ptap_psd_half_width
        c.add("Activ", x - half, t.ptap.lo, x + half, t.ptap.hi)
        c.add("pSD", x - ph, t.ptap_psd.lo, x + ph, t.ptap_psd.hi)
        for y in t.ptap_cont:
            c.add("Cont", x - cont // 2, y, x + cont // 2, y + cont)
        c.add("Metal1", x - cont // 2, t.ptap_m1.lo, x + cont // 2, t.ptap_m1.hi)
        self.ties["p"].append(db.Box(x - half, t.ptap.lo, x + half, t.ptap.hi))

    def taps(self):
        """Inner tap columns: a ptap1 like the side edges' in the p band; in an NWell band an ntap1
        column that joins the band's tie strip, with the band's pSD cut around it and its Metal1
        run onto the band's supply."""
        c, t, r = self.cell, self.t, self.r
        half, cont, space = t.ptap_half_width, r("Cnt_a"), r("Cnt_b")
        cut = t.ntap_psd_cut_half_width
        for i, column in enumerate(self.stick.columns):
            if column.kind != "tap":
                continue
            x = self.contact_x[i]
            lv, p, hv = column.nets
            if p:
                self._ptap(x)
            for net, span, psd, below in ((lv, t.lv_ntap_column, t.psd_lv, t.lv_ntap_cont.lo - space),
                                          (hv, t.hv_ntap_column, t.psd_hv, t.hv_ntap_column.hi - r("Cnt_c"))):
                if not net:
                    continue
                c.add("Activ", x - half, span.lo, x + half, span.hi)
                c.cut("pSD", x - cut, psd.lo, x + cut, psd.hi)
                if net == "VDDL":
                    lo, hi = span.lo + r("Cnt_c"), below
                else:
                    lo, hi = t.hv_ntap_cont.hi + space, below
                count = (hi - lo + space) // (cont + space)
                first = lo + (hi - lo - count * cont - (count - 1) * space) // 2 // 5 * 5
                for n in range(count):
                    y = first + n * (cont + space)
                    c.add("Cont", x - cont // 2, y, x + cont // 2, y + cont)
                if net == "VDDL":
                    c.add("Metal1", x - cont // 2, first - r("M1_c1"), x + cont // 2, t.vddl_rail.lo + r("M1_a"))
                    self.ties["lv"].append(db.Box(x - half, span.lo, x + half, span.hi))
                else:
                    top = first + count * cont + (count - 1) * space + r("M1_c1")
                    c.add("Metal1", x - cont // 2, t.vddh_track.hi - r("M1_a"), x + cont // 2, top)
                    self.ties["hv"].append(db.Box(x - half, span.lo, x + half, span.hi))

    def _activ_y(self, band, oxide, width):
        t = self.t
        if band == "lv":
            span = t.lv_pmos_lv_band if oxide == "lv" else t.hv_pmos_lv_band
            return span.lo, span.lo + width, span
        if band == "p":
            if oxide == "lv":
                return t.lv_nmos_p_band.hi - width, t.lv_nmos_p_band.hi, t.lv_nmos_p_band
            return t.hv_nmos_p_band.lo, t.hv_nmos_p_band.lo + width, t.hv_nmos_p_band
        return t.hv_pmos_hv_band.hi - width, t.hv_pmos_hv_band.hi, t.hv_pmos_hv_band

    def devices(self):
        c, r, columns = self.cell, self.r, self.stick.columns
        self.gate_y, self.poly_span, self.gate_span, self.poly_features, self.gate_bands = {}, {}, {}, {}, {}
        self.activ = []           # (band, oxide, first device, box) of every device Activ
        self.tgo_columns = []
        for b, band in enumerate(BANDS):
            for run in self._runs(b):
                gates = [columns[i].devices[b] for i in run if columns[i].kind == "gate"]
                if not gates:
                    self._fail(columns[run[0]].line, f"a diff column in the {band} band with no gate beside it")
                devices = [self.stick.devices[name] for name in gates]
                if len({one.oxide for one in devices}) > 1:
                    self._fail(columns[run[0]].line, f"thin and thick devices ({', '.join(sorted(set(gates)))}) share one Activ in "
                               f"the {band} band; TGO.b and TGO.d need a gap between them")
                widths = {nm(one.w) for one in devices}
                if len(widths) > 1:
                    self._fail(columns[run[0]].line, f"the devices {', '.join(sorted(set(gates)))} share one Activ in the {band} band "
                               "but have different widths")
                oxide = devices[0].oxide
                lo, hi, room = self._activ_y(band, oxide, widths.pop())
                if lo < room.lo or hi > room.hi:
                    self._fail(columns[run[1]].line, f"{gates[0]} is {(hi - lo) / 1000:.3f} um wide; the {band} band holds "
                               f"{oxide} devices up to {room.size / 1000:.3f} um")
                x0, x1 = self.spans[run[0]][0], self.spans[run[-1]][1]
                if columns[run[0]].nets[b] == "~" or columns[run[-1]].nets[b] == "~":
                    self._fail(columns[run[0]].line, f"an Activ in the {band} band ends on an uncontacted column")
                c.add("Activ", x0, lo, x1, hi)
                self.activ.append((band, oxide, gates[0], db.Box(x0, lo, x1, hi)))
                for i in run:
                    if columns[i].kind == "gate":
                        self.gate_y.setdefault(i, []).append((lo, hi))
                        self.gate_bands.setdefault(i, set()).add(b)
                    elif columns[i].nets[b] not in (None, "~"):
                        self._contacts(i, band, columns[i].nets[b], lo, hi)
                if oxide == "hv" and band != "hv":
                    self._tgo_column(band, x0, x1, hi)
        for i, column in enumerate(columns):
            if column.kind == "gate":
                ys = self.gate_y.get(i)
                if not ys:
                    self._fail(column.line, "a gate column whose devices lie on no Activ")
                for b, name in enumerate(column.devices):
                    if name and b not in self.gate_bands[i]:
                        self._fail(column.line, f"{name} lies on no Activ: the {BANDS[b]} band has no diffusion beside this gate")
                lo = min(y for y, _ in ys) - r("Gat_c")
                hi = max(y for _, y in ys) + r("Gat_c")
                self.poly_span[i] = [lo, hi]
                # devices in bands that are not neighbours (lv and hv) keep full width only over themselves
                bands = sorted(self.gate_bands[i])
                if len(bands) == 2 and bands[1] - bands[0] == 2:
                    self.gate_span[i] = tuple((y0 - r("Gat_c"), y1 + r("Gat_c")) for y0, y1 in sorted(ys))
                else:
                    self.gate_span[i] = ((lo, hi),)

    def _contacts(self, i, band, net, lo, hi):
        c, r, t = self.cell, self.r, self.t
        x = self.contact_x[i]
        cont, space = r("Cnt_a"), r("Cnt_b")
        room = hi - lo - 2 * r("Cnt_c")
        count = (room + space) // (cont + space)
        if count < 1:
            self._fail(self.stick.columns[i].line, f"the Activ in the {band} band is too narrow for a contact")
        used = count * cont + (count - 1) * space
        first = lo + r("Cnt_c") + (room - used) // 2 // 5 * 5
        for n in range(count):
            y = first + n * (cont + space)
            c.add("Cont", x - cont // 2, y, x + cont // 2, y + cont)
        m1_lo, m1_hi = first - r("M1_c1"), first + used + r("M1_c1")
        if band == "lv" and net == "VDDL":
            m1_hi = t.vddl_rail.lo + r("M1_a")
        if band == "hv" and net == "VDDH":
            m1_lo = t.vddh_track.hi - r("M1_a")
        c.add("Metal1", x - cont // 2, m1_lo, x + cont // 2, m1_hi)

    def _tgo_column(self, band, x0, x1, top):
        t, r = self.t, self.r
        # The column rises from inside the hv band's ThickGateOx, so the two are one shape (R7). A device
        # within its band's capacity keeps the column under tgo_column_top_lv (tech/template.py).
        margin = self._tgo_margin()
        box = db.Box(x0 - margin, t.tgo_hv.hi - r("TGO_f"), x1 + margin, top + margin)
        self.tgo_columns.append(box)
        self.cell.add("ThickGateOx", box.left, box.bottom, box.right, box.top)

    def merge_thick_oxide(self):
        """Fill every gap and notch narrower than TGO.e between ThickGateOx columns, so that the
        hv band's ThickGateOx and its columns form one shape that keeps TGO.e (review R7). The fill
        must keep TGO.b from thin Activ and from the ties outside ThickGateOx, and TGO.d from thin
        gates; where it cannot, the drawer stops and names the device."""
        t, r = self.t, self.r
        grow = -(-(r("TGO_e") - 5) // 2)
        band = db.Box(-t.tgo_hv_side, t.tgo_hv.lo, self.width + t.tgo_hv_side, t.tgo_hv.hi)
        drawn = db.Region(self.tgo_columns + [band])
        merged = drawn.sized(grow).sized(-grow)
        for polygon in (merged - drawn).each():
            box = polygon.bbox()
            self.cell.add("ThickGateOx", box.left, box.bottom, box.right, box.top)
        keep_out = [(f"the thin {name}", box, r("TGO_b")) for band_name, oxide, name, box in self.activ if oxide == "lv"]
        keep_out += [(f"the {band_name} band's tie", box, r("TGO_b")) for band_name in ("lv", "p") for box in self.ties[band_name]]
        columns = self.stick.columns
        for i, column in enumerate(columns):
            if column.kind == "gate" and self._oxide(column) == "lv":
                name = next(one for one in column.devices if one)
                keep_out += [(f"the thin gate of {name}", db.Box(self.spans[i][0], lo, self.spans[i][1], hi), r("TGO_d"))
                             for lo, hi in self.gate_y[i]]
        for what, box, space in keep_out:
            near = db.Region(box)
            if not (near & merged).is_empty() or not near.separation_check(merged, space).is_empty():
                raise DrawError(f"{self.stick.path}: {what} at x = {box.left / 1000:.3f} um lies within {space / 1000:.2f} um "
                                "of ThickGateOx (TGO.b, TGO.d); widen the gap between thin and thick devices")

    def latch_up(self):
        """Every device Activ lies within the kit's latch-up distance of a tie of its well: NMOS Activ
        (N+ in the p band) within LU.b of a ptap1, PMOS Activ within LU.a of its NWell's ntap1."""
        rule = {"p": "LU_b", "lv": "LU_a", "hv": "LU_a"}
        tie = {"p": "ptap1", "lv": "ntap1", "hv": "ntap1"}
        for band, _, name, box in self.activ:
            ties = self.ties[band]
            worst, where = farthest(box, ties)
            limit = self.r(rule[band])
            if worst > limit:
                raise DrawError(f"{self.stick.path}: {name}'s Activ at x = {where / 1000:.3f} um lies {worst / 1000:.3f} um "
                                f"from the nearest {tie[band]}, past {rule[band].replace('_', '.')} ({limit / 1000:g} um): "
                                "add a tap column")

    def poly_bars(self):
        """Horizontal GatPoly bars (`wire NET poly cA..cB k K`), Gat_a high on track K; each gate column
        between cA and cB reaches the bar, so the bar joins their gates."""
        half = self.r("Gat_a") // 2
        for wire in self.stick.wires:
            if wire.layer != "poly":
                continue
            lo, hi = sorted(int(word[1:]) - 1 for word in wire.x)
            y = self.t.track_y(wire.k[0])
            for i in range(lo, hi + 1):
                if self.stick.columns[i].kind == "tap":
                    self._fail(wire.line, f"the poly bar of {wire.net} crosses the tap column {i + 1}")
            self.cell.add("GatPoly", self.spans[lo][0], y - half, self.spans[hi][1], y + half)
            for i in range(lo, hi + 1):
                if i in self.poly_span:
                    self.poly_features.setdefault(i, []).append((y - half, y + half))
                    span = self.poly_span[i]
                    span[0], span[1] = min(span[0], y - half), max(span[1], y + half)

    def poly_contacts(self):
        c, r = self.cell, self.r
        pad = r("Cnt_a") + 2 * r("Cnt_d")
        for column, track, line in self.stick.poly_contacts:
            i = column - 1
            y = self.t.track_y(track)
            x = (self.spans[i][0] + self.spans[i][1]) // 2
            c.add("GatPoly", x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)
            c.add("Cont", x - r("Cnt_a") // 2, y - r("Cnt_a") // 2, x + r("Cnt_a") // 2, y + r("Cnt_a") // 2)
            c.add("Metal1", x - r("Cnt_a") // 2 - r("M1_c1"), y - r("Cnt_a") // 2, x + r("Cnt_a") // 2 + r("M1_c1"), y + r("Cnt_a") // 2)
            span = self.poly_span[i]
            span[0], span[1] = min(span[0], y - pad // 2), max(span[1], y + pad // 2)
            self.poly_features.setdefault(i, []).append((y - pad // 2, y + pad // 2))
        # Past its devices a gate runs on to its contacts and bars Gat_a wide, centred, so that it keeps
        # Gat.d from a neighbour's Activ in a band where the column has no device.
        narrow = r("Gat_a")
        for i, (lo, hi) in sorted(self.poly_span.items()):
            x0, x1 = self.spans[i]
            # a bar or pad nearer than Gat.b to a full-width part joins it, leaving no notch
            full = [list(span) for span in self.gate_span[i]]
            changed = True
            while changed:
                changed = False
                for part in full:
                    for bottom, top in self.poly_features.get(i, []):
                        if bottom - part[1] < r("Gat_b") and part[0] - top < r("Gat_b") and (bottom < part[0] or top > part[1]):
                            part[0], part[1] = min(part[0], bottom), max(part[1], top)
                            changed = True
            middle = (x0 + x1) // 2 // 5 * 5
            left = max(x0, middle - narrow // 2 // 5 * 5)
            c.add("GatPoly", left, lo, min(x1, left + narrow), hi)
            for first, last in full:
                c.add("GatPoly", x0, first, x1, last)

    def jumpers(self):
        t = self.t
        for net, track, k, line in self.stick.jumpers:
            x = t.m2_x(track)
            if not 0 < x < self.width:
                self._fail(line, f"Metal2 track {track} is outside the cell")
            y = t.track_y(k)
            if not t.p_band.lo <= y <= t.p_band.hi:
                self._fail(line, f"the {net} jumper must land in the p band; track {k} is outside it")
            # A VDDL jumper starts on the top edge, as a VSS one does on the bottom edge, so that the
            # mirrored row's jumper at the same place merges with it instead of standing under M2.b.
            if net == "VSS":
                self._m2_link(x, 0, y)
            else:
                self._m2_link(x, y, t.height)

    def _m2_link(self, x, y0, y1):
        """Metal2 on the line x from y0 to y1, a Via1 at each end, and Metal1 under each Via1."""
        c, r, d = self.cell, self.r, self.d
        via, half = r("V1_a"), d["m2_on_via1"] // 2
        c.add("Metal2", x - half, y0 - via // 2 - d["m2_endcap_via1"], x + half, y1 + via // 2 + d["m2_endcap_via1"])
        for yy in (y0, y1):
            c.add("Via1", x - via // 2, yy - via // 2, x + via // 2, yy + via // 2)
        if y1 != self.t.height:  # a VDDL jumper's upper end lands on the VDDL rail's own Metal1
            c.add("Metal1", x - via // 2 - r("V1_c1"), y1 - d["m1_on_via1"] // 2, x + via // 2 + r("V1_c1"), y1 + d["m1_on_via1"] // 2)
        if y0:  # a jumper's lower end (y0 = 0) lands on the VSS rail's own Metal1
            c.add("Metal1", x - via // 2 - r("V1_c1"), y0 - d["m1_on_via1"] // 2, x + via // 2 + r("V1_c1"), y0 + d["m1_on_via1"] // 2)
        self.m2_lines.append((x, y0 - via // 2 - d["m2_endcap_via1"], y1 + via // 2 + d["m2_endcap_via1"]))

    def m2_links(self):
        for wire in self.stick.wires:
            if wire.layer != "m2":
                continue
            x = self.t.m2_x(int(wire.x[0][1:]))
            if not 0 < x < self.width:
                self._fail(wire.line, f"Metal2 track {wire.x[0][1:]} is outside the cell")
            self._m2_link(x, self.t.track_y(wire.k[0]), self.t.track_y(wire.k[1]))

    def _x(self, word):
        if word == "L":
            return 0
        if word == "R":
            return self.width
        if word[0] == "t":
            return self.t.m2_x(int(word[1:]))
        i = int(word[1:]) - 1
        if i in self.contact_x:  # a contacted diff column: its contacts' centre line
            return self.contact_x[i]
        lo, hi = self.spans[i]
        return (lo + hi) // 2 - ((lo + hi) // 2 % 5)

    def wires(self):
        half = self.d["m1_on_via1"] // 2
        self.pin_boxes, self.net_boxes = {}, []
        for wire in self.stick.wires:
            if wire.layer != "m1":
                continue
            x0, x1 = sorted(self._x(word) for word in wire.x)
            y0, y1 = self.t.track_y(wire.k[0]), self.t.track_y(wire.k[1])
            # A pin's ends reach a Via1 with its Metal1 end-cap on the Metal2 track they name.
            end = self.r("V1_a") // 2 + self.r("V1_c1") if wire.pin else half
            left = x0 if wire.x[0] in ("L", "R") and x0 == 0 else x0 - end
            right = x1 if x1 == self.width and "R" in wire.x else x1 + end
            box = (left, y0 - half, right, y1 + half)
            if left < 0 or right > self.width:
                self._fail(wire.line, f"the {wire.net} wire runs past the cell's side")
            self.cell.add("Metal1", *box)
            self.net_boxes.append((wire.net, box))
            if wire.pin:
                if not all(self.t.pin_tracks[0] <= k <= self.t.pin_tracks[1] for k in wire.k):
                    self._fail(wire.line, f"the pin {wire.net} is off the pin tracks {self.t.pin_tracks[0]} to {self.t.pin_tracks[1]}")
                self.cell.shapes.setdefault("Metal1.pin", []).append(db.Box(*box))
                self.pin_boxes[wire.net] = box
                reach = self.reachable(box)
                if reach < 2:
                    self._fail(wire.line, f"the pin {wire.net} is reachable from {reach} Metal2 track(s); it needs two")

    def reachable(self, box):
        """Metal2 tracks on which a Via1 fits inside the pin with its Metal1 end-cap, and which the
        cell's own Metal2 (jumpers, links) leaves free within Metal2 spacing of the pin."""
        r, t = self.r, self.t
        via, cap = r("V1_a") // 2, r("V1_c1")
        if box[3] - box[1] < r("V1_a") + 2 * r("V1_c"):
            return 0
        space = r("Mn_b")
        taken = {x for x, lo, hi in self.m2_lines if lo < box[3] + space and hi > box[1] - space}
        return sum(1 for n in range(self.width // t.site_width)
                   if box[0] <= t.m2_x(n) - via - cap and t.m2_x(n) + via + cap <= box[2] and t.m2_x(n) not in taken)

    def labels(self):
        t, w = self.t, self.width
        self.cell.label("VSS", w // 2, 0)
        self.cell.label("VDDL", w // 2, t.height)
        self.cell.label("VDDH", w // 2, (t.vddh_track.lo + t.vddh_track.hi) // 2)
        for net, box in sorted(self.pin_boxes.items()):
            self.cell.label(net, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        # inner nets too, because an extraction whose match fails keeps only labelled names
        named = {"VSS", "VDDL", "VDDH", *self.pin_boxes}
        for net, box in self.net_boxes:
            if net not in named:
                named.add(net)
                self.cell.label(net, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


def farthest(box, ties):
    """The largest distance from a point of box to the nearest of the boxes ties (nm), and that
    point's x. The farthest point lies on box's top or bottom edge, at its ends or half way
    between two ties' facing sides."""
    candidates = {box.left, box.right}
    edges = sorted((tie.left, tie.right) for tie in ties)
    for (_, right), (left, _) in zip(edges, edges[1:]):
        middle = (right + left) // 2
        if box.left < middle < box.right:
            candidates.add(middle)
    best, where = -1, box.left
    for x in sorted(candidates):
        for y in (box.bottom, box.top):
            distance = min((max(tie.left - x, 0, x - tie.right) ** 2 + max(tie.bottom - y, 0, y - tie.top) ** 2) ** 0.5
                           for tie in ties) if ties else float("inf")
            if distance > best:
                best, where = distance, x
    return best, where


def to_layout(cell, layers):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    for name in sorted(cell.shapes):
        layer, _, purpose = name.partition(".")
        index = layout.layer(*layers.get(layer, purpose or "drawing"))
        region = db.Region(cell.shapes[name])
        region.merge()
        if name in cell.cuts:
            region -= db.Region(cell.cuts[name])
        for polygon in sorted(region.each(), key=lambda one: (one.bbox().left, one.bbox().bottom, str(one))):
            top.shapes(index).insert(polygon)
    for layer, text, x, y in sorted(cell.labels):
        top.shapes(layout.layer(*layers.get(layer, "text"))).insert(db.Text(text, x, y))
    return layout


def write_gds(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


def build(name, cells_dir=None, out=None):
    cells_dir = Path(cells_dir) if cells_dir else ROOT / "cells"
    folder = cells_dir / name
    if not folder.is_dir():
        raise DrawError(f"no cell folder {folder}")
    stick = parse(folder / "layout.stick")
    if stick.name != name:
        raise DrawError(f"{folder / 'layout.stick'} draws {stick.name}, not {name}")
    layers = load_layers()
    drawer = Drawer(stick, layers=layers)
    layout = to_layout(drawer.draw(), layers)
    return write_gds(layout, out or ROOT / "build" / "gds" / f"{name}.gds"), drawer


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huvox.draw")
    parser.add_argument("cell")
    parser.add_argument("--cells", help="folder of cell folders (default: cells/)")
    parser.add_argument("--out", help="GDS path (default: build/gds/CELL.gds)")
    args = parser.parse_args(argv)
    try:
        path, drawer = build(args.cell, args.cells, args.out)
    except (StickError, DrawError, TemplateError, RuleError) as error:
        print(f"draw: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path} ({drawer.width / 1000:g} x {drawer.t.height / 1000:g} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
