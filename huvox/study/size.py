"""The ULC study's sizing of hu_ulcx_1 (huvox architecture, section 8.3): the oxide of each
power-hungry device and the widths of the up and down paths, by conjugate gradient on
P/P0 + Td/Td0 and a row term that holds each mode's Td below the ulcx_td45 row.

    python -m huvox.study.size [--netlist build/extracted/hu_ulc_1.spice] [--jobs 8] [--maxiter 8] [--resume]
"""

import argparse
import dataclasses
import hashlib
import inspect
import itertools
import math
import re
import sys
import threading
import tomllib
from pathlib import Path

import numpy as np
from scipy import optimize, special

from huvox import kitcompare, spice
from huvox.overvoltage import THIN
from huvox.study import rank, runs
from tech.rules import RuleError, load_rules
from tech.template import TemplateError, template

REPO = Path(__file__).resolve().parents[2]

GROUPS = {
    "up_n": ("MNU0", "MNU1", "MNU2", "MNU3A", "MNU3B", "MNU3C", "MNU3D", "MNU4A", "MNU4B", "MNU4C", "MNU4D"),
    "up_p": ("MPU0", "MPU1", "MPU2", "MPU3A", "MPU3B", "MPU3C", "MPU3D", "MPU4A", "MPU4B", "MPU4C", "MPU4D"),
    "down_n": ("MND0", "MND1", "MND2", "MND3", "MND4", "MND5", "MND6"),
    "down_p": ("MPD0", "MPD1", "MPD2", "MPD3", "MPD4"),
}
LOW, HIGH = 0.5, 3.0
TOLERANCE_UM = 1e-9
SCALED = ("w", "ad", "as", "pd", "ps")
THICK = {"sg13_lv_nmos": "sg13_hv_nmos", "sg13_lv_pmos": "sg13_hv_pmos"}
BANDS = {
    ("sg13_hv_nmos", "VSS"): "hv_nmos_p_band",
    ("sg13_lv_nmos", "VSS"): "lv_nmos_p_band",
    ("sg13_lv_pmos", "VDDL"): "lv_pmos_lv_band",
    ("sg13_hv_pmos", "VDDH"): "hv_pmos_hv_band",
    ("sg13_hv_pmos", "VDDL"): "hv_pmos_lv_band",
}
PARAMETER = re.compile(r"(?i)(?<![^\s+])(w|ad|as|pd|ps|l)=(\S+)")
VALUE = re.compile(r"(?i)([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)")


class SizeError(Exception):
    """No sizing can be given."""


def _finite(value, what):
    if isinstance(value, (bool, str, bytes)):
        raise SizeError(f"{what} is no number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SizeError(f"{what} is no number: {value!r}") from None
    if not math.isfinite(number):
        raise SizeError(f"{what} is not finite: {value!r}")
    return number


# transform

def multiple(x):
    """A group's width multiple for the variable x. Past about |x| = 37 it rounds onto a bound,
    which scale refuses."""
    return LOW + (HIGH - LOW) * float(special.expit(_finite(x, "the variable")))


def variable(m):
    """The variable whose multiple is m."""
    m = _finite(m, "the multiple")
    if not LOW < m < HIGH:
        raise SizeError(f"the multiple {m!r} is not inside ({LOW:g}, {HIGH:g})")
    return math.log((m - LOW) / (HIGH - m))


# finger scaling

def _statements(lines):
    """Each statement's line indices, continuations included and comments left out."""
    statements = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1].append(index)
        else:
            statements.append([index])
    return statements


def _edit(lines, factor, model, length):
    """The statement's lines with w, ad, as, pd and ps times factor, and with the thick model and
    length where model is given; and the number of w= seen."""
    widths = lengths = 0

    def replace(match):
        nonlocal widths, lengths
        key = match.group(1).lower()
        if key == "w":
            widths += 1
        if key == "l" and model:
            lengths += 1
            return f"{match.group(1)}={length:.12g}u"
        if key == "l" or factor is None:
            return match.group(0)
        value = VALUE.fullmatch(match.group(2))
        if not value:
            raise SizeError(f"a value that is no number, {match.group(0)}, in: {lines[0].strip()}")
        return f"{match.group(1)}={float(value.group(1)) * factor:.12g}{value.group(2)}"

    edited = [PARAMETER.sub(replace, line) for line in lines]
    if model:
        for position, line in enumerate(edited):
            found = re.search(rf"(?i)(?<!\S){model[0]}(?!\S)", line)
            if found:
                edited[position] = line[:found.start()] + model[1] + line[found.end():]
                break
        if not lengths:
            raise SizeError(f"a finger moved thick without l=: {lines[0].strip()}")
    return edited, widths


def scale(text, cell, matched, multiples, thick=(), thick_length=None):
    """The extracted netlist with every finger of a group scaled by the group's multiple, and the
    devices in thick made thick with l = thick_length (um, or {thin model: um}); every other line
    as it was."""
    present = set(matched.values())
    factors = {}
    for group, value in multiples.items():
        if group not in GROUPS:
            raise SizeError(f"no width group {group!r} (the groups are {', '.join(GROUPS)})")
        m = _finite(value, f"the multiple of {group}")
        if not LOW < m < HIGH:
            raise SizeError(f"the multiple of {group}, {m!r}, is not inside ({LOW:g}, {HIGH:g})")
        missing = [device for device in GROUPS[group] if device not in present]
        if missing:
            raise SizeError(f"group {group} names devices that no finger was gathered to: {', '.join(missing)}")
        factors.update(dict.fromkeys(GROUPS[group], m))

    try:
        _, found, _ = rank.fingers(text, cell)
    except rank.RankError as error:
        raise SizeError(str(error)) from None
    models = {finger.name: finger.model for finger in found}
    stray = sorted(set(matched) - set(models))
    unplaced = sorted(set(models) - set(matched))
    if stray or unplaced:
        raise SizeError(f"fingers gathered but not in .subckt {cell}: {', '.join(stray) or 'none'}; "
                        f"fingers in it but not gathered: {', '.join(unplaced) or 'none'}")

    # thick choice
    for device in thick:
        kinds = {models[name] for name, owner in matched.items() if owner == device}
        if not kinds:
            raise SizeError(f"{device} is to be made thick but no finger was gathered to it")
        if not kinds <= set(THICK):
            raise SizeError(f"{device} is to be made thick but is not thin ({', '.join(sorted(kinds))})")
    lengths = thick_length if isinstance(thick_length, dict) else dict.fromkeys(THICK, thick_length)
    if thick:
        for kind in {models[name] for name, owner in matched.items() if owner in thick}:
            length = _finite(lengths.get(kind), "the thick length")
            if length <= 0:
                raise SizeError(f"the thick length {length!r} um is not positive")

    # the subckt's finger lines
    lines = text.splitlines(keepends=True)
    inside = done = False
    for statement in _statements(lines):
        words = lines[statement[0]].split()
        head = [word.lower() for word in words[:2]]
        if not inside:
            inside = not done and head == [".subckt", cell.lower()]
            continue
        if head[0].startswith(".ends"):
            inside, done = False, True
            continue
        if words[0] not in models:
            continue
        device = matched[words[0]]
        factor = factors.get(device)
        model = (models[words[0]], THICK[models[words[0]]]) if device in thick else None
        if factor is None and model is None:
            continue
        edited, widths = _edit([lines[index] for index in statement], factor, model,
                               lengths.get(models[words[0]]) if model else None)
        if factor is not None and widths != 1:
            raise SizeError(f"a finger of {device} with {widths} w= values: {lines[statement[0]].strip()}")
        for index, line in zip(statement, edited):
            lines[index] = line
    return "".join(lines)


# fingers

def fingers(total_w, limit):
    """Equal fingers for a total width under a finger limit, both in um."""
    width, bound = _finite(total_w, "the total width"), _finite(limit, "the finger limit")
    if width <= 0 or bound <= 0:
        raise SizeError(f"a total width of {width!r} um or a finger limit of {bound!r} um is not positive")
    return max(1, math.ceil((width - TOLERANCE_UM) / bound))


def finger_limit(model, bulk):
    """One finger's greatest width (um) for a model in the band its bulk places it in."""
    key = (str(model).lower(), str(bulk).upper())
    if key not in BANDS:
        raise SizeError(f"no band holds {model} with its bulk on {bulk}")
    try:
        spans = template()
    except (TemplateError, RuleError) as error:
        raise SizeError(f"the row template cannot be built: {error}") from None
    return getattr(spans, BANDS[key]).size / 1000


# oxide choice

def _label(combination):
    return f"{' '.join(combination)} thick" if combination else "all thin"


def choose(results):
    """The combination with the least objective among those that miss no row; equal objectives
    go to the fewer thick devices."""
    if not results:
        raise SizeError("no combination was sized")
    qualified, missed = [], []
    for combination, entry in results.items():
        try:
            objective, misses = entry
        except (TypeError, ValueError):
            raise SizeError(f"{_label(combination)} has no (objective, misses) pair: {entry!r}") from None
        if isinstance(misses, str):
            raise SizeError(f"{_label(combination)} gives its misses as one string: {misses!r}")
        value = _finite(objective, f"the objective of {_label(combination)}")
        misses = list(misses)
        if misses:
            missed.append(f"{_label(combination)} misses {', '.join(misses)}")
        else:
            qualified.append((value, len(combination), tuple(combination)))
    if not qualified:
        raise SizeError(f"no combination meets every row: {'; '.join(missed)}")
    return min(qualified)[2]


# conjugate gradient

def minimize(evaluate, x0, maxiter, callback=None):
    """scipy's CG on evaluate(x) = (objective, gradient); a run that makes no iteration, meets a
    non-finite figure or ends no lower than its start fails."""
    try:
        start = np.array(x0, dtype=float)
    except (TypeError, ValueError):
        raise SizeError(f"the start is no vector: {x0!r}") from None
    if start.ndim != 1 or not start.size or not np.all(np.isfinite(start)):
        raise SizeError(f"the start is not a finite vector: {x0!r}")
    if isinstance(maxiter, bool) or not isinstance(maxiter, (int, np.integer)) or maxiter < 1:
        raise SizeError(f"maxiter must be a whole number of at least 1, not {maxiter!r}")
    seen = []

    # scipy goes on past a NaN, so every evaluation is checked here
    def checked(x):
        try:
            objective, gradient = evaluate(x)
            value, slope = float(objective), np.array(gradient, dtype=float)
        except (TypeError, ValueError):
            raise SizeError(f"the evaluation at {x} gave no (objective, gradient) pair") from None
        if slope.shape != start.shape:
            raise SizeError(f"the evaluation at {x} gave a gradient of shape {slope.shape}, not {start.shape}")
        if not math.isfinite(value) or not np.all(np.isfinite(slope)):
            raise SizeError(f"the evaluation at {x} gave objective {value} and gradient {slope}")
        seen.append((np.array(x, dtype=float), value))
        return value, slope

    result = optimize.minimize(checked, start, jac=True, method="CG", options={"maxiter": maxiter}, callback=callback)
    if result.nit == 0:
        raise SizeError(f"CG made no iteration ({result.message})")
    begin = next((value for x, value in seen if np.array_equal(x, start)), None)
    if begin is None:
        begin = checked(start)[0]
    if not result.fun < begin:
        raise SizeError(f"CG ended at {result.fun} after {result.nit} iterations, no lower than the start's {begin}")
    return result


# the study

MAXITER = 8  # the paper converged in 8
STEP = 0.01  # the difference step, a share of each group's width
P_CORNER, TD_CORNER = "tt", "ss"
WORKERS = 8
BASE_SIZES = REPO / "cells" / "hu_ulc_1" / "sizes.toml"
OUT_SIZES = REPO / "cells" / "hu_ulcx_1" / "sizes.toml"
GRID_UM = 0.005  # the kit's drawing grid
ROW = "ulcx_td45"
# P/P0 + Td/Td0 alone is least near hu_ulc_1's own widths, past the row (hu_ulcx_1 sizing report,
# section 'The objective without the row term'), so each mode's Td is held to the row's limit
# less MARGIN by RHO * (Td_mode / aim - 1)^2 past it. The margin is the room left for the drawn
# cell's own wiring, which the scaled netlist does not see.
MARGIN = 0.05
RHO = 100.0
RAY = (1.25, 1.5, 2.0)  # every width times these, all thin, for the report
MODES = ("up", "down")


def aim(table=None):
    """The Td (ns) each mode is held to: the ulcx_td45 row's limit less MARGIN."""
    found = [row for row in (table if table is not None else runs.rows()) if row[0] == ROW]
    if len(found) != 1 or found[0][3] is None:
        raise SizeError(f"the limits hold {len(found)} {ROW} rows with a max, not one")
    return _finite(found[0][3], f"the {ROW} limit") * (1 - MARGIN)


def row_term(td, target):
    """RHO times the sum over both modes of (Td_mode / target - 1)^2 where Td_mode is past target."""
    target = _finite(target, "the aim")
    if target <= 0:
        raise SizeError(f"the aim {target!r} ns is not positive")
    total = 0.0
    for mode in MODES:
        value = _finite(td.get(f"td_{mode}_ns") if isinstance(td, dict) else None, f"Td_{mode}")
        if value <= 0:
            raise SizeError(f"Td_{mode} {value!r} ns is not positive")
        total += max(0.0, value / target - 1) ** 2
    return RHO * total


def objective(watts, td, base, target):
    """(P/P0 + Td/Td0 + the row term, P/P0 + Td/Td0)."""
    watts = _finite(watts, "P")
    delay = _finite(td.get("td_ns") if isinstance(td, dict) else None, "Td")
    if watts <= 0 or delay <= 0:
        raise SizeError(f"P {watts!r} W or Td {delay!r} ns is not positive")
    plain = watts / base.power_w + delay / base.td["td_ns"]
    return plain + row_term(td, target), plain


@dataclasses.dataclass
class Point:
    objective: float
    plain: float  # P/P0 + Td/Td0
    power_w: float
    td: dict  # td.verdict's figures at TD_CORNER


def _key(x, thick):
    return tuple(round(float(value), 12) for value in x), tuple(thick)


# the modules whose code makes a point's figures; a log is taken again only when they, the
# netlists and this module's code from a variable to a netlist are unchanged
SOURCES = [REPO / "huvox" / name for name in ("study/runs.py", "study/td.py", "study/rank.py", "ulc_benches.py",
                                             "benches.py", "spice.py", "measure.py")]


def digest(*paths):
    own = "".join(inspect.getsource(code) for code in (multiple, _statements, _edit, scale, _key, Study.measure))
    return hashlib.sha256(b"".join(Path(path).read_bytes() for path in paths) + own.encode()).hexdigest()


def read_log(path, stamp):
    """{(x, thick): (P in W, td figures)} from an earlier run's points.log of the same netlists;
    another netlist's log, or a line that does not parse, fails."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0] != f"# netlists sha256 {stamp}":
        raise SizeError(f"{path} is not a log of these netlists (its first line: {lines[0] if lines else 'none'!r})")
    found = {}
    for line in lines[1:]:
        fields = dict(field.split("=", 1) for field in line.split()[1:] if "=" in field)
        try:
            x = [float(value) for value in fields["x"].split(",")]
            thick = () if fields["thick"] == "-" else tuple(fields["thick"].split(","))
            td = {name: float(fields[name]) for name in ("td_up_ns", "td_down_ns", "td_ns")}
            watts = float(fields["p_w"])
        except (KeyError, ValueError):
            raise SizeError(f"{path}: unparsed line: {line!r}") from None
        if len(x) != len(GROUPS) or not all(map(math.isfinite, [*x, watts, *td.values()])):
            raise SizeError(f"{path}: unparsed line: {line!r}")
        found[_key(x, thick)] = (watts, td)
    return found


class Study:
    """Evaluations of one extracted netlist's sizings, cached by point and oxide choice."""

    def __init__(self, netlist, schematic, folder, pool, resume=False, target=None):
        self.text = Path(netlist).read_text(errors="replace")
        _, found, _ = rank.fingers(self.text, runs.CELL)
        _, devices, _ = rank.fingers(Path(schematic).read_text(errors="replace"), runs.CELL)
        self.devices = {device.name.lstrip("Xx"): device for device in devices}
        self.matched = rank.gather(found, [dataclasses.replace(device, name=name) for name, device in self.devices.items()])
        self.folder, self.pool = Path(folder), pool
        self.cache, self.count, self.lock = {}, 0, threading.Lock()
        rules = load_rules()
        self.thick_length = {"sg13_lv_nmos": rules["Gat_a3"], "sg13_lv_pmos": rules["Gat_a4"]}
        self.target = aim() if target is None else target
        self.base = None
        self.log = self.folder / "points.log"
        stamp = digest(netlist, schematic, *SOURCES)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.resumed = 0
        if resume and self.log.exists():
            self.cache = read_log(self.log, stamp)
            self.count = self.resumed = len(self.cache)
        else:
            self.log.write_text(f"# netlists sha256 {stamp}\n")

    def netlist(self, multiples, thick):
        with self.lock:
            self.count += 1
            folder = self.folder / "points" / f"p{self.count}"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{runs.CELL}.spice"
        path.write_text(scale(self.text, runs.CELL, self.matched, multiples, thick, self.thick_length))
        return path

    def measure(self, x, thick):
        """(P in W at P_CORNER, td figures at TD_CORNER), simulated once per point."""
        key = _key(x, thick)
        with self.lock:
            if key in self.cache:
                return self.cache[key]
        multiples = {group: multiple(value) for group, value in zip(GROUPS, x)}
        path = self.netlist(multiples, thick)
        watts = runs.power(path, P_CORNER, path.parent / "power")
        delays = runs.delay(path, TD_CORNER, path.parent / "td")
        with self.lock:
            self.cache[key] = (watts, delays)
            with open(self.log, "a") as log:
                log.write(f"{path.parent.name} thick={','.join(thick) or '-'} x={','.join(repr(float(v)) for v in x)} "
                          + " ".join(f"{group}={value:.6f}" for group, value in multiples.items())
                          + f" p_w={watts!r} " + " ".join(f"{name}={delays[name]!r}" for name in ("td_up_ns", "td_down_ns", "td_ns"))
                          + "\n")
        return watts, delays

    def begin(self):
        """The start's figures, which P0 and Td0 are."""
        watts, delays = self.measure(start(), ())
        self.base = Point(math.nan, math.nan, watts, delays)
        self.base.objective, self.base.plain = objective(watts, delays, self.base, self.target)
        return self.base

    def point(self, x, thick):
        if self.base is None:
            raise SizeError("the start was not measured, so there is no P0 or Td0")
        watts, delays = self.measure(x, thick)
        return Point(*objective(watts, delays, self.base, self.target), watts, delays)

    def evaluate(self, x, thick):
        """(objective, gradient): differences of STEP of each group's width, taken through the
        transform, forward unless the step would leave (LOW, HIGH), then backward; the base point
        and the steps run side by side."""
        x = np.asarray(x, float)
        steps = []
        for index in range(len(x)):
            moved = x.copy()
            moved[index] = variable(step(multiple(x[index]), STEP))
            steps.append(moved)
        points = list(self.pool.map(lambda point: self.point(point, thick), [x, *steps]))
        base = points[0].objective
        gradient = np.array([(found.objective - base) / (moved[index] - x[index])
                             for index, (found, moved) in enumerate(zip(points[1:], steps))])
        return base, gradient

    def central(self, x, thick, index):
        """One gradient component by a central difference of half the step."""
        x = np.asarray(x, float)
        up, down = x.copy(), x.copy()
        m = multiple(x[index])
        up[index] = variable(m * (1 + STEP / 2))
        down[index] = variable(m * (1 - STEP / 2))
        high, low = self.pool.map(lambda point: self.point(point, thick), [up, down])
        return (high.objective - low.objective) / (up[index] - down[index])


def step(m, share):
    """The multiple a share of m away from m: up, unless that leaves (LOW, HIGH), then down."""
    m = _finite(m, "the multiple")
    if LOW < m * (1 + share) < HIGH:
        return m * (1 + share)
    if LOW < m * (1 - share) < HIGH:
        return m * (1 - share)
    raise SizeError(f"a step of {100 * share:g} % from {m!r} leaves ({LOW:g}, {HIGH:g}) either way")


def start():
    return np.array([variable(1.0)] * len(GROUPS))


def combinations(hungry):
    """Every thin-or-thick choice over the power-hungry set, all thin first."""
    return [tuple(name for name, bit in zip(hungry, bits) if bit) for bits in itertools.product((0, 1), repeat=len(hungry))]


def write_sizes(path, study, multiples, thick, command):
    """sizes.toml for hu_ulcx_1: every device of hu_ulc_1's with its oxide and length, a scaled
    group's total width in nf = ceil(W / finger limit) equal fingers, each on the kit's grid."""
    base = tomllib.loads(BASE_SIZES.read_text())
    lines = [f"# cells/hu_ulcx_1/sizes.toml: generated by {command}; remake with make study",
             "# W (um, one finger), L (um), fingers and oxide of each device; hu_ulc_1's circuit"]
    group_of = {name: group for group, names in GROUPS.items() for name in names}
    for name, entry in base.items():
        device = study.devices.get(name)
        if device is None:
            raise SizeError(f"{BASE_SIZES} names {name}, which the schematic lacks")
        width, length, count = entry["w"], entry["l"], entry.get("nf", 1)
        oxide = "thin" if device.model in THIN else "thick"
        model = device.model
        if name in thick:
            oxide, length = "thick", study.thick_length[device.model]
            model = model.replace("_lv_", "_hv_")
        if name in group_of:
            total = width * count * multiples[group_of[name]]
            count = fingers(total, finger_limit(model, device.nodes[3].upper()))
            width = round(total / count / GRID_UM) * GRID_UM
        lines += ["", f"[{name}]", f"w = {width:.3f}", f"l = {length:g}", f"nf = {count}", f'oxide = "{oxide}"']
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def conclude(outcomes, study, sizes, command):
    """The chosen combination, whose sizes are written only once it meets every row."""
    chosen = choose({thick: (outcome["result"].fun, outcome["misses"]) for thick, outcome in outcomes.items()
                     if "result" in outcome})
    multiples = {group: multiple(value) for group, value in zip(GROUPS, outcomes[chosen]["result"].x)}
    write_sizes(sizes, study, multiples, chosen, command)
    return chosen


def _ns(value):
    return f"{value:.4f}"


def report(path, command, elapsed, cores, study, hungry, outcomes, chosen, checks, central, forward, maxiter=MAXITER,
           ray=()):
    """reports/sizing.md."""
    base = study.base
    heads = ["iteration", "P at tt (uW)", "Td_up tt (ns)", "Td_down tt (ns)", "Td_up ss (ns)", "Td_down ss (ns)",
             "P/P0 + Td/Td0", "row term", "objective"]
    lines = ["<!-- reports/sizing.md: generated by huvox.study.size (make study); remake it so -->",
             "# hu_ulcx_1 sizing", "",
             f"Made by `make study` (`{command}`) at commit {kitcompare.commit()}, in {elapsed / 60:.1f} min on {cores} cores. "
             f"Each of the four widths (the up path's NMOS and PMOS, the down path's NMOS and PMOS) is a multiple of "
             f"hu_ulc_1's, mapped from the real line onto ({LOW:g}, {HIGH:g}). CG (scipy, maxiter {maxiter}, gradient "
             f"by differences of {100 * STEP:g} % of each width, forward except within {100 * STEP:g} % of the upper bound) minimises P/P0 + Td/Td0 + the row term. P is the "
             f"mean power over the ranking's sequence at {P_CORNER}, Td is max(Td_up, Td_down) at 45 fF at {TD_CORNER}, "
             f"and P0 = {base.power_w / 1e-6:.4f} uW and Td0 = {base.td['td_ns']:.4f} ns are hu_ulc_1's own, on its "
             f"extracted netlist. The row term is {RHO:g} * sum over the two modes of (Td_mode / {study.target:.3f} ns - 1)^2 "
             f"where Td_mode is past {study.target:.3f} ns at {TD_CORNER}: the {ROW} row's limit less {100 * MARGIN:g} %, "
             "the room left for the drawn cell's own wiring, which the scaled netlist does not see. The ranking's "
             f"power-hungry set is {', '.join(hungry)}; every thin-or-thick choice over it is sized.", "",
             *([f"{study.resumed} points' figures were taken from an earlier run's points.log of the same netlists and "
                "code (--resume), so the time above leaves out the time that simulated them.", ""] if study.resumed else []),
             "## The objective without the row term", "",
             "Every width times one factor, all thin, with the figures at the start:", "",
             "| multiple | P at tt (uW) | Td_up ss (ns) | Td_down ss (ns) | P/P0 + Td/Td0 |", "|---|---|---|---|---|",
             f"| 1 | {base.power_w / 1e-6:.4f} | {_ns(base.td['td_up_ns'])} | {_ns(base.td['td_down_ns'])} | {base.plain:.6f} |"]
    for factor, found in ray:
        lines.append(f"| {factor:g} | {found.power_w / 1e-6:.4f} | {_ns(found.td['td_up_ns'])} | {_ns(found.td['td_down_ns'])} | "
                     f"{found.plain:.6f} |")
    lower = [factor for factor, found in ray if found.plain < base.plain]
    lines += ["", f"The {ROW} row needs Td at or below {study.target / (1 - MARGIN):g} ns at {TD_CORNER}. "
              + (f"On this line P/P0 + Td/Td0 grows from the start's at every multiple measured, while Td falls "
                 "towards the row: the objective alone pays more in P than it gains in Td, and leads away from the "
                 "row, which is why the row term is there." if ray and not lower else
                 f"On this line P/P0 + Td/Td0 is below the start's at {', '.join(f'{factor:g}' for factor in lower) or 'no multiple measured'}."), ""]
    for thick, outcome in outcomes.items():
        lines += [f"## {_label(thick)}", ""]
        if "error" in outcome:
            lines += [f"The sizing failed: {outcome['error']}", ""]
            continue
        result = outcome["result"]
        lines += [f"nit {result.nit}, nfev {result.nfev}, warnflag {result.status}: {str(result.message).rstrip('.')}. Multiples at "
                  "the end: " + ", ".join(f"{group} {multiple(value):.4f}" for group, value in zip(GROUPS, result.x))
                  + ".", "", "| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
        for index, row in enumerate(outcome.get("iterates", [])):
            lines.append(f"| {index} | {row['power'] / 1e-6:.4f} | {_ns(row['tt']['td_up_ns'])} | {_ns(row['tt']['td_down_ns'])} | "
                         f"{_ns(row['ss']['td_up_ns'])} | {_ns(row['ss']['td_down_ns'])} | {row['plain']:.6f} | "
                         f"{row['objective'] - row['plain']:.6f} | {row['objective']:.6f} |")
        misses = outcome.get("misses")
        lines += ["", "Rows on the sized netlist: " + ("every ulcx row is met at tt and ss." if misses == [] else
                                                       "; ".join(misses or ["not checked"])), ""]
    lines += ["## Choice", ""]
    if chosen is None:
        lines += ["No combination met every ulcx row at tt and ss, so no sizes were written.", ""]
    else:
        limit = study.target / (1 - MARGIN)
        others = []
        for thick, outcome in outcomes.items():
            if thick == chosen or "result" not in outcome:
                continue
            text = f"{_label(thick)} (objective {outcome['result'].fun:.6f}"
            if outcome.get("iterates"):
                last = outcome["iterates"][-1]
                text += (f"; at its last iterate P {last['power'] / 1e-6:.2f} uW at {P_CORNER}, Td_up "
                         f"{_ns(last['ss']['td_up_ns'])} and Td_down {_ns(last['ss']['td_down_ns'])} ns at {TD_CORNER}"
                         + (f", past the {ROW} row's {limit:g} ns" if last["ss"]["td_ns"] > limit else ""))
            others.append(text + (f"; {'; '.join(outcome['misses'])}" if outcome.get("misses") else "") + ")")
        others += [f"{_label(thick)} (failed: {outcome['error']})" for thick, outcome in outcomes.items() if "error" in outcome]
        names = {row[2] for row in runs.rows()}
        lines += [f"The chosen combination is {_label(chosen)}, with the least objective "
                  f"({outcomes[chosen]['result'].fun:.6f}) among those that meet every row. The others: "
                  f"{'; '.join(others) or 'none'}.", "",
                  "The ULC benches on the sized netlist, the figures that ulcx rows bind:", "",
                  "| corner | bench | figures |", "|---|---|---|"]
        for corner, found in checks.items():
            for (bench, cload), figures in sorted(found.items(), key=str):
                shown = ", ".join(f"{name} {value:.4g}" for name, value in figures.items() if name in names)
                lines.append(f"| {corner} | {bench}{' ' + cload if cload else ''} | {shown} |")
        apart = abs(central - forward) / abs(central) if central else math.inf
        lines += ["", "## Second calculation", "",
                  f"At the chosen design the objective's slope in the up path's NMOS variable is {forward:.6g} by the "
                  f"forward difference of {100 * STEP:g} % and {central:.6g} by a central difference of half the step"
                  + (", within 20 %." if apart <= 0.2 else
                     f", {100 * apart:.0f} % apart: the objective bends within the step, as the row term's square does "
                     "where a mode's Td crosses the aim, and the max of Td_up and Td_down does where they cross.")]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    import concurrent.futures
    import time

    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--netlist", default="build/extracted/hu_ulc_1.spice")
    parser.add_argument("--schematic", default="netlist/hu_ulc_1.spice")
    parser.add_argument("--dir", default="build/study")
    parser.add_argument("--report", default="reports/sizing.md")
    parser.add_argument("--sizes", default=str(OUT_SIZES))
    parser.add_argument("--jobs", type=int, default=WORKERS)
    parser.add_argument("--maxiter", type=int, default=MAXITER)
    parser.add_argument("--resume", action="store_true", help="take the figures of points already in DIR/points.log")
    args = parser.parse_args(argv)
    command = " ".join(["python -m huvox.study.size", *(argv if argv is not None else sys.argv[1:])])
    began = time.monotonic()
    outcomes, study, hungry, ray = {}, None, [], []
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            study = Study(args.netlist, args.schematic, args.dir, pool, resume=args.resume)
            ranked = pool.submit(rank.simulate, args.netlist, runs.CELL, "tt", Path(args.dir) / "rank", args.schematic)
            study.begin()
            ray = list(zip(RAY, pool.map(lambda factor: study.point(np.full(len(GROUPS), variable(factor)), ()), RAY)))
            found, matched, _, cycles, per_finger, per_source, stop = ranked.result()
            total = rank.powers(found, matched, per_finger, rank.Window("all", 0.0, stop))
            thin = {matched[finger.name] for finger in found if finger.model in THIN}
            hungry = rank.hungry(total, thin)
            rank.cross_check(per_finger, per_source, cycles)

            def size(thick):
                iterates = [start()]
                try:
                    result = minimize(lambda x: study.evaluate(x, thick), start(), args.maxiter,
                                      callback=lambda xk: iterates.append(np.array(xk, float)))
                except (SizeError, runs.RunError) as error:
                    return thick, {"error": str(error)}
                return thick, {"result": result, "points": iterates}

            with concurrent.futures.ThreadPoolExecutor(max_workers=4) as outer:
                outcomes = dict(outer.map(size, combinations(hungry)))

            # each iterate's figures at both corners
            for thick, outcome in outcomes.items():
                if "result" not in outcome:
                    continue
                paths = [study.netlist({group: multiple(value) for group, value in zip(GROUPS, x)}, thick)
                         for x in outcome["points"]]
                tt = list(pool.map(lambda path: runs.delay(path, "tt", path.parent / "td_tt"), paths))
                outcome["iterates"] = []
                for x, delays in zip(outcome["points"], tt):
                    found = study.point(x, thick)
                    outcome["iterates"].append({"power": found.power_w, "ss": found.td, "plain": found.plain,
                                                "objective": found.objective, "tt": delays})

            # every ulcx row, in order of objective until a combination meets them all
            passed = False
            for thick, outcome in sorted(((thick, outcome) for thick, outcome in outcomes.items() if "result" in outcome),
                                         key=lambda item: item[1]["result"].fun):
                if passed:
                    outcome["misses"] = ["not checked: a combination of lower objective met every row"]
                    continue
                final = {group: multiple(value) for group, value in zip(GROUPS, outcome["result"].x)}
                outcome["netlist"] = study.netlist(final, thick)
                outcome["checks"], outcome["misses"] = runs.check(outcome["netlist"], list(spice.corners()),
                                                                  outcome["netlist"].parent / "benches", pool)
                passed = not outcome["misses"]
            chosen = conclude(outcomes, study, args.sizes, command)
            best = outcomes[chosen]
            _, gradient = study.evaluate(best["result"].x, chosen)
            central = study.central(best["result"].x, chosen, 0)
            report(args.report, command, time.monotonic() - began, args.jobs, study, hungry, outcomes, chosen,
                   best["checks"], central, gradient[0], args.maxiter, ray)
    except (SizeError, runs.RunError, rank.RankError) as error:
        print(f"size: {error}", file=sys.stderr)
        if outcomes and study is not None and study.base is not None:
            try:
                report(args.report, command, time.monotonic() - began, args.jobs, study, hungry, outcomes, None, {},
                       math.nan, math.nan, args.maxiter, ray)
            except Exception as late:  # the report of a failed study is a courtesy; the failure stands
                print(f"size: no report either: {late}", file=sys.stderr)
        return 1
    print(f"size: wrote {args.sizes} and {args.report} in {(time.monotonic() - began) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
