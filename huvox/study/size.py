"""The ULC study's sizing of hu_ulcx_1 (huvox architecture, section 8.3): the oxide of each
power-hungry device and the widths of the up and down paths, by conjugate gradient on
P/P0 + Td/Td0.

    python -m huvox.study.size [--netlist build/extracted/hu_ulc_1.spice] [--jobs 8]
"""

import argparse
import dataclasses
import itertools
import math
import re
import sys
import threading
import tomllib
from pathlib import Path

import numpy as np
from scipy import optimize, special

from huvox import kitcompare
from huvox.overvoltage import THIN
from huvox.study import rank, runs
from tech.rules import RuleError, load_rules
from tech.template import TemplateError, template

REPO = Path(__file__).resolve().parents[2]

GROUPS = {
    "up_n": ("MNU0", "MNU1", "MNU2", "MNU3A", "MNU3B", "MNU4A", "MNU4B"),
    "up_p": ("MPU0", "MPU1", "MPU2", "MPU3A", "MPU3B", "MPU4A", "MPU4B"),
    "down_n": ("MND0", "MND1", "MND2", "MND3", "MND4", "MND5"),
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

MAXITER = 4
STEP = 0.01  # forward difference, a share of each group's width
P_CORNER, TD_CORNER = "tt", "ss"
WORKERS = 8
BASE_SIZES = REPO / "cells" / "hu_ulc_1" / "sizes.toml"
OUT_SIZES = REPO / "cells" / "hu_ulcx_1" / "sizes.toml"


@dataclasses.dataclass
class Point:
    objective: float
    power_w: float
    td: dict  # td.verdict's figures at TD_CORNER


class Study:
    """Evaluations of one extracted netlist's sizings, cached by point and oxide choice."""

    def __init__(self, netlist, schematic, folder, pool):
        self.text = Path(netlist).read_text(errors="replace")
        _, found, _ = rank.fingers(self.text, runs.CELL)
        _, devices, _ = rank.fingers(Path(schematic).read_text(errors="replace"), runs.CELL)
        self.devices = {device.name.lstrip("Xx"): device for device in devices}
        self.matched = rank.gather(found, [dataclasses.replace(device, name=name) for name, device in self.devices.items()])
        self.folder, self.pool = Path(folder), pool
        self.cache, self.count, self.lock = {}, 0, threading.Lock()
        rules = load_rules()
        self.thick_length = {"sg13_lv_nmos": rules["Gat_a3"], "sg13_lv_pmos": rules["Gat_a4"]}
        self.base = None

    def netlist(self, multiples, thick):
        with self.lock:
            self.count += 1
            folder = self.folder / "points" / f"p{self.count}"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{runs.CELL}.spice"
        path.write_text(scale(self.text, runs.CELL, self.matched, multiples, thick, self.thick_length))
        return path

    def point(self, x, thick):
        key = (tuple(round(float(value), 12) for value in x), tuple(thick))
        with self.lock:
            if key in self.cache:
                return self.cache[key]
        multiples = {group: multiple(value) for group, value in zip(GROUPS, x)}
        path = self.netlist(multiples, thick)
        watts = runs.power(path, P_CORNER, path.parent / "power")
        delays = runs.delay(path, TD_CORNER, path.parent / "td")
        objective = math.nan if self.base is None else watts / self.base.power_w + delays["td_ns"] / self.base.td["td_ns"]
        found = Point(objective, watts, delays)
        with self.lock:
            self.cache[key] = found
            with open(self.folder / "points.log", "a") as log:
                log.write(f"{path.parent.name} thick={','.join(thick) or '-'} "
                          + " ".join(f"{group}={value:.6f}" for group, value in multiples.items())
                          + f" p_uw={watts / 1e-6:.6f} td_ns={delays['td_ns']:.6f} objective={objective:.6f}\n")
        return found

    def evaluate(self, x, thick):
        """(objective, gradient): forward differences of STEP of each group's width, taken through
        the transform; the base point and the steps run side by side."""
        x = np.asarray(x, float)
        steps = []
        for index in range(len(x)):
            moved = x.copy()
            moved[index] = variable(multiple(x[index]) * (1 + STEP))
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
        up[index] = variable(multiple(x[index]) * (1 + STEP / 2))
        down[index] = variable(multiple(x[index]) * (1 - STEP / 2))
        high, low = self.pool.map(lambda point: self.point(point, thick), [up, down])
        return (high.objective - low.objective) / (up[index] - down[index])


def start():
    return np.array([variable(1.0)] * len(GROUPS))


def combinations(hungry):
    """Every thin-or-thick choice over the power-hungry set, all thin first."""
    return [tuple(name for name, bit in zip(hungry, bits) if bit) for bits in itertools.product((0, 1), repeat=len(hungry))]


def write_sizes(path, study, multiples, thick, command):
    """sizes.toml for hu_ulcx_1: every device of hu_ulc_1's with its oxide and length, a scaled
    group's total width in nf = ceil(W / finger limit) equal fingers."""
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
            width = total / count
        lines += ["", f"[{name}]", f"w = {width:.4f}", f"l = {length:g}", f"nf = {count}", f'oxide = "{oxide}"']
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def conclude(outcomes, study, sizes, command):
    """The chosen combination, whose sizes are written only once it meets every row."""
    chosen = choose({thick: (outcome["result"].fun, outcome["misses"]) for thick, outcome in outcomes.items()
                     if "result" in outcome})
    multiples = {group: multiple(value) for group, value in zip(GROUPS, outcomes[chosen]["result"].x)}
    write_sizes(sizes, study, multiples, chosen, command)
    return chosen


def report(path, command, elapsed, cores, study, hungry, outcomes, chosen, checks, central, forward):
    """reports/sizing.md."""
    heads = ["iteration", "P at tt (uW)", "Td_up tt (ns)", "Td_down tt (ns)", "Td_up ss (ns)", "Td_down ss (ns)", "objective"]
    lines = ["<!-- reports/sizing.md: generated by huvox.study.size (make study); remake it so -->",
             "# hu_ulcx_1 sizing", "",
             f"Made by `make study` (`{command}`) at commit {kitcompare.commit()}, in {elapsed / 60:.1f} min on {cores} cores. "
             f"Each of the four widths (the up path's NMOS and PMOS, the down path's NMOS and PMOS) is a multiple of "
             f"hu_ulc_1's, mapped from the real line onto ({LOW:g}, {HIGH:g}), and CG (scipy, maxiter {MAXITER}, gradient "
             f"by forward differences of {100 * STEP:g} % of each width) minimises P/P0 + Td/Td0. P is the mean power over "
             f"the ranking's sequence at {P_CORNER}, Td is max(Td_up, Td_down) at 45 fF at {TD_CORNER}, and P0 = "
             f"{study.base.power_w / 1e-6:.4g} uW and Td0 = {study.base.td['td_ns']:.4g} ns are hu_ulc_1's own, on its "
             f"extracted netlist. The ranking's power-hungry set is {', '.join(hungry)}; every thin-or-thick choice "
             "over it is sized.", ""]
    for thick, outcome in outcomes.items():
        label = ", ".join(thick) + " thick" if thick else "all thin"
        lines += [f"## {label}", ""]
        if "error" in outcome:
            lines += [f"The sizing failed: {outcome['error']}", ""]
            continue
        result = outcome["result"]
        lines += [f"nit {result.nit}, nfev {result.nfev}, warnflag {result.status}: {result.message}. Multiples at "
                  "the end: " + ", ".join(f"{group} {multiple(value):.4f}" for group, value in zip(GROUPS, result.x))
                  + ".", "", "| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
        for index, row in enumerate(outcome["iterates"]):
            lines.append(f"| {index} | {row['power'] / 1e-6:.4f} | {row['tt']['td_up_ns']:.4f} | {row['tt']['td_down_ns']:.4f} | "
                         f"{row['ss']['td_up_ns']:.4f} | {row['ss']['td_down_ns']:.4f} | {row['objective']:.6f} |")
        misses = outcome.get("misses")
        lines += ["", "Rows on the sized netlist: " + ("every ulcx row is met at tt and ss." if misses == [] else
                                                       "; ".join(misses or ["not checked"])) + "", ""]
    lines += ["## Choice", ""]
    if chosen is None:
        lines += ["No combination met every ulcx row at tt and ss, so no sizes were written.", ""]
    else:
        others = [f"{', '.join(thick) or 'all thin'} ({outcome.get('result').fun:.6f}" +
                  (f", {len(outcome['misses'])} rows missed" if outcome.get("misses") else "") + ")"
                  for thick, outcome in outcomes.items() if thick != chosen and "result" in outcome]
        lines += [f"The chosen combination is {', '.join(chosen) + ' thick' if chosen else 'all thin'}, with the least "
                  f"objective ({outcomes[chosen]['result'].fun:.6f}) among those that meet every row. The others: "
                  f"{'; '.join(others) or 'none'}.", "", "| corner | bench | figures |", "|---|---|---|"]
        for corner, found in checks.items():
            for (bench, cload), figures in sorted(found.items(), key=str):
                shown = ", ".join(f"{name} {value:.4g}" for name, value in figures.items()
                                  if name in {row[2] for row in runs.rows()})
                lines.append(f"| {corner} | {bench}{' ' + cload if cload else ''} | {shown} |")
        lines += ["", "## Second calculation", "",
                  f"At the chosen design the gradient's first component (the up path's NMOS) is {forward:.6g} by the "
                  f"forward difference and {central:.6g} by a central difference of half the step"
                  + (", within 20 %." if abs(central - forward) <= 0.2 * abs(central) else
                     f", {100 * abs(central - forward) / abs(central):.0f} % apart: the objective bends within the step.")]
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
    args = parser.parse_args(argv)
    command = " ".join(["python -m huvox.study.size", *(argv if argv is not None else sys.argv[1:])])
    began = time.monotonic()
    outcomes = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            study = Study(args.netlist, args.schematic, args.dir, pool)
            ranked = pool.submit(rank.simulate, args.netlist, runs.CELL, "tt", Path(args.dir) / "rank", args.schematic)
            study.base = study.point(start(), ())
            study.base.objective = 2.0
            found, matched, _, cycles, per_finger, per_source, stop = ranked.result()
            total = rank.powers(found, matched, per_finger, rank.Window("all", 0.0, stop))
            thin = {matched[finger.name] for finger in found if finger.model in THIN}
            hungry = rank.hungry(total, thin)
            rank.cross_check(per_finger, per_source, cycles)

            def size(thick):
                iterates = [start()]
                try:
                    result = minimize(lambda x: study.evaluate(x, thick), start(), MAXITER,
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
                outcome["iterates"] = [{"power": study.point(x, thick).power_w, "ss": study.point(x, thick).td,
                                        "objective": study.point(x, thick).objective, "tt": delays}
                                       for x, delays in zip(outcome["points"], tt)]

            # every ulcx row, in order of objective until a combination meets them all
            passed = False
            for thick, outcome in sorted(((thick, outcome) for thick, outcome in outcomes.items() if "result" in outcome),
                                         key=lambda item: item[1]["result"].fun):
                if passed:
                    outcome["misses"] = ["not checked: a combination of lower objective met every row"]
                    continue
                final = {group: multiple(value) for group, value in zip(GROUPS, outcome["result"].x)}
                outcome["netlist"] = study.netlist(final, thick)
                outcome["checks"], outcome["misses"] = runs.check(outcome["netlist"], ["tt", "ss"],
                                                                  outcome["netlist"].parent / "benches", pool)
                passed = not outcome["misses"]
            chosen = conclude(outcomes, study, args.sizes, command)
            best = outcomes[chosen]
            _, gradient = study.evaluate(best["result"].x, chosen)
            central = study.central(best["result"].x, chosen, 0)
            report(args.report, command, time.monotonic() - began, args.jobs, study, hungry, outcomes, chosen,
                   best["checks"], central, gradient[0])
    except (SizeError, runs.RunError, rank.RankError) as error:
        print(f"size: {error}", file=sys.stderr)
        if outcomes:
            try:
                report(args.report, command, time.monotonic() - began, args.jobs, study, hungry, outcomes, None, {},
                       math.nan, math.nan)
            except Exception as late:  # the report of a failed study is a courtesy; the failure stands
                print(f"size: no report either: {late}", file=sys.stderr)
        return 1
    print(f"size: wrote {args.sizes} and {args.report} in {(time.monotonic() - began) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
