"""Converter testbenches, run by signoff as command benches on the extracted netlist at every corner.

Each bench drives the cell's one input (cells/CELL/pins.toml names it and the supply each pin
swings to) and prints `name = value` lines. A level beyond a rail counts as far from it as one
short of it. A bench that cannot make its measurement exits non-zero and prints no figure. An
output that crosses before its input is such a case, and so is an operating point that ngspice
finds only by its transient fallback, unless the bench names the node that floats by design.
The static bench is the exception to the last rule. A floating gate is judged there by the
current it draws, so it measures from the fallback's start and prints op_fallback = 1.

A cell whose pins.toml has a [select] table, a universal level converter, takes the ULC benches
of the same names, and also modes and power, which only a ULC has. They drive VIN and the select
pins, take each mode's supplies from the [mode] tables and each output driver's enable and latch
nodes from the [driver] tables. Every ULC run starts in up mode with VIN low, because VOUT has no
DC path in a block state and ngspice finds no operating point there. A figure that a bench cannot
decide, such as min_convert_v when a sweep's top step does not convert, is printed as nan, and the
bench then exits non-zero with one line on stderr.

Under signoff the netlist, header, run folder, supplies and load come from its SIGNOFF_*
environment. Outside it, --corner, --netlist, --dir and --cload give them, and --subckt and
--ports run the same bench on another cell (the kit comparison).
"""

import argparse
import dataclasses
import itertools
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from huvox import measure, overvoltage, spice

REPO = Path(__file__).resolve().parent.parent
SLEW_NS = 0.0966  # 20-80 % input slew: the Liberty tables' second grid slew
HOLD_NS = 20.0
VIN_HOLD_NS = 25.0
VIN_LOAD = "45f"
STATIC_NS = 60.0
STRESS_RAMP_PS = 31.0  # 0-100 % ramp of the Liberty tables' fastest slew, 18.6 ps at 20-80 %
POINTS = 8000  # time steps of each loads or static transient
VIN_POINTS_PER_STEP = 2500
LEVEL_PCT = 10.0  # an output within 10 % of a rail holds a level (specification rows *_levels)
END_SHARE = 1e-4  # a run may end this share of its length short of the stop time
SETTLED_POINTS = 3  # the least number of points that settled() averages


STATIC_FLOATS = "any node: its current is the static figure"
FELL_BACK = []  # excused fallbacks: each run's stem and the nodes that float by design


class BenchError(Exception):
    """A reason to stop with no figure."""


SUPPLIES = ("VDDL", "VDDH", "VSS")


@dataclasses.dataclass
class Setup:
    cell: str
    subckt: str
    ports: dict  # the cell's port name -> the simulated subckt's port names (one for a signal pin)
    order: list  # the simulated subckt's ports, in order
    inp: str
    out: str
    in_supply: str
    out_supply: str
    volts: dict  # VDDL, VDDH, VSS
    header: str  # text of the header lines
    netlist: Path
    folder: Path
    cload: str = ""

    def high(self, pin):
        return self.volts[self.in_supply if pin == self.inp else self.out_supply]

    def port(self, pin):
        """The one subckt port of a signal pin."""
        return self.ports[pin][0]


def farads(text):
    found = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnum]?)\s*", str(text))
    if not found:
        raise BenchError(f"cannot read the load {text!r}")
    return float(found[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[found[2]]


def read_pins(cell):
    """The parsed cells/CELL/pins.toml."""
    pins = REPO / "cells" / cell / "pins.toml"
    if not pins.is_file():
        raise BenchError(f"no cells/{cell}/pins.toml")
    try:
        return tomllib.loads(pins.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"cells/{cell}/pins.toml: {error}") from None


def signal_pins(cell):
    """(input, output, input's supply, output's supply) of a cell with one input and one output,
    from cells/CELL/pins.toml (a pin's supply is its related_power_pin, VDDL where it names none)."""
    entries = read_pins(cell).get("pin", {})
    inputs = [name for name, entry in entries.items() if entry["direction"] == "input"]
    outputs = [name for name, entry in entries.items() if entry["direction"] == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise BenchError(f"{cell}: these benches take a cell with one input and one output")
    inp, out = inputs[0], outputs[0]
    supplies = [entries[pin].get("related_power_pin", "VDDL") for pin in (inp, out)]
    for pin, supply in zip((inp, out), supplies):
        if supply not in SUPPLIES:
            raise BenchError(f"cells/{cell}/pins.toml: {pin}'s related_power_pin {supply!r} is none of {', '.join(SUPPLIES)}")
    return inp, out, *supplies


def port_map(text, names, order, subckt):
    """{cell port: [subckt ports]} from --ports (CELLPORT=SUBCKTPORT pairs, comma separated) over
    the default of each cell port on the subckt port of its own name. A cell port that the pairs
    name takes all the subckt ports they give it, in their order; only a supply may take more than
    one. Raises BenchError on a pair that is not CELLPORT=SUBCKTPORT, a cell port the cell lacks, a
    subckt port the subckt lacks, or a subckt port named twice."""
    given = {}
    for pair in (text or "").split(","):
        if not pair.strip():
            continue
        mine, sep, theirs = (part.strip() for part in pair.partition("="))
        if not sep or mine not in names or not re.fullmatch(r"[^\s=,]+", theirs):
            raise BenchError(f"--ports takes CELLPORT=SUBCKTPORT pairs of {', '.join(names)}; not {pair.strip()!r}")
        given.setdefault(mine, []).append(theirs)
    ports = {name: given.get(name, [name]) for name in names}
    lowered = [port.lower() for port in order]
    named = {}
    for mine, theirs in ports.items():
        if len(theirs) > 1 and mine not in SUPPLIES:
            raise BenchError(f"--ports: {mine} is a signal pin and takes one subckt port, not {' '.join(theirs)}")
        for port in theirs:
            if port.lower() not in lowered:
                raise BenchError(f"{subckt} has no port {port} (for {mine}); its ports are {' '.join(order)}")
            if port.lower() in named:
                raise BenchError(f"--ports: {subckt}'s port {port} is named for {named[port.lower()]} and again for {mine}")
            named[port.lower()] = mine
    return ports


def substrate_lines(node):
    """The substrate node of a netlist that names it in every subckt (the kit's sg13g2_io.spi: sub!,
    the kit's global substrate net, which the file itself does not declare .global, so that
    ngspice would leave one floating node in each instance) made global and held at VSS, 0 V."""
    if not re.fullmatch(r"[A-Za-z_][^\s=,()]*", node) or node.lower() in ("0", "gnd"):
        raise BenchError(f"--substrate takes one node name, not {node!r}")
    return [f".global {node}", f"v_substrate {node} 0 0"]


def setup(args):
    """The bench's Setup, or a UlcSetup for a cell whose pins.toml has a [select] table."""
    tables = ulc_tables(args.cell)
    if tables is None:
        inp, out, in_supply, out_supply = signal_pins(args.cell)
    under = "SIGNOFF_HEADER" in os.environ
    if under:
        if args.passive_models or args.substrate:
            raise BenchError("--passive-models and --substrate are for runs outside signoff; under signoff the "
                             "header is SIGNOFF_HEADER's")
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist, folder = Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]) / "huvox"
        volts = {"VDDL": float(os.environ["SIGNOFF_VDD"]), "VDDH": float(os.environ["SIGNOFF_VDDH"]), "VSS": 0.0}
        cload = os.environ.get("SIGNOFF_CLOAD", args.cload or "")
    else:
        corners = spice.corners()
        if args.corner not in corners:
            raise BenchError(f"no corner {args.corner!r}; there are {', '.join(corners)}")
        corner = corners[args.corner]
        lines = spice.model_lines(corner)
        if args.passive_models:
            lines += spice.passive_model_lines(corner)
        if args.substrate:
            lines += substrate_lines(args.substrate)
        header = "\n".join(lines) + "\n"
        netlist = Path(args.netlist or f"build/extracted/{args.cell}.spice")
        folder = Path(args.dir or f"build/bench/{args.bench}/{args.cell}/{corner.name}")
        volts = {"VDDL": corner.vddl, "VDDH": corner.vddh, "VSS": 0.0}
        cload = args.cload or ""
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    subckt = args.subckt or args.cell
    order = spice.subckt_ports(netlist.read_text(errors="replace"), subckt)
    if order is None:
        raise BenchError(f"{netlist} has no .subckt {subckt}")
    if tables is not None:
        ports = port_map(args.ports, [tables.inp, *tables.selects, tables.out, *SUPPLIES], order, subckt)
        return UlcSetup(args.cell, subckt, ports, order, volts, header, netlist, folder, cload, tables)
    ports = port_map(args.ports, [inp, out, *SUPPLIES], order, subckt)
    return Setup(args.cell, subckt, ports, order, inp, out, in_supply, out_supply, volts, header, netlist, folder,
                 cload)


def deck(s, title, source, lines_after, loads=None):
    """The cell between DC supplies, its input driven by `source`, its output loaded."""
    node = {port.lower(): mine.lower() for mine, theirs in s.ports.items() for port in theirs}
    lines = spice.dut_lines(f"{title}: huvox.benches", s.header, s.netlist, s.volts,
                            [node.get(port.lower(), f"nc_{port.lower()}") for port in s.order], s.subckt)
    lines.append(f"v_{s.inp.lower()} {s.inp.lower()} 0 {source}")
    lines.append(f"c_load {s.out.lower()} 0 {loads or s.cload or VIN_LOAD}")
    return "\n".join(lines + [".control", "set wr_singlescale", *lines_after, "quit", ".endc", ".end"]) + "\n"


def ramp_ns():
    return spice.ramp_ns(SLEW_NS)


def run_waves(s, stem, source, stop_ns, points, load=None, floats=None):
    """One transient; `floats` names the deck's nodes that may float by design, each with its reason."""
    probes = [f"v({s.inp.lower()})", f"v({s.out.lower()})", "i(v_vddl)", "i(v_vddh)", f"i(v_{s.inp.lower()})"]
    step = stop_ns / points
    out = f"{stem}.txt"
    text = deck(s, f"{s.cell} {stem}", source, [f"tran {step:.6g}n {stop_ns:.6g}n 0 {step:.6g}n",
                                                 f"wrdata {out} {' '.join(probes)}"], load)
    log = spice.run(text, s.folder, stem, outputs=[out], floats=floats)
    if spice.fell_back(log):
        FELL_BACK.append(f"{stem}: " + ", ".join(f"{node} ({floats.get(node) or floats[spice.ANY_NODE]})"
                                                 for node in sorted(spice.singular_nodes(log))))
    waves = measure.read_wrdata(s.folder / out, probes)
    check_end(waves, stop_ns, stem)
    return waves, probes


def check_end(waves, stop_ns, stem):
    if waves["time"][-1] < stop_ns * 1e-9 * (1 - END_SHARE):
        raise BenchError(f"{stem}: the run ended at {waves['time'][-1]:.6g} s, short of {stop_ns} ns")


def pulse_pwl(level, start_ns, hold_ns):
    """Low until start, a ramp up centred on start, high for hold, a ramp down centred on start + hold."""
    half = ramp_ns() / 2
    rise, fall = start_ns, start_ns + hold_ns
    return (f"pwl(0 0 {rise - half:.6g}n 0 {rise + half:.6g}n {level:g} {fall - half:.6g}n {level:g} "
            f"{fall + half:.6g}n 0)"), rise, fall


def settled(waves, probe, at_ns):
    """The mean of the probe over the nanosecond before at_ns."""
    t = waves["time"]
    inside = (t >= (at_ns - 1.0) * 1e-9) & (t <= at_ns * 1e-9)
    if inside.sum() < SETTLED_POINTS:
        raise BenchError(f"fewer than {SETTLED_POINTS} points in the nanosecond before {at_ns} ns")
    return float(np.mean(waves[probe][inside]))


def loads(s):
    """One rise and fall of the input at the load. td_ns is the worse of tdr_ns and tdf_ns, each
    from the input's 50 % to the output's 50 % of its own supply; level_err_pct the worse settled
    distance from a rail; e_toggle_fj the supplies' energy over both edges less their leakage."""
    if not s.cload:
        raise BenchError("loads needs a load: SIGNOFF_CLOAD from the row's at, or --cload")
    high_in, high_out = s.high(s.inp), s.high(s.out)
    source, rise, fall = pulse_pwl(high_in, 1.0 + ramp_ns(), HOLD_NS)
    stop = fall + HOLD_NS
    waves, probes = run_waves(s, "loads", source, stop, POINTS)
    t, v_in, v_out = waves["time"], waves[probes[0]], waves[probes[1]]
    ns = 1e-9
    split = (fall - ramp_ns() / 2 - 0.01) * ns
    tdr = edge_delay(t, v_in, v_out, high_in / 2, high_out / 2, "rise", 0, split)
    tdf = edge_delay(t, v_in, v_out, high_in / 2, high_out / 2, "fall", split, stop * ns)
    y_high, y_low = settled(waves, probes[1], split / ns), settled(waves, probes[1], stop - 0.01)
    err = level_error(y_high, y_low, high_out)
    energy = toggle_energy(waves, s.volts, rise, fall, stop)
    return {"td_ns": measure.worst({"rise": tdr, "fall": tdf})[1] / ns, "tdr_ns": tdr / ns, "tdf_ns": tdf / ns, "level_err_pct": err,
            "y_high_v": y_high, "y_low_v": y_low, "e_toggle_fj": energy / 1e-15}


def toggle_energy(waves, volts, rise, fall, stop):
    """The energy (J) that VDDL and VDDH deliver over one input pulse (rise, fall and stop in ns),
    leakage excluded; the one-input and the ULC loads benches share it, so their figures compare."""
    ns = 1e-9
    t = waves["time"]
    split = (fall - ramp_ns() / 2 - 0.01) * ns
    energy = 0.0
    for supply, probe in (("VDDL", "i(v_vddl)"), ("VDDH", "i(v_vddh)")):
        # each half less its own standing current: the leakage of the state it ends in
        energy -= volts[supply] * (measure.charge(t, waves[probe], (rise - ramp_ns()) * ns, split)
                                   + measure.charge(t, waves[probe], split, (stop - 0.01) * ns))
    return energy


def edge_delay(t, v_in, v_out, in_level, out_level, edge, start, stop):
    """Input crossing to output crossing of one edge inside [start, stop] (s).

    The output must not cross its level before the input crosses, and must cross after it."""
    t_in = measure.crossing(t, v_in, in_level, edge, start, stop)
    try:
        t_out = measure.crossing_after(t, v_out, out_level, edge, start, t_in, stop, f"the input's {edge}")
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    return t_out - t_in


def level_error(y_high, y_low, high):
    """The worse distance of a settled high from the supply and of a settled low from VSS, in % of
    the supply; a level beyond its rail counts as far as one short of it."""
    return measure.worst({"high": abs(high - y_high), "low": abs(y_low)})[1] / high * 100


def rail_error(level, high):
    """A settled level's distance from the nearer rail, in % of the supply."""
    return min(abs(level), abs(high - level)) / high * 100


def converts(y_high, y_low, high):
    """Whether a settled high and low each lie within LEVEL_PCT of their own rail, on either side."""
    return abs(high - y_high) <= LEVEL_PCT / 100 * high and abs(y_low) <= LEVEL_PCT / 100 * high


def amplitudes(top):
    """0.1 V steps up to the supply, the supply itself the last step."""
    steps = [round(0.1 * k, 3) for k in range(1, int(math.floor(top * 10 + 1e-9)) + 1)]
    if abs(steps[-1] - top) > 1e-6:
        steps.append(round(top, 4))
    return steps


def convert_from(steps, converts):
    """The lowest amplitude from which every higher step converts, or nan."""
    lowest = math.nan
    for amplitude, ok in sorted(zip(steps, converts), reverse=True):
        if not ok:
            break
        lowest = amplitude
    return lowest


def vin(s):
    """A pulse at each input amplitude from 0.1 V in 0.1 V steps to the input's supply.
    min_convert_v is the lowest amplitude from which every higher step converts, nan when the
    top step does not."""
    high_out = s.high(s.out)
    steps = amplitudes(s.high(s.inp))
    half, period = ramp_ns() / 2, 2 * VIN_HOLD_NS
    points, marks = ["0 0"], []
    for k, amplitude in enumerate(steps):
        rise = 1.0 + half + k * period
        fall = rise + VIN_HOLD_NS
        points += [f"{rise - half:.6g}n 0", f"{rise + half:.6g}n {amplitude:g}", f"{fall - half:.6g}n {amplitude:g}",
                   f"{fall + half:.6g}n 0"]
        marks.append((fall - half - 0.01, fall + VIN_HOLD_NS - half - 0.01))
    stop = marks[-1][1] + half + 0.02
    waves, probes = run_waves(s, "vin", f"pwl({' '.join(points)})", stop, VIN_POINTS_PER_STEP * len(steps),
                              VIN_LOAD)
    errors, converted = [], []
    for amplitude, (high_at, low_at) in zip(steps, marks):
        y_high, y_low = settled(waves, probes[1], high_at), settled(waves, probes[1], low_at)
        errors += [rail_error(level, high_out) for level in (y_high, y_low)]
        converted.append(converts(y_high, y_low, high_out))
    figures = {"level_err_pct": measure.worst(dict(enumerate(errors)))[1], "min_convert_v": convert_from(steps, converted),
               "vin_steps": len(steps)}
    if math.isnan(figures["min_convert_v"]):
        UNDECIDED.append(f"the top step ({steps[-1]:g} V) does not convert")
    return figures


def static(s):
    """Supply currents with the input settled low, high and low again, each after a transient
    edge so that every node has a history; iddq_ua is the largest."""
    high_in = s.high(s.inp)
    source, rise, fall = pulse_pwl(high_in, STATIC_NS, STATIC_NS)
    stop = fall + STATIC_NS
    # a floating gate is judged here by the current it lets through (design review R3), so this
    # bench measures from ngspice's fallback start; loads, vin and stress refuse that start
    waves, probes = run_waves(s, "static", source, stop, POINTS, floats={spice.ANY_NODE: STATIC_FLOATS})
    figures = {}
    for state, at in (("lo0", rise - ramp_ns()), ("hi", fall - ramp_ns()), ("lo", stop - 0.01)):
        for supply, probe in (("vddl", "i(v_vddl)"), ("vddh", "i(v_vddh)")):
            figures[f"iddq_{supply}_{state}_ua"] = -settled(waves, probe, at) / 1e-6
    figures["iddq_ua"] = measure.worst({name: abs(value) for name, value in figures.items()})[1]
    # The input source's own current, for comparing with Liberty's leakage, which counts all sources.
    for state, at in (("lo", stop - 0.01), ("hi", fall - ramp_ns())):
        figures[f"iin_{state}_ua"] = -settled(waves, f"i(v_{s.inp.lower()})", at) / 1e-6
    return figures


def stress(s):
    """huvox.overvoltage through the input states low, high, low, with the fastest Liberty slew."""
    header = s.folder / "header.spice"
    s.folder.mkdir(parents=True, exist_ok=True)
    header.write_text(s.header)
    pin = s.port(s.inp)
    args = [sys.executable, "-m", "huvox.overvoltage", "--netlist", str(s.netlist), "--cell", s.subckt,
            "--header", str(header), "--inputs", pin, "--vectors", f"{pin}=0", f"{pin}=1", f"{pin}=0",
            "--level", f"{pin}={s.high(s.inp):g}",
            # every subckt port of each supply is held at the supply's voltage
            *(item for name, volts in s.volts.items() for port in s.ports[name]
              for item in ("--supply", f"{port}={volts:g}")),
            "--hold-ns", f"{HOLD_NS:g}", "--slew-ps", f"{STRESS_RAMP_PS:g}", "--workdir", str(s.folder / "stress")]
    done = subprocess.run(args, cwd=REPO, capture_output=True, text=True, env=spice.environment())
    sys.stdout.write(done.stdout)
    if done.returncode:
        raise BenchError(f"huvox.overvoltage exited {done.returncode}: {done.stderr.strip()}")
    return {}


# universal level converters

ULC_MODES = ("up", "down")
BLOCK = "block"
START_NS = 5.0
ENTRY_NS = 10.0
LOADS_STEPS_PER_NS = 200
STEPS_PER_NS = 100
SETTLED_STEPS_PER_NS = 20
SELECT_HOLD_NS = 20.0
STRESS_LOAD = "200f"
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

UNDECIDED = []  # why a figure is nan; the bench prints its figures, then exits non-zero
NOTES = []  # comment lines printed after the figures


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
    for name, given in (("mode", mode_tables), ("driver", driver_tables)):
        extra = sorted(set(given) - set(ULC_MODES))
        if extra:
            fail(f"[{name}.{extra[0]}] is none of {', '.join(ULC_MODES)}")
    modes, drivers = {}, {}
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
    return Ulc(inp, out, selects, supply, dict(select), modes, drivers)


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


def ulc_deck(u, title, sources, load, lines_after, netlist=None):
    """The cell with VDDL, VDDH and VSS on DC sources unless `sources` drives them, every
    driven pin on a source of its own, VOUT loaded."""
    node = {port.lower(): mine.lower() for mine, theirs in u.ports.items() for port in theirs}
    volts = {name: value for name, value in u.volts.items() if name not in sources}
    lines = spice.dut_lines(f"{title}: huvox.benches", u.header, netlist or u.netlist, volts,
                            [node.get(port.lower(), f"nc_{port.lower()}") for port in u.order], u.subckt)
    lines += [f"v_{pin.lower()} {pin.lower()} 0 {text}" for pin, text in sources.items()]
    lines.append(f"c_load {u.tables.out.lower()} 0 {load}")
    return "\n".join(lines + [".control", "set wr_singlescale", *lines_after, "quit", ".endc", ".end"]) + "\n"


def ulc_probes(u):
    return [f"v({u.tables.inp.lower()})", f"v({u.tables.out.lower()})", "i(v_vddl)", "i(v_vddh)"]


def ulc_run(u, stem, sources, stop_ns, steps_per_ns, probes, load, floats=None, netlist=None):
    """One transient in a folder of its own, u.folder/stem."""
    step = 1.0 / steps_per_ns
    out = f"{stem}.txt"
    folder = u.folder / stem
    text = ulc_deck(u, f"{u.cell} {stem}", sources, load, [f"tran {step:.6g}n {stop_ns:.6g}n 0 {step:.6g}n",
                                                            f"wrdata {out} {' '.join(probes)}"], netlist)
    log = spice.run(text, folder, stem, outputs=[out], floats=floats)
    if spice.fell_back(log):
        FELL_BACK.append(f"{stem}: " + ", ".join(f"{node} ({floats.get(node) or floats[spice.ANY_NODE]})"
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
    """td_ns, each mode's worse edge and every edge, from {mode: {"rise": s, "fall": s}}."""
    worse = {mode: measure.worst(pair)[1] for mode, pair in edges.items()}
    figures = {"td_ns": measure.worst(worse)[1] / 1e-9}
    figures.update({f"td_{mode}_ns": value / 1e-9 for mode, value in worse.items()})
    for mode, pair in edges.items():
        figures.update({f"td{edge[0]}_{mode}_ns": pair[edge] / 1e-9 for edge in ("rise", "fall")})
    return figures


def pulse_figures(name, waves, probes, high_in, high_out, rise, fall, stop):
    """The edges {"rise": s, "fall": s} of one VIN pulse (rise, fall, stop in ns), or None with a
    note on `name` when the output makes no edge through half its supply or crosses before the
    input; and VOUT settled high and low."""
    ns = 1e-9
    t, v_in, v_out = waves["time"], waves[probes[0]], waves[probes[1]]
    split = (fall - ramp_ns() / 2 - 0.01) * ns
    try:
        edges = {"rise": edge_delay(t, v_in, v_out, high_in / 2, high_out / 2, "rise", (rise - ramp_ns()) * ns, split),
                 "fall": edge_delay(t, v_in, v_out, high_in / 2, high_out / 2, "fall", split, stop * ns)}
    except BenchError as error:
        NOTES.append(f"{name}: no delay: {error}")
        edges = None
    return edges, settled(waves, probes[1], split / ns), settled(waves, probes[1], stop - 0.01)


def ulc_loads(u):
    """A pulse of VIN at the load in up and in down mode, one run each. Td_up runs from VIN's
    50 % of VDDL to VOUT's 50 % of VDDH, Td_down from 50 % of VDDH to 50 % of VDDL; td_ns is
    the worst edge of both modes, level_err_pct the worst settled level of both. Where a mode's
    output makes no edge through half its supply, no td figure is printed (its rows then have no
    value and fail) and the levels still are, so a cell stuck at the wrong rail fails its level row.
    e_toggle_up_fj and e_toggle_down_fj are each mode's e_toggle_fj, as the one-input loads bench's."""
    if not u.cload:
        raise BenchError("loads needs a load: SIGNOFF_CLOAD from the row's at, or --cload")
    inp = u.tables.inp
    edges, errors, levels, energies = {}, {}, {}, {}
    for mode in ULC_MODES:
        high_in, high_out = u.levels(mode)
        schedule = start(u)
        rise = enter(u, schedule, u.tables.key(mode)) + 1.0
        fall, stop = rise + HOLD_NS, rise + 2 * HOLD_NS
        schedule.set(rise, {inp: high_in})
        schedule.set(fall, {inp: 0.0})
        probes = ulc_probes(u)
        waves = ulc_run(u, f"loads_{mode}", schedule.sources(), stop, LOADS_STEPS_PER_NS, probes, u.cload)
        edges[mode], levels[f"y_high_{mode}_v"], levels[f"y_low_{mode}_v"] = pulse_figures(
            f"{mode} mode", waves, probes, high_in, high_out, rise, fall, stop)
        errors[mode] = level_error(levels[f"y_high_{mode}_v"], levels[f"y_low_{mode}_v"], high_out)
        energies[f"e_toggle_{mode}_fj"] = toggle_energy(waves, u.volts, rise, fall, stop) / 1e-15
    delays = delay_figures(edges) if all(edges.values()) else {}
    return {**delays, "level_err_pct": measure.worst(errors)[1],
            **{f"level_err_{mode}_pct": value for mode, value in errors.items()}, **levels, **energies}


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
            UNDECIDED.append(f"in {mode} mode the top step ({steps[-1]:g} V) does not convert")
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


def overvoltage_run(u, name, vectors, hold_ns, slew_ps, header, netlist=None):
    """huvox.overvoltage through `vectors` ({cell pin: volts} each) with STRESS_LOAD on VOUT, in
    u.folder/stress/name; a supply that the vectors drive is an input there. Returns its figures
    and its comment line."""
    pins = list(vectors[0])
    inputs = [port for pin in pins for port in u.ports[pin]]
    given = [",".join(f"{port}={state[pin]:g}v" for pin in pins for port in u.ports[pin]) for state in vectors]
    # every input takes a level, since the check's default is a VDDL supply that may be driven here
    levels = [f"{port}={max(state[pin] for state in vectors):g}" for pin in pins for port in u.ports[pin]]
    args = [sys.executable, "-m", "huvox.overvoltage", "--netlist", str(netlist or u.netlist), "--cell", u.subckt,
            "--header", str(header), "--inputs", *inputs, "--vectors", *given,
            *(item for level in levels for item in ("--level", level)),
            *(item for supply, volts in u.volts.items() if supply not in pins for port in u.ports[supply]
              for item in ("--supply", f"{port}={volts:g}")),
            "--load", f"{u.ports[u.tables.out][0]}={STRESS_LOAD}", "--hold-ns", f"{hold_ns:g}", "--slew-ps", f"{slew_ps:g}",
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
    """huvox.overvoltage with STRESS_LOAD on VOUT through stress_runs at the fastest Liberty slew,
    and through ramp_runs with SUPPLY_RAMP_NS ramps on every pin, plain and with the enable latches
    leaning each way; lv_max_v and lv_settled_v are the worst of all runs."""
    u.folder.mkdir(parents=True, exist_ok=True)
    header = u.folder / "header.spice"
    header.write_text(u.header)
    results = {name: overvoltage_run(u, name, vectors, HOLD_NS, STRESS_RAMP_PS, header)
               for name, vectors in stress_runs(u).items()}
    for name, vectors in ramp_runs(u).items():
        for lean in (None, *LEANS):
            run = name if lean is None else f"{name}_lean_{lean}"
            netlist = None if lean is None else lean_netlist(u, lean, u.folder / "stress" / run / f"{u.subckt}_lean_{lean}.spice")
            results[run] = overvoltage_run(u, run, vectors, RAMP_HOLD_NS, SUPPLY_RAMP_NS * 1e3, header, netlist)
    for name, (figures, comment) in results.items():
        NOTES.append(f"stress {name}: lv_max_v {figures['lv_max_v']:.4f}, lv_settled_v {figures['lv_settled_v']:.4f}; {comment}")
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


# bench: (the one-input cells' function, the ULC's)
BENCHES = {"loads": (loads, ulc_loads), "vin": (vin, ulc_vin), "static": (static, ulc_static),
           "stress": (stress, ulc_stress), "modes": (None, ulc_modes), "power": (None, ulc_power)}


def read_figures(text):
    """{name: value} of the `name = value` lines a bench printed; '#' lines are comments."""
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()
            if " = " in line and not line.startswith("#")}


def outside_signoff():
    """The environment for a bench run outside signoff: without signoff's SIGNOFF_* settings."""
    return {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--cload")
    parser.add_argument("--subckt", help="the subckt to simulate, if not the cell's own")
    parser.add_argument("--ports", help="CELLPORT=SUBCKTPORT pairs, comma separated; a supply may take several "
                                        "subckt ports, a signal pin one; others are left on nodes of their own")
    parser.add_argument("--passive-models", action="store_true",
                        help="add the kit's resistor and diode sections at the corner to the header (outside signoff)")
    parser.add_argument("--substrate", help="a node to make .global and hold at VSS (outside signoff), e.g. sub!")
    args = parser.parse_args(argv)
    try:
        bench_setup = setup(args)
        bench = BENCHES[args.bench][isinstance(bench_setup, UlcSetup)]
        if bench is None:
            raise BenchError(f"{args.bench} is a bench of the cells with a [select] table in pins.toml")
        figures = bench(bench_setup)
    except (BenchError, measure.MeasureError, spice.SpiceError, KeyError, ValueError) as error:
        print(f"benches: {args.bench} on {args.cell}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.bench != "stress":
        print(f"op_fallback = {int(bool(FELL_BACK))}")
        for line in FELL_BACK:
            print(f"# {line}: no DC operating point; ngspice started from its transient fallback")
    for line in NOTES:
        print(f"# {line}")
    undecided = [name for name, value in figures.items() if math.isnan(value)]
    if undecided or UNDECIDED:
        print(f"benches: {args.bench} on {args.cell}: {', '.join(undecided) or 'a figure'} undecided: "
              f"{'; '.join(UNDECIDED) or 'nan'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
