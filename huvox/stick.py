"""The text stick diagram of a huvox cell, and its sizes.

A cell is a row of columns, left to right. Bands are named lv (top, NWell at VDDL), p (middle)
and hv (bottom, NWell at VDDH), and every column line gives one word a band in that order.

    cell hu_inv_1
    width 6                         # optional: sites (0.48 um each); default: the columns' need
    #     lv         p          hv
    diff  VDDL       VSS        -          # a diffusion column: a net a band, '-' for none,
                                           # '~' for a diffusion between two gates in series, uncontacted
    gate  A   MP1:lv MN1:lv     -          # a gate column: its net, then a device a band
    diff  Y          Y          -
    tap   VDDL       VSS        -          # a tap column: each band's tie, '-' for none
    pc    2 k 9                            # poly contact of column 2 on Metal1 track 9
    jumper t 0 k 6                         # VSS: Metal2 on Metal2 track 0 up to Metal1 track 6
    jumper VDDL t 3 k 9                    # VDDL: Metal2 from the top edge down to track 9
    wire  VSS m1 L..c1 k 6                 # Metal1: x from..to, track from..to
    wire  Y   m1 c3 k 6..11
    wire  A   poly c2..c6 k 9              # a poly bar joining the gates of columns 2 to 6
    pin   A   m1 c2..t2 k 9                # a port's Metal1 shape
    pin   Y   m1 c3 k 6..9

A tap column holds a ptap1 in the p band (VSS) and an ntap1 in either NWell band (VDDL in the
lv band, VDDH in the hv band), so that no Activ lies farther from a tie than the kit's
latch-up rules allow (the drawer checks it); it stands between two other columns. The stick
wires its ptap1's Metal1 to VSS, as at the side edges, and no poly bar may cross it.

A column line may end with a label (`@NAME`), which wires and `pc` take in place of its number.

x positions: `cN` the centre of column N (from 1), `@NAME` that of the labelled column, `tN` Metal2 track N (x = 0.24 + 0.48 N),
`L` and `R` the left and right side edges. A poly bar runs on one track between two gate
columns (`cN` only) and joins the gates it passes, which must all be its net; metal may cross
it, and a `pc` on one of its gate columns at its track contacts it. A Metal2 link
(`wire NET m2 tN k A..B`) runs up Metal2 track N, with a Via1 onto Metal1 at tracks A and B:
it takes a net over another's Metal1 where no poly can, at the cost of that Metal2 track.
A device is NAME:lv (thin) or NAME:hv (thick): the letter states its oxide; the band gives its
type (lv and hv bands: PMOS; p band: NMOS). A thin device may not sit in the hv band.
sizes.toml gives each device's w (um, one finger), l (um) and nf (fingers): a device with nf
fingers is named in nf gate columns.

The parser stops with StickError, naming the file, the line and the reason, on an unknown
keyword, a device with no size or a size with no device, a device in a band its kind may not
sit in, a net that two pins claim, a wire off the track grid, a poly bar that does not run
between gate columns of its own net, a Metal2 link off one Metal2 track, a tap column with a
wrong tie or none, or at either end or beside another tap column, and a malformed line.
"""

import dataclasses
import re
import tomllib
from pathlib import Path

BANDS = ("lv", "p", "hv")
OXIDES = ("lv", "hv")
KINDS = {  # (band, oxide): kit device
    ("lv", "lv"): "sg13_lv_pmos", ("lv", "hv"): "sg13_hv_pmos",
    ("p", "lv"): "sg13_lv_nmos", ("p", "hv"): "sg13_hv_nmos",
    ("hv", "hv"): "sg13_hv_pmos",
}
SUPPLIES = ("VDDL", "VDDH", "VSS")
TIES = {"lv": "VDDL", "p": "VSS", "hv": "VDDH"}
NET = re.compile(r"[A-Za-z_][\w\[\]]*$")
LABEL = re.compile(r"@[A-Za-z_]\w*")


class StickError(Exception):
    pass


@dataclasses.dataclass
class Device:
    name: str
    oxide: str
    band: str
    kind: str
    w: float = 0.0
    l: float = 0.0
    nf: int = 1
    columns: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Column:
    kind: str          # "diff", "gate" or "tap"
    nets: tuple        # diff: a net or None a band; gate: (gate net,); tap: a supply or None a band
    devices: tuple = ()  # gate: a device name or None a band
    line: int = 0


@dataclasses.dataclass
class Wire:
    net: str
    layer: str
    x: tuple           # (from, to) position words
    k: tuple           # (from, to) Metal1 tracks
    line: int
    pin: bool = False


@dataclasses.dataclass
class Stick:
    name: str
    path: Path
    width: int = 0                       # sites, 0 for the columns' need
    columns: list = dataclasses.field(default_factory=list)
    devices: dict = dataclasses.field(default_factory=dict)
    wires: list = dataclasses.field(default_factory=list)
    poly_contacts: list = dataclasses.field(default_factory=list)  # (column, track, line)
    jumpers: list = dataclasses.field(default_factory=list)        # (net, Metal2 track, Metal1 track, line)

    @property
    def pins(self):
        return [wire for wire in self.wires if wire.pin]


def _fail(path, line, reason):
    raise StickError(f"{path}:{line}: {reason}")


def _position(word, path, line):
    if word in ("L", "R") or re.fullmatch(r"[ct]\d+", word) or LABEL.fullmatch(word):
        return word
    _fail(path, line, f"'{word}' is no x position (cN, @LABEL, tN, L or R)")


def _span(text, path, line, what):
    parts = text.split("..")
    if len(parts) > 2 or not all(parts):
        _fail(path, line, f"'{text}' is no {what} (A or A..B)")
    return (parts[0], parts[-1])


def _tracks(text, path, line, tracks):
    first, last = _span(text, path, line, "track span")
    try:
        k = (int(first), int(last))
    except ValueError:
        _fail(path, line, f"'{text}' is off the track grid: tracks are whole numbers")
    if not all(0 <= one < tracks for one in k) or k[0] > k[1]:
        _fail(path, line, f"the track span {text} is off the track grid (tracks 0 to {tracks - 1}, rising)")
    return k


def parse(path, sizes_path=None, tracks=15, m2_tracks=None):
    """The stick at path, with the sizes beside it (sizes.toml) unless sizes_path is given."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StickError(f"{path}: cannot read it: {error.strerror}") from None
    stick, claimed, labels = None, {}, {}
    for number, raw in enumerate(text.split("\n"), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        key, rest = words[0], words[1:]
        if key in ("diff", "gate", "tap") and stick is not None and rest and rest[-1].startswith("@"):
            if not LABEL.fullmatch(rest[-1]) or rest[-1] in labels:
                _fail(path, number, f"'{rest[-1]}' is no new column label (@NAME, once in a cell)")
            labels[rest[-1]] = len(stick.columns) + 1
            rest = rest[:-1]
        if stick is None and key != "cell":
            _fail(path, number, "the first statement must be 'cell NAME'")
        if key == "cell":
            if stick is not None or len(rest) != 1 or not NET.match(rest[0]):
                _fail(path, number, "'cell NAME' comes once, first")
            stick = Stick(rest[0], path)
        elif key == "width":
            if len(rest) != 1 or not rest[0].isdigit() or int(rest[0]) < 1:
                _fail(path, number, "'width N' takes a whole number of sites")
            stick.width = int(rest[0])
        elif key == "diff":
            if len(rest) != len(BANDS):
                _fail(path, number, f"a diff column gives one net a band ({' '.join(BANDS)})")
            nets = tuple(None if word == "-" else word for word in rest)
            for net in nets:
                if net is not None and net != "~" and not NET.match(net):
                    _fail(path, number, f"'{net}' is no net name")
            stick.columns.append(Column("diff", nets, line=number))
        elif key == "gate":
            if len(rest) != 1 + len(BANDS) or not NET.match(rest[0]):
                _fail(path, number, f"a gate column gives its net, then a device a band ({' '.join(BANDS)})")
            names = []
            for band, word in zip(BANDS, rest[1:]):
                if word == "-":
                    names.append(None)
                    continue
                found = re.fullmatch(r"([A-Za-z]\w*):(\w+)", word)
                if not found or found[2] not in OXIDES:
                    _fail(path, number, f"'{word}' is no device: write NAME:lv or NAME:hv")
                name, oxide = found[1], found[2]
                if (band, oxide) not in KINDS:
                    _fail(path, number, f"{name} is a {oxide} device, which may not sit in the {band} band")
                known = stick.devices.setdefault(name, Device(name, oxide, band, KINDS[band, oxide]))
                if (known.oxide, known.band) != (oxide, band):
                    _fail(path, number, f"{name} is named again as another kind or in another band")
                known.columns.append(len(stick.columns) + 1)
                names.append(name)
            if not any(names):
                _fail(path, number, "a gate column with no device")
            if len({stick.devices[name].oxide for name in names if name}) > 1:
                _fail(path, number, "one gate column holds thin and thick devices; their gate lengths differ")
            stick.columns.append(Column("gate", (rest[0],), tuple(names), line=number))
        elif key == "tap":
            if len(rest) != len(BANDS):
                _fail(path, number, f"a tap column gives one tie a band ({' '.join(BANDS)})")
            nets = tuple(None if word == "-" else word for word in rest)
            for band, net in zip(BANDS, nets):
                if net is not None and net != TIES[band]:
                    _fail(path, number, f"a tap in the {band} band ties {TIES[band]}, not {net}")
            if not any(nets):
                _fail(path, number, "a tap column with no tap")
            stick.columns.append(Column("tap", nets, line=number))
        elif key == "pc":
            if len(rest) != 3 or rest[1] != "k" or not (rest[0].isdigit() or LABEL.fullmatch(rest[0])):
                _fail(path, number, "'pc COLUMN k TRACK' (COLUMN a number or @LABEL)")
            stick.poly_contacts.append((rest[0], _tracks(rest[2], path, number, tracks)[0], number))
        elif key == "jumper":
            net = rest.pop(0) if rest and rest[0] in ("VSS", "VDDL") else "VSS"
            if len(rest) != 4 or rest[0] != "t" or rest[2] != "k" or not rest[1].isdigit():
                _fail(path, number, "'jumper [VSS|VDDL] t N k TRACK'")
            stick.jumpers.append((net, int(rest[1]), _tracks(rest[3], path, number, tracks)[0], number))
        elif key in ("wire", "pin"):
            if len(rest) != 5 or rest[3] != "k" or not NET.match(rest[0]):
                _fail(path, number, f"'{key} NET m1 X[..X] k K[..K]'")
            if rest[1] not in ("m1", "m2", "poly") or (key == "pin" and rest[1] != "m1"):
                _fail(path, number, f"'{rest[1]}' is no wiring layer of a cell {'pin (m1)' if key == 'pin' else '(m1, m2, poly)'}")
            x = tuple(_position(word, path, number) for word in _span(rest[2], path, number, "x span"))
            k = _tracks(rest[4], path, number, tracks)
            if rest[1] == "poly" and (not all(word[0] in "c@" for word in x) or k[0] != k[1]):
                _fail(path, number, "a poly bar runs between two columns (cN..cM) on one track")
            if rest[1] == "m2" and (x[0] != x[1] or x[0][0] != "t" or k[0] == k[1]):
                _fail(path, number, "a Metal2 link runs on one Metal2 track (tN) between two Metal1 tracks (k A..B)")
            if key == "pin":
                if rest[0] in SUPPLIES:
                    _fail(path, number, f"{rest[0]} is a supply: the template draws its shapes")
                if rest[0] in claimed:
                    _fail(path, number, f"two pins claim the net {rest[0]} (the first on line {claimed[rest[0]]}): a port has one pin shape")
                claimed[rest[0]] = number
            stick.wires.append(Wire(rest[0], rest[1], x, k, number, key == "pin"))
        else:
            _fail(path, number, f"unknown keyword '{key}'")
    if stick is None:
        raise StickError(f"{path}: no 'cell NAME' statement")
    _resolve_labels(stick, labels)
    _columns_in_range(stick)
    _taps_inside(stick)
    _sizes(stick, Path(sizes_path) if sizes_path else path.with_name("sizes.toml"))
    return stick


def _columns_in_range(stick):
    count = len(stick.columns)
    for wire in stick.wires:
        for word in wire.x:
            if word.startswith("c") and not 1 <= int(word[1:]) <= count:
                _fail(stick.path, wire.line, f"column {word[1:]} does not exist (1 to {count})")
        if wire.layer == "poly":
            lo, hi = sorted(int(word[1:]) for word in wire.x)
            if stick.columns[lo - 1].kind != "gate" or stick.columns[hi - 1].kind != "gate":
                _fail(stick.path, wire.line, "a poly bar starts and ends on gate columns")
            for n in range(lo, hi + 1):
                column = stick.columns[n - 1]
                if column.kind == "gate" and column.nets[0] != wire.net:
                    _fail(stick.path, wire.line, f"the poly bar of {wire.net} crosses column {n}, the gate of {column.nets[0]}")
    for column, _, line in stick.poly_contacts:
        if not 1 <= column <= count or stick.columns[column - 1].kind != "gate":
            _fail(stick.path, line, f"column {column} is no gate column")


def _resolve_labels(stick, labels):
    """Column labels (@NAME) become column numbers, so the drawer sees cN only."""
    def column(word, line):
        if not word.startswith("@"):
            return word
        if word not in labels:
            _fail(stick.path, line, f"no column is labelled {word}")
        return f"c{labels[word]}"

    for wire in stick.wires:
        wire.x = tuple(column(word, wire.line) for word in wire.x)
    stick.poly_contacts = [(int(column(word, line).lstrip("c")), track, line) for word, track, line in stick.poly_contacts]


def _taps_inside(stick):
    columns = stick.columns
    for n, column in enumerate(columns):
        if column.kind == "tap" and (n == 0 or n == len(columns) - 1 or "tap" in (columns[n - 1].kind, columns[n + 1].kind)):
            _fail(stick.path, column.line, "a tap column stands between two columns that are no taps; the side edges carry their own")


def _sizes(stick, path):
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise StickError(f"{path}: cannot read it: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StickError(f"{path}: {error}") from None
    lines = path.read_text().split("\n")

    def line_of(name):
        return next((n for n, text in enumerate(lines, 1) if re.match(rf"\s*(\[{re.escape(name)}\]|{re.escape(name)}\s*=)", text)), 1)

    for name, device in stick.devices.items():
        if name not in table:
            column = stick.columns[device.columns[0] - 1]
            _fail(stick.path, column.line, f"the device {name} has no size in {path.name}")
    for name, entry in table.items():
        if name not in stick.devices:
            _fail(path, line_of(name), f"the size of {name} names no device of the stick")
        device = stick.devices[name]
        if not isinstance(entry, dict) or set(entry) - {"w", "l", "nf"} or not {"w", "l"} <= set(entry):
            _fail(path, line_of(name), f"{name} takes w and l in um, and nf")
        try:
            device.w, device.l, device.nf = float(entry["w"]), float(entry["l"]), int(entry.get("nf", 1))
        except (TypeError, ValueError):
            _fail(path, line_of(name), f"{name}: w and l are numbers, nf a whole number")
        if device.w <= 0 or device.l <= 0 or device.nf < 1:
            _fail(path, line_of(name), f"{name}: w, l and nf must be positive")
        if len(device.columns) != device.nf:
            _fail(path, line_of(name), f"{name} has nf = {device.nf} but stands in {len(device.columns)} gate columns")
