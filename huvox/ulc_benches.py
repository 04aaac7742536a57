"""The benches of the universal level converters, the cells whose pins.toml has a [select]
table. A ULC takes the benches of the one-input cells' names, and also modes and power, which
only a ULC has. They drive VIN and the select pins, take each mode's supplies from the [mode]
tables and each output driver's enable and latch nodes from the [driver] tables. Every ULC run
starts in up mode with VIN low, because VOUT has no DC path in a block state and ngspice finds no
operating point there. Every run also gives the latch nodes of the enable shifters and the
converters (pins.toml's [driver] and [converter] tables) the state that the select inputs and
VIN set at time 0, as a `.nodeset`: at ss_m40 (-40 C) these cross-coupled pairs pass so little
current that ngspice's DC stepping can end without an answer, and the transient fallback that
ngspice would then take is refused. The nodeset is only a first guess. Each run solves its
operating point again from the opposite guess and fails unless both solutions agree, so a latch
that the inputs leave undecided is never reported in the state that the guess chose. A cell
whose inputs set another state than pins.toml says (the fault s0_s1_swap) is solved into that
state, and its figures show it. A floating gate still fails.

The loads bench drives VIN in each mode from a straight ramp and, at 45 fF, also through the
library's own cells (DRIVES): the cell itself in the other mode, whose VOUT swings to this mode's input supply,
and the up-converter where the input is at VDDH levels. A real edge ends in a slow tail that a
ramp cuts off, and a gate that conducts only near 0 V waits for that tail.

A figure that a bench cannot decide, such as min_convert_v when a sweep's top step does not
convert, is printed as nan, and the bench then exits non-zero with one line on stderr.
`python -m huvox.benches` runs them.
"""

import dataclasses
import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from huvox import benches, measure, overvoltage, spice
from huvox.benches import (HOLD_NS, REPO, STATIC_FLOATS, STATIC_NS, STRESS_RAMP_PS, VIN_HOLD_NS, VIN_LOAD, BenchError,
                           amplitudes, check_end, convert_from, converts, edge_delay, level_error, rail_error, ramp_ns,
                           read_figures, read_pins, settled, toggle_energy)

ULC_MODES = ("up", "down")
BLOCK = "block"
START_NS = 5.0
ENTRY_NS = 10.0
LOADS_STEPS_PER_NS = 200
STEPS_PER_NS = 100
SETTLED_STEPS_PER_NS = 20
SELECT_HOLD_NS = 20.0
STRESS_LOAD = "200f"
# the least specified load, where a VIN edge kicks the inner nodes furthest
LIGHT_LOAD = "10f"
STRESS_STEPS_PER_VECTOR = 1000
# supplies ramp over 10 us, as in the second review's case 2, and the selects with them, since
# huvox.overvoltage takes one slew for every pin; a 10 ns ramp leaves the enables 0.5 V behind
# VDDH below 1.3 V, which no real supply does
SUPPLY_RAMP_NS = 10000.0
RAMP_HOLD_NS = 12000.0
RAMP_STEPS_PER_VECTOR = 2000
LEANS = ("on", "off")
LEAN = 1.05
# The thick devices' threshold is 0.58 to 0.63 V at tt and ss (100 nA x W/L on hv nmos 0.56/0.45
# and hv pmos 0.69/0.45), and they pass under 1.4 nA at 0.3 V.
CONDUCT_V = 0.3
TOGGLE_PERIOD_NS = 20.0  # VIN's square wave in the power bench, 50 MHz
POWER_SETTLE_PERIODS = 1
POWER_PERIODS = 3
NODE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
# VIN's drives in the loads bench: the straight ramp, the cell itself in the other mode, and the
# library's up-converter (its A from the ramp at VDDL levels) where the mode's input is at VDDH
RAMP, OTHER_MODE, UP_CONVERTER = "ramp", "ulc", "lsup"
UP_CONVERTER_CELL = "hu_lsup_1"
DRIVEN_LOAD = "45f"  # the load at which the cells drive VIN; at the others only the ramp does
DRIVES = {RAMP: "a straight ramp", OTHER_MODE: "the cell in the other mode", UP_CONVERTER: UP_CONVERTER_CELL}
DRIVER_PREFIX = "drv_"  # the driver's input nodes



@dataclasses.dataclass
class Driver:
    high: list
    low: list
    latch_on: str
    latch_off: str


@dataclasses.dataclass
class Ulc:
    inp: str
    out: str
    selects: list  # select pins, in the order of the select keys' characters
    supply: dict  # each input pin's supply
    select: dict  # select key -> mode or block
    modes: dict  # mode -> (input supply, output supply)
    drivers: dict  # mode -> Driver
    converters: dict  # mode -> (node at VIN's level, node at its inverse)

    def keys(self, mode):
        return [key for key, name in self.select.items() if name == mode]

    def key(self, mode):
        return self.keys(mode)[0]


@dataclasses.dataclass
class UlcSetup:
    cell: str
    subckt: str
    ports: dict
    order: list
    volts: dict
    header: str
    netlist: Path
    folder: Path
    cload: str
    tables: Ulc
    drive: str = "all"  # the loads bench's drives of VIN: "all" of DRIVES, or RAMP alone
    driver_netlist: Path = None  # a netlist holding UP_CONVERTER_CELL where `netlist` has none

    def levels(self, mode):
        """(input's high, output's high) of a mode, in volts."""
        return tuple(self.volts[supply] for supply in self.tables.modes[mode])


def ulc_tables(cell):
    """The select, mode and driver tables of cells/CELL/pins.toml; None for a cell with no [select].

    The select pins are the inputs other than the output's function, and each select key gives
    their levels in the order pins.toml lists them."""
    entries = read_pins(cell)
    if "select" not in entries:
        return None

    def fail(text):
        raise BenchError(f"cells/{cell}/pins.toml: {text}")

    def table(entry, name):
        if not isinstance(entry, dict):
            fail(f"no table {name}")
        return entry

    pins = table(entries.get("pin"), "[pin]")
    for name, entry in pins.items():
        table(entry, f"[pin.{name}]")
    outputs = [name for name, entry in pins.items() if entry.get("direction") == "output"]
    inputs = [name for name, entry in pins.items() if entry.get("direction") == "input"]
    if len(outputs) != 1:
        fail(f"a ULC has one output pin, not {len(outputs)}")
    out = outputs[0]
    inp = pins[out].get("function")
    if inp not in inputs:
        fail(f"{out}'s function {inp!r} is none of the input pins {', '.join(inputs)}")
    selects = [name for name in inputs if name != inp]
    supply = {name: pins[name].get("related_power_pin", "VDDL") for name in inputs}
    for name, pin_supply in supply.items():
        if pin_supply not in ("VDDL", "VDDH"):
            fail(f"{name}'s related_power_pin {pin_supply!r} is neither VDDL nor VDDH")

    select = table(entries["select"], "[select]")
    keys = {"".join(bits) for bits in itertools.product("01", repeat=len(selects))}
    if set(select) != keys:
        fail(f"[select] keys each of {', '.join(sorted(keys))} (bits of {' '.join(selects)}) once, "
             f"not {', '.join(select) or 'none'}")
    for key, mode in select.items():
        if mode not in (*ULC_MODES, BLOCK):
            fail(f"[select] {key} = {mode!r} is none of {', '.join(ULC_MODES)}, {BLOCK}")
    for mode in (*ULC_MODES, BLOCK):
        if mode not in select.values():
            fail(f"[select] has no key for {mode}")

    mode_tables = table(entries.get("mode"), "[mode]")
    driver_tables = table(entries.get("driver"), "[driver]")
    converter_tables = table(entries.get("converter"), "[converter]")
    for name, given in (("mode", mode_tables), ("driver", driver_tables), ("converter", converter_tables)):
        extra = sorted(set(given) - set(ULC_MODES))
        if extra:
            fail(f"[{name}.{extra[0]}] is none of {', '.join(ULC_MODES)}")
    modes, drivers, converters = {}, {}, {}
    for mode in ULC_MODES:
        entry = table(mode_tables.get(mode), f"[mode.{mode}]")
        pair = (entry.get("input_supply"), entry.get("output_supply"))
        if not all(name in ("VDDL", "VDDH") for name in pair):
            fail(f"[mode.{mode}] needs input_supply and output_supply, each VDDL or VDDH")
        modes[mode] = pair
        entry = table(driver_tables.get(mode), f"[driver.{mode}]")
        high, low = entry.get("high", []), entry.get("low", [])
        latches = (entry.get("latch_on"), entry.get("latch_off"))
        nodes = [*high, *low, *latches] if isinstance(high, list) and isinstance(low, list) else [None]
        if not all(isinstance(node, str) and NODE_NAME.fullmatch(node) for node in nodes):
            fail(f"[driver.{mode}] needs node names: lists high and low, and latch_on and latch_off")
        if not high and not low:
            fail(f"[driver.{mode}] names no node in high or low")
        drivers[mode] = Driver(high, low, *latches)
        entry = table(converter_tables.get(mode), f"[converter.{mode}]")
        extra = sorted(set(entry) - {"follows", "inverts"})
        if extra:
            fail(f"[converter.{mode}] has the key {extra[0]}, which is neither follows nor inverts")
        pair = (entry.get("follows"), entry.get("inverts"))
        if not all(isinstance(node, str) and NODE_NAME.fullmatch(node) for node in pair):
            fail(f"[converter.{mode}] needs node names follows and inverts")
        converters[mode] = pair
    return Ulc(inp, out, selects, supply, dict(select), modes, drivers, converters)


class Schedule:
    """Levels of the driven pins over time; each change is a straight ramp centred on its time."""

    def __init__(self, levels):
        self.points = {pin: [(0.0, float(volts))] for pin, volts in levels.items()}

    def set(self, at_ns, levels):
        half = ramp_ns() / 2
        for pin, volts in levels.items():
            last, old = self.points[pin][-1]
            if volts == old:
                continue
            if not at_ns - half > last:
                raise BenchError(f"{pin}: a change at {at_ns:g} ns runs into the one before")
            self.points[pin] += [(at_ns - half, old), (at_ns + half, float(volts))]

    def sources(self):
        return {pin: "pwl(" + " ".join(f"{t:.4f}n {v:.6g}" for t, v in points) + ")"
                for pin, points in self.points.items()}


def select_levels(u, key):
    return {pin: u.volts[u.tables.supply[pin]] * int(bit) for pin, bit in zip(u.tables.selects, key)}


def start(u):
    """Every run starts in up mode with VIN low. In a block state VOUT has no DC path, and
    ngspice's operating point fails there."""
    return Schedule({u.tables.inp: 0.0, **select_levels(u, u.tables.key("up"))})


def enter(u, schedule, key):
    """Select `key` at START_NS; returns the time (ns) from which the run may measure."""
    if key == u.tables.key("up"):
        return START_NS
    schedule.set(START_NS, select_levels(u, key))
    return START_NS + ENTRY_NS


def select_path(keys, first):
    """A walk through every ordered change between the select keys, each once, from `first`
    (an Euler circuit of the complete directed graph)."""
    left = {key: [other for other in keys if other != key] for key in keys}
    stack, path = [first], []
    while stack:
        if left[stack[-1]]:
            stack.append(left[stack[-1]].pop(0))
        else:
            path.append(stack.pop())
    return path[::-1]


# latch nodes at the operating point
LATCH_SHARE = 0.1  # two operating points agree on a latch node within this share of its supply
PWL_START = re.compile(r"(?i)^\s*pwl\(\s*0+(?:\.0*)?n?\s+([-+0-9.eE]+)[\s)]")


def latch_levels(tables, at_zero, volts, key, vin):
    """{node: huvox.spice.Latch} of the latch nodes, whose first guess is the level that the
    select `key` and VIN (0 or 1) set with the supplies at `at_zero` ({VDDL, VDDH}): each enable
    shifter's latch_on node at VDDH and its latch_off node at 0 while its mode is selected, the
    other way round otherwise (a block key selects neither); each converter's `follows` node at
    its mode's output supply times VIN and its `inverts` node at the opposite. The other guess
    is the opposite level; `within` is LATCH_SHARE of the node's supply in `volts`, the corner's."""
    if tables.select.get(key) is None or vin not in (0, 1):
        raise BenchError(f"no latch state for the select key {key!r} and VIN {vin!r}")
    pairs = []
    for mode, driver in tables.drivers.items():
        on = tables.select[key] == mode
        pairs += [(driver.latch_on, "VDDH", on), (driver.latch_off, "VDDH", not on)]
    for mode, (follows, inverts) in tables.converters.items():
        supply = tables.modes[mode][1]
        pairs += [(follows, supply, bool(vin)), (inverts, supply, not vin)]
    return {node: spice.Latch(at_zero[supply] if high else 0.0, 0.0 if high else at_zero[supply],
                              LATCH_SHARE * volts[supply])
            for node, supply, high in pairs}


def first_state(u, first):
    """{node: huvox.spice.Latch} of the latches with the driven pins at `first` ({pin: volts};
    VDDL and VDDH at the corner's unless it drives them); a pin at more than half its supply at
    the corner is a 1. A run of another subckt than the cell's own (--subckt, a stand-in) has
    none, since pins.toml's nodes are the cell's."""
    if u.subckt.lower() != u.cell.lower():
        return {}
    levels = {**u.volts, **first}
    t = u.tables
    key = "".join("1" if levels[pin] > u.volts[t.supply[pin]] / 2 else "0" for pin in t.selects)
    vin = int(levels[t.inp] > u.volts[t.supply[t.inp]] / 2)
    return latch_levels(t, {name: levels[name] for name in ("VDDL", "VDDH")}, u.volts, key, vin)


def run_state(u, sources):
    """The state of huvox.spice.run for a run whose driven pins have `sources` (pwl text each):
    {xdut.NODE: huvox.spice.Latch}."""
    first = {}
    for pin, text in sources.items():
        found = PWL_START.match(text)
        if not found:
            raise BenchError(f"{pin}'s source {text[:40]!r} does not start with a pwl point at time 0")
        first[pin] = float(found[1])
    return {f"xdut.{node.lower()}": level for node, level in first_state(u, first).items()}


def instance_nodes(ports, order, renamed=None, spare="nc_"):
    """The deck's node on each subckt port in `order`: the cell port's name, lower case, or its
    name in `renamed` ({cell port: node}); a port that no cell port takes gets a node of its own."""
    node = {port.lower(): (renamed or {}).get(mine, mine.lower()) for mine, theirs in ports.items() for port in theirs}
    return [node.get(port.lower(), f"{spare}{port.lower()}") for port in order]


def ulc_deck(u, title, sources, load, lines_after, netlist=None, extra=()):
    """The cell with VDDL, VDDH and VSS on DC sources unless `sources` drives them, every
    driven pin on a source of its own, VOUT loaded; `extra` lines (a driver) after the sources."""
    volts = {name: value for name, value in u.volts.items() if name not in sources}
    lines = spice.dut_lines(f"{title}: huvox.benches", u.header, netlist or u.netlist, volts,
                            instance_nodes(u.ports, u.order), u.subckt)
    lines += [f"v_{pin.lower()} {pin.lower()} 0 {text}" for pin, text in sources.items()]
    lines += list(extra)
    lines.append(f"c_load {u.tables.out.lower()} 0 {load}")
    return "\n".join(lines + [".control", "set wr_singlescale", *lines_after, "quit", ".endc", ".end"]) + "\n"


def ulc_probes(u):
    return [f"v({u.tables.inp.lower()})", f"v({u.tables.out.lower()})", "i(v_vddl)", "i(v_vddh)"]


def ulc_run(u, stem, sources, stop_ns, steps_per_ns, probes, load, floats=None, netlist=None, drive=None):
    """One transient in a folder of its own, u.folder/stem. With a `drive` (a Drive), VIN's
    source gives way to the driver, which takes its own sources and latch state."""
    step = 1.0 / steps_per_ns
    out = f"{stem}.txt"
    folder = u.folder / stem
    state = run_state(u, sources)
    extra = ()
    if drive is not None:
        sources = {**{pin: text for pin, text in sources.items() if pin != u.tables.inp}, **drive.sources}
        state, extra = {**state, **drive.state}, drive.lines
    text = ulc_deck(u, f"{u.cell} {stem}", sources, load, [f"tran {step:.6g}n {stop_ns:.6g}n 0 {step:.6g}n",
                                                            f"wrdata {out} {' '.join(probes)}"], netlist, extra)
    log = spice.run(text, folder, stem, outputs=[out], floats=floats, state=state)
    if spice.fell_back(log):
        benches.FELL_BACK.append(f"{stem}: " + ", ".join(f"{node} ({floats.get(node) or floats[spice.ANY_NODE]})"
                                                 for node in sorted(spice.singular_nodes(log))))
    waves = measure.read_wrdata(folder / out, probes)
    check_end(waves, stop_ns, stem)
    return waves


def check_nodes(u, names):
    """Fail unless every named node is a node of the subckt's devices."""
    try:
        cell = overvoltage.read_subckt(u.netlist.read_text(errors="replace"), u.subckt)
    except overvoltage.NetlistError as error:
        raise BenchError(f"{u.netlist}: {error}") from None
    nodes = {node for device in cell.devices for node in (device.d, device.g, device.s, device.b)}
    missing = [name for name in names if name.lower() not in nodes]
    if missing:
        raise BenchError(f"{u.netlist}: .subckt {u.subckt} has no node {', '.join(missing)} "
                         f"(cells/{u.cell}/pins.toml's driver tables)")


def delay_figures(edges):
    """td_ns, each mode's worst edge over its drives, and every edge, from {mode: {drive: {"rise": s,
    "fall": s}}}; the ramp's edges are tdr_MODE_ns and tdf_MODE_ns, another drive's tdr_MODE_DRIVE_ns."""
    worse = {mode: measure.worst({(drive, edge): value for drive, pair in drives.items()
                                  for edge, value in pair.items()})[1] for mode, drives in edges.items()}
    figures = {"td_ns": measure.worst(worse)[1] / 1e-9}
    figures.update({f"td_{mode}_ns": value / 1e-9 for mode, value in worse.items()})
    for mode, drives in edges.items():
        for drive, pair in drives.items():
            tail = "" if drive == RAMP else f"_{drive}"
            figures.update({f"td{edge[0]}_{mode}{tail}_ns": pair[edge] / 1e-9 for edge in ("rise", "fall")})
    return figures


@dataclasses.dataclass
class Drive:
    lines: list  # the driver's instance, after an .include of its netlist where the deck's has none
    sources: dict  # {node: pwl text} of the driver's inputs
    state: dict  # {xdrv.NODE: huvox.spice.Latch} of the driver's latches


def drives(u, mode):
    """The drives of VIN in `mode`: the ramp; at DRIVEN_LOAD also the cell in the other mode where
    that mode's output swings to this mode's input supply, and UP_CONVERTER where this mode's input
    is at VDDH levels."""
    if u.drive not in ("all", RAMP):
        raise BenchError(f"the loads bench's drive is all or {RAMP}, not {u.drive!r}")
    if u.drive == RAMP or benches.farads(u.cload) != benches.farads(DRIVEN_LOAD):
        return [RAMP]
    found = [RAMP]
    if u.tables.modes[other_mode(mode)][1] == u.tables.modes[mode][0]:
        found.append(OTHER_MODE)
    if u.tables.modes[mode][0] == "VDDH":
        found.append(UP_CONVERTER)
    return found


def other_mode(mode):
    return next(name for name in ULC_MODES if name != mode)


def pulse(node, level, rise, fall):
    """{node: pwl text} of one pulse to `level`, its edges centred on rise and fall (ns)."""
    schedule = Schedule({node: 0.0})
    schedule.set(rise, {node: level})
    schedule.set(fall, {node: 0.0})
    return schedule.sources()


def driver(u, mode, drive, rise, fall):
    """The Drive of VIN in `mode` by `drive` (OTHER_MODE or UP_CONVERTER), its input pulsed at its
    own level with edges centred on rise and fall (ns); the driver is xdrv."""
    t = u.tables
    vin = t.inp.lower()
    if drive == OTHER_MODE:
        other = other_mode(mode)
        key = t.key(other)
        pins = {t.inp: DRIVER_PREFIX + vin, t.out: vin,
                **{pin: DRIVER_PREFIX + pin.lower() for pin in t.selects}}
        sources = pulse(DRIVER_PREFIX + vin, u.levels(other)[0], rise, fall)
        sources.update({DRIVER_PREFIX + pin.lower(): f"dc {volts:g}" for pin, volts in select_levels(u, key).items()})
        nodes = instance_nodes(u.ports, u.order, pins, "nc_drv_")
        state = {}
        if u.subckt.lower() == u.cell.lower():
            at_zero = {name: u.volts[name] for name in ("VDDL", "VDDH")}
            state = {f"xdrv.{name.lower()}": level for name, level in latch_levels(t, at_zero, u.volts, key, 0).items()}
        return Drive([f"xdrv {' '.join(nodes)} {u.subckt}"], sources, state)
    if drive != UP_CONVERTER:
        raise BenchError(f"no driver {drive!r}; the drivers are {OTHER_MODE} and {UP_CONVERTER}")
    cell = UP_CONVERTER_CELL
    inp, out, in_supply, out_supply = benches.signal_pins(cell)
    if out_supply != t.modes[mode][0]:
        raise BenchError(f"{cell}'s {out} swings to {out_supply}, not to {mode} mode's input supply {t.modes[mode][0]}")
    lines, order = [], spice.subckt_ports(Path(u.netlist).read_text(errors="replace"), cell)
    if order is None:
        if u.driver_netlist is None or not Path(u.driver_netlist).is_file():
            raise BenchError(f"{u.netlist} has no .subckt {cell}, and no netlist holding it was given "
                             f"({u.driver_netlist or 'none'})")
        order = spice.subckt_ports(Path(u.driver_netlist).read_text(errors="replace"), cell)
        if order is None:
            raise BenchError(f"neither {u.netlist} nor {u.driver_netlist} has a .subckt {cell}")
        lines.append(f'.include "{Path(u.driver_netlist).resolve()}"')
    ports = benches.port_map(None, [inp, out, *benches.SUPPLIES], order, cell)
    pins = {inp: DRIVER_PREFIX + inp.lower(), out: vin}
    lines.append(f"xdrv {' '.join(instance_nodes(ports, order, pins, 'nc_drv_'))} {cell}")
    return Drive(lines, pulse(DRIVER_PREFIX + inp.lower(), u.volts[in_supply], rise, fall), {})


def vin_slews(name, waves, probe, high_in, fall, stop):
    """VIN's 20-80 % times {"rise": s, "fall": s} of one pulse (fall and stop in ns), of a swing from
    0 to high_in."""
    ns = 1e-9
    split = (fall - ramp_ns() / 2 - 0.01) * ns
    low, high = (share / 100 * high_in for share in (spice.SLEW_LOW_PCT, spice.SLEW_HIGH_PCT))
    try:
        return {"rise": measure.slew(waves["time"], waves[probe], low, high, "rise", 0.0, split),
                "fall": measure.slew(waves["time"], waves[probe], low, high, "fall", split, stop * ns)}
    except measure.MeasureError as error:
        raise BenchError(f"{name}: VIN's edge: {error}") from None


def pulse_figures(name, waves, probes, high_in, high_out, rise, fall, stop):
    """The edges {"rise": s, "fall": s} of one VIN pulse (rise, fall, stop in ns), or None with a
    note on `name` when VIN (a driver's output) or the output makes no edge through half its
    supply, or the output crosses before the input; and VOUT settled high and low."""
    ns = 1e-9
    t, v_in, v_out = waves["time"], waves[probes[0]], waves[probes[1]]
    split = (fall - ramp_ns() / 2 - 0.01) * ns
    try:
        edges = {"rise": edge_delay(t, v_in, v_out, high_in / 2, high_out / 2, "rise", (rise - ramp_ns()) * ns, split),
                 "fall": edge_delay(t, v_in, v_out, high_in / 2, high_out / 2, "fall", split, stop * ns)}
    except (BenchError, measure.MeasureError) as error:
        benches.NOTES.append(f"{name}: no delay: {error}")
        edges = None
    return edges, settled(waves, probes[1], split / ns), settled(waves, probes[1], stop - 0.01)


def ulc_loads(u):
    """A pulse of VIN at the load in up and in down mode, one run for each of the mode's drives
    (drives: the ramp alone but at DRIVEN_LOAD).
    Td_up runs from VIN's 50 % of VDDL to VOUT's 50 % of VDDH, Td_down from 50 % of VDDH to 50 %
    of VDDL; td_ns is the worst edge of both modes and every drive, vin_slew*_MODE_DRIVE_ns VIN's
    20-80 % edge in each run. level_err_pct is the worst settled level of both modes on the ramp.
    Where a mode's output makes no edge through half its supply, no td figure is printed (its rows
    then have no value and fail) and the levels still are, so a cell stuck at the wrong rail fails
    its level row. e_toggle_up_fj and e_toggle_down_fj are each mode's e_toggle_fj on the ramp, as
    the one-input loads bench's."""
    if not u.cload:
        raise BenchError("loads needs a load: SIGNOFF_CLOAD from the row's at, or --cload")
    inp = u.tables.inp
    edges, slews, errors, levels, energies = {}, {}, {}, {}, {}
    for mode in ULC_MODES:
        high_in, high_out = u.levels(mode)
        edges[mode] = {}
        for drive in drives(u, mode):
            schedule = start(u)
            rise = enter(u, schedule, u.tables.key(mode)) + 1.0
            fall, stop = rise + HOLD_NS, rise + 2 * HOLD_NS
            schedule.set(rise, {inp: high_in})
            schedule.set(fall, {inp: 0.0})
            probes = ulc_probes(u)
            ramp = drive == RAMP
            name = f"{mode} mode" + ("" if ramp else f", VIN from {DRIVES[drive]}")
            waves = ulc_run(u, f"loads_{mode}" + ("" if ramp else f"_{drive}"), schedule.sources(), stop,
                            LOADS_STEPS_PER_NS, probes, u.cload, drive=None if ramp else driver(u, mode, drive, rise, fall))
            edges[mode][drive], high, low = pulse_figures(name, waves, probes, high_in, high_out, rise, fall, stop)
            if edges[mode][drive]:
                slews.update({f"vin_slew{edge[0]}_{mode}_{drive}_ns": value / 1e-9
                              for edge, value in vin_slews(name, waves, probes[0], high_in, fall, stop).items()})
            if ramp:
                levels[f"y_high_{mode}_v"], levels[f"y_low_{mode}_v"] = high, low
                errors[mode] = level_error(high, low, high_out)
                energies[f"e_toggle_{mode}_fj"] = toggle_energy(waves, u.volts, rise, fall, stop) / 1e-15
    delays = delay_figures(edges) if all(all(pairs.values()) for pairs in edges.values()) else {}
    return {**delays, "level_err_pct": measure.worst(errors)[1],
            **{f"level_err_{mode}_pct": value for mode, value in errors.items()}, **levels, **energies, **slews}


def worse_convert(values):
    """The larger of the modes' min_convert_v; nan when any mode never converts."""
    if not values:
        raise BenchError("no mode to take min_convert_v from")
    if any(math.isnan(value) for value in values.values()):
        return math.nan
    return measure.worst(values)[1]


def ulc_vin(u):
    """The vin sweep in up mode (0.1 V steps to VDDL) and in down mode (to VDDH), one run each."""
    inp, half, period = u.tables.inp, ramp_ns() / 2, 2 * VIN_HOLD_NS
    figures, errors, lowest = {}, {}, {}
    for mode in ULC_MODES:
        high_in, high_out = u.levels(mode)
        steps = amplitudes(high_in)
        schedule = start(u)
        first = enter(u, schedule, u.tables.key(mode)) + 1.0
        marks = []
        for k, amplitude in enumerate(steps):
            rise = first + k * period
            fall = rise + VIN_HOLD_NS
            schedule.set(rise, {inp: amplitude})
            schedule.set(fall, {inp: 0.0})
            marks.append((fall - half - 0.01, fall + VIN_HOLD_NS - half - 0.01))
        stop = marks[-1][1] + half + 0.02
        probes = ulc_probes(u)
        waves = ulc_run(u, f"vin_{mode}", schedule.sources(), stop, SETTLED_STEPS_PER_NS, probes, VIN_LOAD)
        rails, converted = [], []
        for high_at, low_at in marks:
            y_high, y_low = settled(waves, probes[1], high_at), settled(waves, probes[1], low_at)
            rails += [rail_error(level, high_out) for level in (y_high, y_low)]
            converted.append(converts(y_high, y_low, high_out))
        errors[mode] = measure.worst(dict(enumerate(rails)))[1]
        lowest[mode] = convert_from(steps, converted)
        if math.isnan(lowest[mode]):
            benches.UNDECIDED.append(f"in {mode} mode the top step ({steps[-1]:g} V) does not convert")
        figures.update({f"level_err_{mode}_pct": errors[mode], f"min_convert_{mode}_v": lowest[mode],
                        f"vin_steps_{mode}": len(steps)})
    return {"level_err_pct": measure.worst(errors)[1], "min_convert_v": worse_convert(lowest), **figures}


def static_states(u):
    """(label, select key, VIN's high) of each settled state: each mode at its input's supply,
    each block key at both supplies."""
    states = [(mode, u.tables.key(mode), u.levels(mode)[0]) for mode in ULC_MODES]
    return states + [(f"s{key}_{supply.lower()}", key, u.volts[supply])
                     for key in u.tables.keys(BLOCK) for supply in ("VDDL", "VDDH")]


def ulc_static(u):
    """Supply currents settled in every state of static_states with VIN low, high and low again,
    each after a select change or an edge of VIN; iddq_ua is the largest."""
    inp = u.tables.inp
    schedule = start(u)
    marks, begin, current = [], 0.0, u.tables.key("up")
    for label, key, high in static_states(u):
        if key != current:
            schedule.set(begin + 1.0, select_levels(u, key))
            current = key
        rise, fall, end = begin + STATIC_NS, begin + 2 * STATIC_NS, begin + 3 * STATIC_NS
        schedule.set(rise, {inp: high})
        schedule.set(fall, {inp: 0.0})
        marks += [(label, "lo0", rise - ramp_ns()), (label, "hi", fall - ramp_ns()), (label, "lo", end - ramp_ns())]
        begin = end
    drivers = u.tables.drivers.values()
    check_nodes(u, [node for driver in drivers for node in driver.high + driver.low])
    probe = {node: f"v(xdut.{node.lower()})" for driver in drivers for node in driver.high + driver.low}
    # a floating gate is judged here by the current it lets through, as in the one-input static
    waves = ulc_run(u, "static", schedule.sources(), begin, SETTLED_STEPS_PER_NS,
                    ulc_probes(u) + list(dict.fromkeys(probe.values())), VIN_LOAD, floats={spice.ANY_NODE: STATIC_FLOATS})
    figures, drive = {}, {}
    blocks = {label for label, key, _ in static_states(u) if key in u.tables.keys(BLOCK)}
    for label, state, at in marks:
        for supply in ("vddl", "vddh"):
            figures[f"iddq_{supply}_{label}_{state}_ua"] = -settled(waves, f"i(v_{supply})", at) / 1e-6
        if label in blocks:
            drive[f"{label}_{state}"] = block_drive(u, waves, probe, at)
    return {"iddq_ua": measure.worst({name: abs(value) for name, value in figures.items()})[1], **figures,
            "block_drive_v": measure.worst(drive)[1], **{f"drive_{name}_v": value for name, value in drive.items()}}


def block_drive(u, waves, probe, at):
    """How far, settled before `at`, any driver's enable node stands from its off level toward
    conducting (a high node above VSS, a low node below VDDH), in volts; both drivers are off in a
    block state while this stays under CONDUCT_V."""
    vddh = u.volts["VDDH"]
    return max([settled(waves, probe[node], at) for driver in u.tables.drivers.values() for node in driver.high]
               + [vddh - settled(waves, probe[node], at) for driver in u.tables.drivers.values() for node in driver.low])


def stress_runs(u):
    """{run: vectors} of the held-supply stress runs, each vector {pin: volts} over VIN and the
    select pins: every mode held with VIN low and high (block at VDDH), every ordered select change
    with VIN low and with VIN at VDDH, and entry into down mode with VOUT left at VDDH by up mode,
    directly and through each block key."""
    t = u.tables
    up, down, vddh = t.key("up"), t.key("down"), u.volts["VDDH"]

    def state(key, vin):
        return {t.inp: vin, **select_levels(u, key)}

    held = []
    for mode in ULC_MODES:
        held += [state(t.key(mode), level) for level in (0.0, u.levels(mode)[0], 0.0)]
    for key in t.keys(BLOCK):
        held += [state(key, level) for level in (0.0, vddh, 0.0)]
    path = select_path(list(t.select), up)
    entry = [state(up, 0.0)]
    for route in ([], *([key] for key in t.keys(BLOCK))):
        entry += [state(up, u.levels("up")[0]), state(up, vddh), *(state(key, vddh) for key in route),
                  state(down, vddh), state(down, 0.0), state(down, vddh)]
    return {"held": held, "select_vin_low": [state(key, 0.0) for key in path],
            "select_vin_high": [state(up, 0.0)] + [state(key, vddh) for key in path], "down_entry": entry}


def light_runs(u):
    """{run: vectors} of the held-supply runs with LIGHT_LOAD on VOUT: down mode with VIN from 0 to
    its down-mode high and back, twice."""
    t = u.tables
    high = u.levels("down")[0]
    return {"down_light": [{t.inp: level, **select_levels(u, t.key("down"))} for level in (0.0, high, 0.0, high, 0.0)]}


def ramp_runs(u):
    """{run: vectors} of the supply ramps, over VIN, the select pins, VDDL and VDDH: VDDH up from
    0 with VDDL, VIN and the selects at 0, then VDDL, then the selects into up and down mode, in
    each order."""
    t = u.tables
    vddl, vddh = u.volts["VDDL"], u.volts["VDDH"]
    low = {t.inp: 0.0, **{pin: 0.0 for pin in t.selects}}
    first = [{**low, "VDDL": 0.0, "VDDH": 0.0}, {**low, "VDDL": 0.0, "VDDH": vddh}, {**low, "VDDL": vddl, "VDDH": vddh}]
    return {f"ramp_{'_'.join(order)}": first + [{**low, **select_levels(u, t.key(mode)), "VDDL": vddl, "VDDH": vddh}
                                                 for mode in order]
            for order in (ULC_MODES, ULC_MODES[::-1])}


def lean_netlist(u, which, path):
    """Write to `path` a copy of the netlist in which every sg13_hv_pmos of the subckt with source
    or drain on VDDH and the other on a driver's latch node (latch_on or latch_off, by `which`) is
    LEAN times as wide; returns the path. Fails if a driver has no such device."""
    vddh = {port.lower() for port in u.ports["VDDH"]}
    latch = {mode: getattr(driver, f"latch_{which}").lower() for mode, driver in u.tables.drivers.items()}
    leaned = {mode: [] for mode in latch}
    try:
        statements = [line for _, line in overvoltage._joined_lines(u.netlist.read_text(errors="replace"))]
    except overvoltage.NetlistError as error:
        raise BenchError(f"{u.netlist}: {error}") from None
    out, inside = [], False
    for line in statements:
        words = re.sub(r"\s*=\s*", "=", line).split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == u.subckt.lower()
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(words) > 5 and words[5].lower() == "sg13_hv_pmos":
            ends = {words[1].lower(), words[3].lower()}
            matched = [mode for mode, node in latch.items() if ends & vddh and node in ends]
            if matched:
                if not any(word.lower().startswith("w=") for word in words):
                    raise BenchError(f"{u.netlist}: {words[0]} has no w to lean")
                line = " ".join(lean_width(word) if word.lower().startswith("w=") else word for word in words)
                for mode in matched:
                    leaned[mode].append(words[0])
        out.append(line)
    for mode, names in leaned.items():
        if not names:
            raise BenchError(f"{u.netlist}: no sg13_hv_pmos of {u.subckt} between VDDH and {latch[mode]} "
                             f"(the {mode} driver's latch_{which}) to lean")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(f"* {u.netlist.name}, {', '.join(n for names in leaned.values() for n in names)} "
                          f"{LEAN:g} times as wide: huvox.benches\n" + "\n".join(out) + "\n")
    return Path(path)


def lean_width(word):
    found = re.fullmatch(r"(?i)w=([0-9.]+(?:e[+-]?\d+)?)([a-z]*)", word)
    if not found:
        raise BenchError(f"cannot read the width {word!r}")
    return f"w={float(found[1]) * LEAN:.6g}{found[2]}"


def overvoltage_run(u, name, vectors, hold_ns, slew_ps, header, netlist=None, load=STRESS_LOAD):
    """huvox.overvoltage through `vectors` ({cell pin: volts} each) with `load` on VOUT, in
    u.folder/stress/name; a supply that the vectors drive is an input there. Returns its figures
    and its comment line."""
    pins = list(vectors[0])
    inputs = [port for pin in pins for port in u.ports[pin]]
    given = [",".join(f"{port}={state[pin]:g}v" for pin in pins for port in u.ports[pin]) for state in vectors]
    # every input takes a level, since the check's default is a VDDL supply that may be driven here
    levels = [f"{port}={max(state[pin] for state in vectors):g}" for pin in pins for port in u.ports[pin]]
    # latch guesses at the first vector, within the tighter supply's share
    guesses = first_state(u, vectors[0])
    args = [sys.executable, "-m", "huvox.overvoltage", "--netlist", str(netlist or u.netlist), "--cell", u.subckt,
            "--header", str(header), "--inputs", *inputs, "--vectors", *given,
            *(item for level in levels for item in ("--level", level)),
            *(item for supply, volts in u.volts.items() if supply not in pins for port in u.ports[supply]
              for item in ("--supply", f"{port}={volts:g}")),
            "--load", f"{u.ports[u.tables.out][0]}={load}", "--hold-ns", f"{hold_ns:g}", "--slew-ps", f"{slew_ps:g}",
            *(item for node, latch in guesses.items() for item in ("--nodeset", f"{node}={latch.level:g}/{latch.other:g}")),
            *(("--nodeset-within", f"{LATCH_SHARE * min(u.volts['VDDL'], u.volts['VDDH']):g}") if guesses else ()),
            "--points", str(STRESS_STEPS_PER_VECTOR * len(vectors)), "--workdir", str(u.folder / "stress" / name)]
    done = subprocess.run(args, cwd=REPO, capture_output=True, text=True, env=spice.environment())
    if done.returncode:
        raise BenchError(f"huvox.overvoltage on {name} exited {done.returncode}: {done.stderr.strip()}")
    figures = read_figures(done.stdout)
    comments = [line[2:] for line in done.stdout.splitlines() if line.startswith("# worst ")]
    if not {"lv_max_v", "lv_settled_v", "lv_thin_devices"} <= set(figures) or len(comments) != 1:
        raise BenchError(f"huvox.overvoltage on {name} printed no lv_max_v, lv_settled_v, lv_thin_devices "
                         f"and worst line: {done.stdout.strip()!r}")
    return figures, comments[0]


def ulc_stress(u):
    """huvox.overvoltage with STRESS_LOAD on VOUT through stress_runs, and with LIGHT_LOAD through
    light_runs, at the fastest Liberty slew, and through ramp_runs with SUPPLY_RAMP_NS ramps on every
    pin, plain and with the enable latches leaning each way; lv_max_v and lv_settled_v are the worst
    of all runs."""
    u.folder.mkdir(parents=True, exist_ok=True)
    header = u.folder / "header.spice"
    header.write_text(u.header)
    results = {name: overvoltage_run(u, name, vectors, HOLD_NS, STRESS_RAMP_PS, header)
               for name, vectors in stress_runs(u).items()}
    results.update({name: overvoltage_run(u, name, vectors, HOLD_NS, STRESS_RAMP_PS, header, load=LIGHT_LOAD)
                    for name, vectors in light_runs(u).items()})
    for name, vectors in ramp_runs(u).items():
        for lean in (None, *LEANS):
            run = name if lean is None else f"{name}_lean_{lean}"
            netlist = None if lean is None else lean_netlist(u, lean, u.folder / "stress" / run / f"{u.subckt}_lean_{lean}.spice")
            results[run] = overvoltage_run(u, run, vectors, RAMP_HOLD_NS, SUPPLY_RAMP_NS * 1e3, header, netlist)
    for name, (figures, comment) in results.items():
        benches.NOTES.append(f"stress {name}: lv_max_v {figures['lv_max_v']:.4f}, lv_settled_v {figures['lv_settled_v']:.4f}; {comment}")
    return {name: measure.worst({run: figures[name] for run, (figures, _) in results.items()})[1]
            for name in ("lv_max_v", "lv_settled_v", "lv_thin_devices")}


def above(t, v, level):
    """The spans (start, stop) in which v, straight between samples, lies above level."""
    over = np.asarray(v, float) - level
    positive = over > 0
    at = np.flatnonzero(positive[1:] != positive[:-1])
    edges = list(t[at] + (t[at + 1] - t[at]) * over[at] / (over[at] - over[at + 1]))
    if positive[0]:
        edges.insert(0, t[0])
    if positive[-1]:
        edges.append(t[-1])
    return [(float(begin), float(end)) for begin, end in zip(edges[::2], edges[1::2])]


def merge(spans):
    out = []
    for begin, end in sorted(spans):
        if out and begin <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], end))
        else:
            out.append((begin, end))
    return out


def intersect(first, second):
    return merge([(max(a, c), min(b, d)) for a, b in first for c, d in second if min(b, d) > max(a, c)])


def conducts(t, vddh, high, low, margin=CONDUCT_V):
    """The spans in which a driver conducts: any node of `high` more than margin above VSS, or
    any node of `low` more than margin below the momentary VDDH."""
    spans = [span for v in high for span in above(t, v, margin)]
    spans += [span for v in low for span in above(t, vddh - np.asarray(v, float), margin)]
    return merge(spans)


def conduction_s(t, vddh, drivers, every=True, window=None, margin=CONDUCT_V):
    """Seconds in which every driver (every=True) or any driver conducts, inside window (start,
    stop) or the whole run; each driver is a (high, low) pair of lists of node voltages, all on
    the time points t (s). Crossings are interpolated, so the figure does not depend on where the
    samples fall."""
    t, vddh = np.asarray(t, float), np.asarray(vddh, float)
    if t.ndim != 1 or len(t) < 2 or not np.isfinite(t).all() or (np.diff(t) <= 0).any():
        raise BenchError("the time points are fewer than 2, not finite or not rising")
    if not drivers or any(not (list(high) + list(low)) for high, low in drivers):
        raise BenchError("no driver, or a driver with no node")
    for v in [vddh, *(v for high, low in drivers for v in [*high, *low])]:
        if np.shape(v) != t.shape or not np.isfinite(v).all():
            raise BenchError("a waveform that is not finite or not as long as the time points")
    spans = [conducts(t, vddh, high, low, margin) for high, low in drivers]
    within = [(float(t[0]), float(t[-1])) if window is None else window]
    if every:
        for driver in spans:
            within = intersect(within, driver)
    else:
        within = intersect(within, merge([span for driver in spans for span in driver]))
    return sum(end - begin for begin, end in within)


def ulc_modes(u):
    """Time in which both drivers conduct, through every ordered select change with VIN low and
    with VIN at VDDH (each held SELECT_HOLD_NS) and through ramp_runs, plain and leaning; in the
    ramps, the time in which either driver conducts while VDDL is still at 0 is added."""
    t = u.tables
    check_nodes(u, [node for driver in t.drivers.values() for node in driver.high + driver.low])
    load = u.cload or VIN_LOAD
    probe = {node: f"v(xdut.{node.lower()})" for driver in t.drivers.values() for node in driver.high + driver.low}
    probes = ["v(vddh)", *dict.fromkeys(probe.values())]

    def drivers(waves):
        return [([waves[probe[node]] for node in driver.high], [waves[probe[node]] for node in driver.low])
                for driver in t.drivers.values()]

    up = t.key("up")
    path = select_path(list(t.select), up)
    parts = {}
    for name, vin in (("vin_low", 0.0), ("vin_high", u.volts["VDDH"])):
        schedule = start(u)
        begin = START_NS
        if vin:
            schedule.set(START_NS, {t.inp: vin})
            begin += ENTRY_NS
        for k, key in enumerate(path[1:]):
            schedule.set(begin + k * SELECT_HOLD_NS, select_levels(u, key))
        stop = begin + (len(path) - 1) * SELECT_HOLD_NS
        waves = ulc_run(u, f"modes_{name}", schedule.sources(), stop, STEPS_PER_NS, probes, load)
        parts[f"overlap_select_{name}_ps"] = conduction_s(waves["time"], waves["v(vddh)"], drivers(waves)) / 1e-12

    hold, slew = RAMP_HOLD_NS * 1e-9, SUPPLY_RAMP_NS * 1e-9
    for name, vectors in ramp_runs(u).items():
        vddl_from = next(k for k, state in enumerate(vectors) if state["VDDL"] > 0) * hold
        sources = {pin: f"pwl({overvoltage.pwl([state[pin] for state in vectors], hold, slew)})" for pin in vectors[0]}
        for lean in (None, *LEANS):
            run = f"modes_{name}" + ("" if lean is None else f"_lean_{lean}")
            netlist = None if lean is None else lean_netlist(u, lean, u.folder / run / f"{u.subckt}_lean_{lean}.spice")
            waves = ulc_run(u, run, sources, len(vectors) * RAMP_HOLD_NS, RAMP_STEPS_PER_VECTOR / RAMP_HOLD_NS, probes,
                            load, netlist=netlist)
            time, vddh = waves["time"], waves["v(vddh)"]
            parts[f"overlap_{run[6:]}_ps"] = conduction_s(time, vddh, drivers(waves)) / 1e-12
            parts[f"ramp_on_{run[6:]}_ps"] = conduction_s(time, vddh, drivers(waves), every=False,
                                                          window=(0.0, vddl_from)) / 1e-12
    select = sum(value for key, value in parts.items() if key.startswith("overlap_select_"))
    ramp = sum(value for key, value in parts.items() if key.startswith("overlap_ramp_"))
    ramp_on = sum(value for key, value in parts.items() if key.startswith("ramp_on_"))
    return {"overlap_ps": select + ramp + ramp_on, "overlap_select_ps": select, "overlap_ramp_ps": ramp,
            "ramp_on_ps": ramp_on, **parts}


def mean_power(t, flows, start, stop):
    """The mean power (W) that sources deliver over [start, stop] (s); flows are (volts, current)
    pairs, the current as ngspice gives a source's, positive into its + node. Trapezoids on the
    simulator's own points, the ends interpolated."""
    t = np.asarray(t, float)
    if not (t[0] <= start < stop <= t[-1]):
        raise BenchError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    if not flows or any(np.shape(i) != t.shape or not np.isfinite(i).all() for _, i in flows):
        raise BenchError("no current, or one that is not finite or not as long as the time points")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    power = sum(-volts * np.interp(times, t, np.asarray(i, float)) for volts, i in flows)
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(times))) / (stop - start)


def ulc_power(u):
    """The mean power from VDDL and VDDH with VIN a square wave of TOGGLE_PERIOD_NS at its input's
    level, in up mode, down mode and block (VIN at VDDH), at the load (45 fF unless given); over
    POWER_PERIODS whole periods after POWER_SETTLE_PERIODS, leakage and the load's C*V^2*f included."""
    t, load, period = u.tables, u.cload or VIN_LOAD, TOGGLE_PERIOD_NS
    cases = [(mode, t.key(mode), u.levels(mode)[0]) for mode in ULC_MODES]
    cases.append((BLOCK, t.key(BLOCK), u.volts["VDDH"]))
    figures = {}
    for mode, key, high in cases:
        schedule = start(u)
        first = enter(u, schedule, key) + 1.0
        for k in range(POWER_SETTLE_PERIODS + POWER_PERIODS):
            schedule.set(first + k * period, {t.inp: high})
            schedule.set(first + (k + 0.5) * period, {t.inp: 0.0})
        begin = first + (POWER_SETTLE_PERIODS - 0.25) * period
        end = begin + POWER_PERIODS * period
        waves = ulc_run(u, f"power_{mode}", schedule.sources(), end + 1.0, STEPS_PER_NS, ulc_probes(u), load)
        flows = [(u.volts[supply], waves[f"i(v_{supply.lower()})"]) for supply in ("VDDL", "VDDH")]
        figures[f"p45_{mode}_uw"] = mean_power(waves["time"], flows, begin * 1e-9, end * 1e-9) / 1e-6
    return {"p45_uw": measure.worst({mode: figures[f"p45_{mode}_uw"] for mode in ULC_MODES})[1], **figures}
