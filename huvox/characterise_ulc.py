"""Characterisation of the universal level converters (cells whose pins.toml has a [select]
table) into three-state Liberty.

Each grid point is one transient that walks SEQUENCE through the select table: VIN's edges in
up and down mode, every enable from S1 and S0 with VOUT starting at 0 (a rise) and at VDDL (a
fall), and every disable with VOUT high and low (huvox design review, R9). Liberty relates VOUT
to VDDL, so every delay runs to 50 % of VDDL and every transition is 20-80 % of VDDL, in up mode
too. Before each timed enable VOUT is held at its starting rail through a pull that lets go
0.5 ns before the select moves, as signoff's own rig does. A disable ends where the mode's driver
stops conducting, by the benches' margin on the driver nodes that pins.toml names, and its
transition is those nodes' slowest 20-80 % of VDDH as they turn the driver off.
"""

import dataclasses
import types
from pathlib import Path

import numpy as np

from huvox import benches, characterise, liberty, measure, spice, ulc_benches
from huvox.characterise import CharacteriseError
from huvox.liberty import Group

SLEWS_NS = (characterise.SLEWS_NS[0], characterise.SLEWS_NS[2], characterise.SLEWS_NS[4])
LOADS_PF = (0.01, 0.045, 0.09, 0.2)
DELAY_TEMPLATE = "ulc_delay_3x4"
ENERGY_TEMPLATE = "ulc_energy_3x4"
STEPS_PER_HOLD = 1000
PULL_S = 1e-3  # the conductance that holds an undriven VOUT at an enable's starting rail
PULL_GAP_NS = 0.5  # VOUT floats this long before the enabling select's ramp

# (select key, VIN) after each change, from up mode with VIN low; every key is S1 then S0
START = ("10", 0)
SEQUENCE = [
    ("10", 1), ("10", 0), ("00", 0), ("00", 1), ("10", 1), ("00", 1), ("01", 1), ("01", 0),
    ("01", 1), ("00", 1), ("00", 0), ("10", 0), ("11", 0), ("11", 1), ("10", 1), ("11", 1),
    ("01", 1), ("11", 1), ("11", 0), ("01", 0), ("00", 0), ("00", 1), ("01", 1), ("00", 1),
    ("00", 0), ("01", 0), ("11", 0), ("11", 1), ("01", 1), ("11", 1), ("11", 0), ("10", 0),
]

LEAKAGE_HOLD_NS = 40.0
LEAKAGE_STEPS = 2000
LEAKAGE_TAIL_NS = 5.0
CAP_HOLD_NS = 10.0
CAP_STEPS = 4000


@dataclasses.dataclass(frozen=True)
class Arc:
    """One measured change: kind is data, enable or disable; edge is VOUT's for data and enable,
    and for a disable the level VOUT is left at (rise: 0 to Z, fall: 1 to Z, as Liberty names them)."""

    kind: str
    pin: str
    when: str
    edge: str


@dataclasses.dataclass
class Change:
    at: int
    pin: str
    pin_edge: str
    before: tuple
    after: tuple
    vout: str  # VOUT before the change: 0, L (VDDL) or H (VDDH)
    vout_after: str
    arc: Arc = None
    pulled: bool = False  # VOUT is pulled to a rail later in this change's window


def when(tables, pin, key):
    """The side state of a select pin's arc: the other select pins' levels."""
    return "&".join(("" if bit == "1" else "!") + name for name, bit in zip(tables.selects, key) if name != pin)


def mode_when(tables, mode):
    key = tables.key(mode)
    return "&".join(("" if bit == "1" else "!") + name for name, bit in zip(tables.selects, key))


def walk(tables, start=START, sequence=SEQUENCE):
    """The changes of a sequence, each with the arc it measures; VOUT is followed as 0, L or H."""
    high = {mode: "L" if tables.modes[mode][1] == "VDDL" else "H" for mode in ulc_benches.ULC_MODES}
    state = start
    if tables.select[start[0]] not in ulc_benches.ULC_MODES:
        raise CharacteriseError(f"the sequence must start in a mode that drives {tables.out}, not {start[0]}")
    vout = high[tables.select[start[0]]] if start[1] else "0"
    changes, seen = [], set()
    for at, after in enumerate(sequence):
        key, vin = state
        new_key, new_vin = after
        moved = [pin for pin, old, new in zip(tables.selects, key, new_key) if old != new]
        if new_vin != vin:
            moved.insert(0, tables.inp)
        if len(moved) != 1:
            raise CharacteriseError(f"step {at + 1} of the sequence changes {len(moved)} pins, not one")
        pin = moved[0]
        rising = new_vin > vin if pin == tables.inp else new_key[tables.selects.index(pin)] == "1"
        before_mode, after_mode = tables.select[key], tables.select[new_key]
        vout_after = vout if after_mode == ulc_benches.BLOCK else (high[after_mode] if new_vin else "0")
        change = Change(at, pin, "rise" if rising else "fall", state, after, vout, vout_after)
        if pin == tables.inp and after_mode != ulc_benches.BLOCK:
            change.arc = Arc("data", pin, mode_when(tables, after_mode), "rise" if new_vin else "fall")
        elif pin != tables.inp and before_mode == ulc_benches.BLOCK and after_mode != ulc_benches.BLOCK:
            # an enable is timed only from the rail Liberty starts it at: 0 for a rise, VDDL for a fall
            if (new_vin and vout == "0") or (not new_vin and vout == "L"):
                change.arc = Arc("enable", pin, when(tables, pin, key), "rise" if new_vin else "fall")
        elif pin != tables.inp and before_mode != ulc_benches.BLOCK and after_mode == ulc_benches.BLOCK:
            change.arc = Arc("disable", pin, when(tables, pin, key), "rise" if vout == "0" else "fall")
        elif pin != tables.inp:
            raise CharacteriseError(f"step {at + 1} changes {pin} from {before_mode} to {after_mode}")
        if change.arc in seen:
            change.arc = None
        if change.arc:
            seen.add(change.arc)
        changes.append(change)
        state, vout = after, vout_after
    for change, following in zip(changes, changes[1:]):
        change.pulled = bool(following.arc and following.arc.kind == "enable")
    return changes


def required_arcs(tables):
    arcs = {Arc("data", tables.inp, mode_when(tables, mode), edge) for mode in ulc_benches.ULC_MODES
            for edge in measure.EDGES}
    for pin in tables.selects:
        for key, mode in tables.select.items():
            for other, other_mode in tables.select.items():
                moved = [name for name, a, b in zip(tables.selects, key, other) if a != b]
                if moved != [pin] or mode != ulc_benches.BLOCK or other_mode == ulc_benches.BLOCK:
                    continue
                side = when(tables, pin, key)
                arcs |= {Arc(kind, pin, side, edge) for kind in ("enable", "disable") for edge in measure.EDGES}
    return arcs


def check_coverage(tables, changes):
    missing = required_arcs(tables) - {change.arc for change in changes if change.arc}
    if missing:
        names = sorted(f"{arc.kind} {arc.pin} when {arc.when} {arc.edge}" for arc in missing)
        raise CharacteriseError(f"the sequence leaves out {', '.join(names)}")


@dataclasses.dataclass(frozen=True)
class Plan:
    slew: float
    load: float
    hold: float

    @property
    def ramp(self):
        return spice.ramp_ns(self.slew)

    def time(self, at):
        """The 50 % time (ns) of change `at`."""
        return 1.0 + self.ramp / 2 + at * self.hold

    def stop(self, count):
        return self.time(count) - self.ramp / 2


def plan(slew_ns, load_pf):
    """Long enough for the slowest enable at the slow corner: 6 ns plus 80 ns per pF, plus the ramp."""
    return Plan(slew_ns, load_pf, 6.0 + 80.0 * load_pf + spice.ramp_ns(slew_ns))


def levels(tables, volts, state):
    key, vin = state
    found = {tables.inp: volts[tables.supply[tables.inp]] * vin}
    found.update({pin: volts[tables.supply[pin]] * int(bit) for pin, bit in zip(tables.selects, key)})
    return found


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def source_points(tables, volts, step, changes):
    """(ns, V) corners of each driven pin's pwl, and of pull0 and pull1, which hold VOUT at 0 or
    VDDL through PULL_S from the change before each timed enable until PULL_GAP_NS before the
    enable's ramp."""
    points = {pin: [(0.0, value)] for pin, value in levels(tables, volts, changes[0].before).items()}
    points |= {"pull0": [(0.0, 0.0)], "pull1": [(0.0, 0.0)]}
    half = step.ramp / 2
    for change in changes:
        old, new = levels(tables, volts, change.before)[change.pin], levels(tables, volts, change.after)[change.pin]
        points[change.pin] += [(step.time(change.at) - half, old), (step.time(change.at) + half, new)]
        if change.arc and change.arc.kind == "enable":
            pull = points["pull0" if change.arc.edge == "rise" else "pull1"]
            on, off = step.time(change.at - 1) + half + PULL_GAP_NS, step.time(change.at) - half - PULL_GAP_NS
            pull += [(on, 0.0), (on + 0.1, PULL_S), (off - 0.1, PULL_S), (off, 0.0)]
    return points


def driver_nodes(tables):
    return list(dict.fromkeys(node for driver in tables.drivers.values() for node in driver.high + driver.low))


def probes(cell, tables):
    return ([f"v({tables.out.lower()})", *(f"v({pin.lower()})" for pin in [tables.inp, *tables.selects])]
            + [f"i(v_{pin.lower()})" for pin in [tables.inp, *tables.selects]] + ["i(v_vddl)", "i(v_vddh)"]
            + [f"v(xdut.{node.lower()})" for node in driver_nodes(tables)])


def start_state(tables, corner, state=START):
    """The latch nodes' guesses at `state` (select key, VIN), {xdut.NODE: huvox.spice.Latch}, for
    every run here (huvox.ulc_benches says why)."""
    volts = characterise.supplies(corner)
    return {f"xdut.{node.lower()}": latch
            for node, latch in ulc_benches.latch_levels(tables, volts, volts, *state).items()}


def transient_deck(cell, tables, corner, netlist, step, changes):
    drives = {pin: pwl(line) for pin, line in source_points(tables, characterise.supplies(corner), step, changes).items()}
    stop = step.stop(len(changes))
    dt = step.hold / STEPS_PER_HOLD
    lines = characterise.deck_head(cell, corner, netlist, f"{cell.name} at {corner.name}, slew {step.slew} ns, "
                                                          f"load {step.load} pF")
    lines += [f"v_{pin.lower()} {pin.lower()} 0 {text}" for pin, text in drives.items()]
    out = tables.out.lower()
    lines += [f"b_pull {out} 0 i = v(pull0) * v({out}) + v(pull1) * (v({out}) - {characterise.supplies(corner)['VDDL']:g})"]
    lines += [f"c_load {out} 0 {step.load:g}p", ".control", "set wr_singlescale",
              f"tran {dt:.6g}n {stop:.6g}n 0 {dt:.6g}n", f"wrdata wave.txt {' '.join(probes(cell, tables))}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def conduction_end(t, waves, tables, mode, volts, t_in, end):
    """The time after t_in at which the mode's driver stops conducting."""
    driver = tables.drivers[mode]
    spans = ulc_benches.conducts(t, volts["VDDH"], [waves[f"v(xdut.{node.lower()})"] for node in driver.high],
                             [waves[f"v(xdut.{node.lower()})"] for node in driver.low])
    holding = [span for span in spans if span[0] <= t_in <= span[1]]
    if not holding:
        raise measure.MeasureError(f"the {mode} driver does not conduct when the disable starts at {t_in / 1e-9:.4g} ns")
    if holding[0][1] >= end:
        raise measure.MeasureError(f"the {mode} driver still conducts at {end / 1e-9:.4g} ns")
    return holding[0][1]


def turn_off(t, waves, tables, mode, volts, t_in, end):
    """A disable's transition: the slowest 20-80 % of VDDH among the driver's nodes as they turn
    it off (high nodes falling, low nodes rising)."""
    driver = tables.drivers[mode]
    top = volts["VDDH"]
    low, high = top * characterise.SLEW_LOW_PCT / 100, top * characterise.SLEW_HIGH_PCT / 100
    edges = [(node, "fall") for node in driver.high] + [(node, "rise") for node in driver.low]
    return max(measure.slew(t, waves[f"v(xdut.{node.lower()})"], low, high, edge, t_in, end) for node, edge in edges)


def measure_change(tables, corner, step, waves, change):
    """Figures of one change: delay and transition (s) where it is timed, each supply's energy (J),
    and the driven pin's charge (C), over the window from its ramp to the next change's."""
    volts = characterise.supplies(corner)
    ns = 1e-9
    t = waves["time"]
    vout = waves[f"v({tables.out.lower()})"]
    begin = (step.time(change.at) - step.ramp / 2 - 0.01) * ns
    end = (step.time(change.at + 1) - step.ramp / 2 - 0.01) * ns
    swing = volts[tables.supply[change.pin]]
    t_in = measure.crossing(t, waves[f"v({change.pin.lower()})"], swing * characterise.DELAY_PCT / 100,
                            change.pin_edge, begin, end)
    low = volts["VDDL"]
    rail = {"0": 0.0, "L": volts["VDDL"], "H": volts["VDDH"]}
    last = float(np.interp(end, t, vout))
    # a pin's charge is taken before any pull on VOUT starts, which would add its own through the wiring
    until = (step.time(change.at) + step.ramp / 2 + PULL_GAP_NS) * ns if change.pulled else end
    found = {"charge": -measure.charge(t, waves[f"i(v_{change.pin.lower()})"], begin, until)}
    arc = change.arc
    if tables.select[change.after[0]] != ulc_benches.BLOCK:
        target = rail[change.vout_after]
        if abs(last - target) > characterise.SETTLED * volts["VDDH"]:
            raise measure.MeasureError(f"{tables.out} is at {last:.4g} V, not settled at {target:g} V, by {end / ns:.4g} ns")
    if arc and arc.kind == "disable":
        mode = tables.select[change.before[0]]
        # the pass switch's gate kicks the undriven VOUT by a few hundred mV; it must keep its level
        level = low * characterise.DELAY_PCT / 100
        flips = measure.crossings(t, vout, level, "rise", t_in, end) + measure.crossings(t, vout, level, "fall", t_in, end)
        if flips:
            raise measure.MeasureError(f"{tables.out} crosses {level:.4g} V at {min(flips) / ns:.4g} ns, after the "
                                       f"disable at {t_in / ns:.4g} ns")
        found["drift"] = float(np.interp(end, t, vout)) - float(np.interp(t_in, t, vout))
        found["delay"] = conduction_end(t, waves, tables, mode, volts, t_in, end) - t_in
        found["transition"] = turn_off(t, waves, tables, mode, volts, t_in, end)
    elif arc:
        level = low * characterise.DELAY_PCT / 100
        cause = f"{change.pin}'s {change.pin_edge}"
        t_out = measure.crossing_after(t, vout, level, arc.edge, begin, t_in, end, cause)
        found["delay"] = t_out - t_in
        found["transition"] = characterise.edge_transition(t, vout, low * characterise.SLEW_LOW_PCT / 100,
                                                           low * characterise.SLEW_HIGH_PCT / 100, arc.edge, begin,
                                                           t_out, end)
    charged = rail[change.vout_after] - rail[change.vout] if change.vout_after != change.vout else 0.0
    for supply in ("VDDL", "VDDH"):
        delivered = -measure.charge(t, waves[f"i(v_{supply.lower()})"], begin, end) * volts[supply]
        if charged > 0 and rail[change.vout_after] == volts[supply]:
            delivered -= step.load * 1e-12 * volts[supply] * charged
        found[f"energy_{supply}"] = delivered
    return found


def run_point(cell, tables, corner, netlist, work, index):
    i, j = index
    step = plan(SLEWS_NS[i], LOADS_PF[j])
    changes = walk(tables)
    folder = Path(work) / cell.name / f"s{i}l{j}"
    spice.run(transient_deck(cell, tables, corner, netlist, step, changes), folder, "tran", outputs=["wave.txt"],
              state=start_state(tables, corner, changes[0].before))
    waves = measure.read_wrdata(folder / "wave.txt", probes(cell, tables))
    figures = []
    for change in changes:
        try:
            figures.append(measure_change(tables, corner, step, waves, change))
        except measure.MeasureError as error:
            what = (f"{change.arc.kind} arc {change.pin} to {tables.out} when {change.arc.when}" if change.arc
                    else f"step {change.at + 1} ({change.pin} {change.pin_edge})")
            raise CharacteriseError(f"{cell.name} at {corner.name}, {what}, slew {step.slew} ns, load {step.load} pF: "
                                    f"{error}") from None
    return index, figures


def leakage(cell, tables, corner, netlist, work):
    """{when: W}: the power all sources deliver, held in each select state at each VIN level. A
    transient walks the states, since VOUT has no DC path in a block state."""
    volts = characterise.supplies(corner)
    states = [(key, vin) for key in tables.select for vin in (0, 1)]
    order = sorted(states, key=lambda state: state != START)
    points = {pin: [(0.0, value)] for pin, value in levels(tables, volts, order[0]).items()}
    ramp = spice.ramp_ns(SLEWS_NS[0])
    for at, (before, after) in enumerate(zip(order, order[1:]), start=1):
        for pin, new in levels(tables, volts, after).items():
            old = levels(tables, volts, before)[pin]
            if new != old:
                points[pin] += [(at * LEAKAGE_HOLD_NS, old), (at * LEAKAGE_HOLD_NS + ramp, new)]
    stop = len(order) * LEAKAGE_HOLD_NS
    dt = LEAKAGE_HOLD_NS / LEAKAGE_STEPS
    pins = [tables.inp, *tables.selects]
    names = [f"i(v_{pin.lower()})" for pin in pins] + ["i(v_vddl)", "i(v_vddh)"]
    lines = characterise.deck_head(cell, corner, netlist, f"{cell.name} at {corner.name}, leakage")
    lines += [f"v_{pin.lower()} {pin.lower()} 0 {pwl(line)}" for pin, line in points.items()]
    lines += [".control", "set wr_singlescale", f"tran {dt:.6g}n {stop:.6g}n 0 {dt:.6g}n",
              f"wrdata leakage.txt {' '.join(names)}", "quit", ".endc", ".end"]
    folder = Path(work) / cell.name / "leakage"
    spice.run("\n".join(lines) + "\n", folder, "leakage", outputs=["leakage.txt"], state=start_state(tables, corner, order[0]))
    waves = measure.read_wrdata(folder / "leakage.txt", names)
    t = waves["time"]
    found = {}
    for at, state in enumerate(order):
        tail = (t >= ((at + 1) * LEAKAGE_HOLD_NS - LEAKAGE_TAIL_NS) * 1e-9) & (t <= (at + 1) * LEAKAGE_HOLD_NS * 1e-9)
        drive = levels(tables, volts, state) | volts
        watts = -sum(drive[name[4:-1].upper()] * float(np.mean(waves[name][tail])) for name in names)
        bits = dict(zip(tables.selects, state[0])) | {tables.inp: str(state[1])}
        found["&".join(("" if bits[pin] == "1" else "!") + pin for pin in pins[1:] + pins[:1])] = watts
    return found


def off_capacitance(cell, tables, corner, netlist, work):
    """VOUT's capacitance (pF) with both drivers off: the charge a source on VOUT delivers as it
    ramps from 0 to VDDL and back in each block state, over the swing; the greatest is kept."""
    volts = characterise.supplies(corner)
    blocks = [key for key, mode in tables.select.items() if mode == ulc_benches.BLOCK]
    ramp = spice.ramp_ns(SLEWS_NS[1])
    select = {pin: [(0.0, value)] for pin, value in levels(tables, volts, START).items()}
    out = [(0.0, 0.0)]
    windows = []
    now = CAP_HOLD_NS
    key = START[0]
    for block in blocks:
        for pin, new in levels(tables, volts, (block, 0)).items():
            old = levels(tables, volts, (key, 0))[pin]
            if new != old:
                select[pin] += [(now, old), (now + ramp, new)]
        key = block
        now += CAP_HOLD_NS
        out += [(now, 0.0), (now + ramp, volts["VDDL"]), (now + CAP_HOLD_NS, volts["VDDL"]),
                (now + CAP_HOLD_NS + ramp, 0.0)]
        windows.append((block, now - 1.0, now + CAP_HOLD_NS - 1.0, now + 2 * CAP_HOLD_NS - 1.0))
        now += 2 * CAP_HOLD_NS
    dt = now / CAP_STEPS
    lines = characterise.deck_head(cell, corner, netlist, f"{cell.name} at {corner.name}, {tables.out} off")
    lines += [f"v_{pin.lower()} {pin.lower()} 0 {pwl(line)}" for pin, line in select.items()]
    lines += [f"v_{tables.out.lower()} {tables.out.lower()} 0 {pwl(out)}", ".control", "set wr_singlescale",
              f"tran {dt:.6g}n {now:.6g}n 0 {dt:.6g}n", f"wrdata off.txt i(v_{tables.out.lower()})", "quit", ".endc",
              ".end"]
    folder = Path(work) / cell.name / "off"
    spice.run("\n".join(lines) + "\n", folder, "off", outputs=["off.txt"], state=start_state(tables, corner))
    name = f"i(v_{tables.out.lower()})"
    waves = measure.read_wrdata(folder / "off.txt", [name])
    t = waves["time"]
    found = {}
    for block, rise, fall, stop in windows:
        up = -measure.charge(t, waves[name], rise * 1e-9, fall * 1e-9)
        down = -measure.charge(t, waves[name], fall * 1e-9, stop * 1e-9)
        found[block] = (up - down) / 2 / volts["VDDL"] / 1e-12
    return found


def characterise_cell(cell, corner, netlist, work, pool):
    tables = ulc_benches.ulc_tables(cell.name)
    try:
        ulc_benches.check_nodes(types.SimpleNamespace(netlist=Path(netlist), subckt=cell.name, cell=cell.name),
                            driver_nodes(tables))
    except benches.BenchError as error:
        raise CharacteriseError(str(error)) from None
    check_coverage(tables, walk(tables))
    grid = [(i, j) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))]
    points = dict(pool.map(lambda index: run_point(cell, tables, corner, netlist, work, index), grid))
    return {"tables": tables, "points": points, "leakage": leakage(cell, tables, corner, netlist, work),
            "off": off_capacitance(cell, tables, corner, netlist, work)}


# Liberty

def arc_grid(data, arc, key, scale):
    changes = walk(data["tables"])
    at = next(change.at for change in changes if change.arc == arc)
    return [[data["points"][(i, j)][at][key] * scale for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]


def capacitance(data, pin, swing):
    """The geometric mean of the least and greatest charge over swing of the pin's changes at the
    lightest load and fastest slew, since Liberty holds one figure for every state."""
    changes = walk(data["tables"])
    values = [abs(data["points"][(0, 0)][change.at]["charge"]) / swing / 1e-12 for change in changes if change.pin == pin]
    return float(np.sqrt(min(values) * max(values)))


def sense(arc, tables):
    """An enable's sense: positive where the select pin rises into the mode."""
    if arc.kind == "data":
        return "positive_unate"
    rises_in = any(tables.select[key] != ulc_benches.BLOCK for key in tables.select
                   if key[tables.selects.index(arc.pin)] == "1"
                   and when(tables, arc.pin, key) == arc.when)
    enabling = rises_in if arc.kind == "enable" else not rises_in
    return "positive_unate" if enabling else "negative_unate"


def cell_group(cell, corner, data, ranges):
    tables = data["tables"]
    volts = characterise.supplies(corner)
    group = Group("cell", [cell.name], [("area", liberty.number(cell.area)), ("is_level_shifter", "true"),
                                        ("level_shifter_type", cell.level_shifter_type)])
    leaks = data["leakage"]
    group.attrs.append(("cell_leakage_power", liberty.number(np.mean(list(leaks.values())) / 1e-12)))
    for name, kind in (("VDDL", "primary_power"), ("VDDH", "primary_power"), ("VSS", "primary_ground")):
        pg = Group("pg_pin", [name], [("voltage_name", name), ("pg_type", kind)])
        if name == "VDDL":
            pg.attrs.append(("std_cell_main_rail", "true"))
        group.groups.append(pg)
    for state, watts in leaks.items():
        group.groups.append(Group("leakage_power", [], [("when", f'"{state}"'), ("value", liberty.number(watts / 1e-12))]))
    both = [liberty.number(min(float(ranges["VDDL"][0]), float(ranges["VDDH"][0]))),
            liberty.number(max(float(ranges["VDDL"][1]), float(ranges["VDDH"][1])))]
    for pin in [tables.inp, *tables.selects]:
        swing = volts[tables.supply[pin]]
        entry = Group("pin", [pin], [("direction", "input"), ("related_power_pin", tables.supply[pin]),
                                     ("related_ground_pin", "VSS"),
                                     ("capacitance", liberty.number(capacitance(data, pin, swing))),
                                     ("max_transition", liberty.number(SLEWS_NS[-1]))])
        if pin == tables.inp:
            entry.attrs += [("level_shifter_data_pin", "true"), ("input_voltage_range", both)]
        group.groups.append(entry)
    out = cell.pins[tables.out]
    output = Group("pin", [tables.out], [
        ("direction", "output"), ("function", f'"{out.function}"'), ("three_state", f'"{cell.three_state}"'),
        ("related_power_pin", out.related_power), ("related_ground_pin", "VSS"),
        ("capacitance", liberty.number(max(data["off"].values()))),
        ("max_capacitance", liberty.number(LOADS_PF[-1])), ("output_voltage_range", both)])
    arcs = sorted(required_arcs(tables), key=lambda arc: (["data", "enable", "disable"].index(arc.kind), arc.pin,
                                                          arc.when, arc.edge))
    for kind, pin, side in dict.fromkeys((arc.kind, arc.pin, arc.when) for arc in arcs):
        rise, fall = Arc(kind, pin, side, "rise"), Arc(kind, pin, side, "fall")
        timing_type = {"data": "combinational", "enable": "three_state_enable", "disable": "three_state_disable"}[kind]
        timing = Group("timing", [], [("related_pin", f'"{pin}"'), ("timing_sense", sense(rise, tables)),
                                      ("timing_type", timing_type), ("when", f'"{side}"'), ("sdf_cond", f'"{side}"')])
        for name, arc, key in (("cell_rise", rise, "delay"), ("rise_transition", rise, "transition"),
                               ("cell_fall", fall, "delay"), ("fall_transition", fall, "transition")):
            timing.groups.append(liberty.table(name, DELAY_TEMPLATE, SLEWS_NS, LOADS_PF, arc_grid(data, arc, key, 1e9)))
        output.groups.append(timing)
    for kind, pin, side in dict.fromkeys((arc.kind, arc.pin, arc.when) for arc in arcs if arc.kind != "disable"):
        for supply in ("VDDL", "VDDH"):
            power = Group("internal_power", [], [("related_pin", f'"{pin}"'), ("related_pg_pin", supply),
                                                 ("when", f'"{side}"')])
            for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                power.groups.append(liberty.table(name, ENERGY_TEMPLATE, SLEWS_NS, LOADS_PF,
                                                  arc_grid(data, Arc(kind, pin, side, edge), f"energy_{supply}", 1e12)))
            output.groups.append(power)
    group.groups.append(output)
    return group


def templates():
    index = [("index_1", [f'"{liberty.numbers(SLEWS_NS)}"']), ("index_2", [f'"{liberty.numbers(LOADS_PF)}"'])]
    return [Group("lu_table_template", [DELAY_TEMPLATE], [("variable_1", "input_net_transition"),
                                                           ("variable_2", "total_output_net_capacitance"), *index]),
            Group("power_lut_template", [ENERGY_TEMPLATE], [("variable_1", "input_transition_time"),
                                                             ("variable_2", "total_output_net_capacitance"), *index])]
