"""Converter testbenches, run by signoff as command benches on the extracted netlist at every corner.

Each bench drives the cell's one input (cells/CELL/pins.toml names it and the supply each pin
swings to) and prints `name = value` lines. A level beyond a rail counts as far from it as one
short of it. A bench that cannot make its measurement exits non-zero and prints no figure. An
output that crosses before its input is such a case, and so is an operating point that ngspice
finds only by its transient fallback, unless the bench names the node that floats by design.
The static bench is the exception to the last rule. A floating gate is judged there by the
current it draws, so it measures from the fallback's start and prints op_fallback = 1. A cell
whose pins.toml has a [select] table takes the benches of huvox.ulc_benches under the same
command; those give the ULC's latches a `.nodeset`, for the reason huvox.ulc_benches gives.

Under signoff the netlist, header, run folder, supplies and load come from its SIGNOFF_*
environment. Outside it, --corner, --netlist, --dir and --cload give them, and --subckt and
--ports run the same bench on another cell (the kit comparison). A ULC's loads bench also drives
VIN through hu_lsup_1, which signoff's netlist holds and --driver-netlist gives outside it.
"""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from huvox import measure, spice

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
UNDECIDED = []  # why a figure is nan; the bench prints its figures, then exits non-zero
NOTES = []  # comment lines printed after the figures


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
    from huvox import ulc_benches

    tables = ulc_benches.ulc_tables(args.cell)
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
        limits = getattr(args, "limits", None) or spice.LIMITS
        corners = spice.corners(limits)
        if args.corner not in corners:
            raise BenchError(f"no corner {args.corner!r} in {limits}; there are {', '.join(corners)}")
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
        # under signoff, its netlist holds the up-converter unless --driver-netlist gives another
        drivers = getattr(args, "driver_netlist", None)
        if not drivers and not under:
            drivers = f"build/extracted/{ulc_benches.UP_CONVERTER_CELL}.spice"
        drivers = Path(drivers) if drivers else None
        return ulc_benches.UlcSetup(args.cell, subckt, ports, order, volts, header, netlist, folder, cload, tables,
                                    getattr(args, "drive", None) or "all", drivers)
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


BENCH_NAMES = ("loads", "vin", "static", "stress", "modes", "power")


def bench_table():
    """{bench: (the one-input cells' function, the ULC's)}."""
    from huvox import ulc_benches

    return {"loads": (loads, ulc_benches.ulc_loads), "vin": (vin, ulc_benches.ulc_vin),
            "static": (static, ulc_benches.ulc_static), "stress": (stress, ulc_benches.ulc_stress),
            "modes": (None, ulc_benches.ulc_modes), "power": (None, ulc_benches.ulc_power)}


def read_figures(text):
    """{name: value} of the `name = value` lines a bench printed; '#' lines are comments."""
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()
            if " = " in line and not line.startswith("#")}


def outside_signoff():
    """The environment for a bench run outside signoff: without signoff's SIGNOFF_* settings."""
    return {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("bench", choices=sorted(BENCH_NAMES))
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", help="the limits file whose [[corner]] --corner names (default: the specification's)")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--cload")
    parser.add_argument("--subckt", help="the subckt to simulate, if not the cell's own")
    parser.add_argument("--ports", help="CELLPORT=SUBCKTPORT pairs, comma separated; a supply may take several "
                                        "subckt ports, a signal pin one; others are left on nodes of their own")
    parser.add_argument("--passive-models", action="store_true",
                        help="add the kit's resistor and diode sections at the corner to the header (outside signoff)")
    parser.add_argument("--substrate", help="a node to make .global and hold at VSS (outside signoff), e.g. sub!")
    parser.add_argument("--drive", choices=["all", "ramp"], default="all",
                        help="a ULC's loads bench: VIN from a straight ramp and the library's cells (all), or the ramp alone")
    parser.add_argument("--driver-netlist", help="a ULC's loads bench: the netlist that holds hu_lsup_1 where --netlist "
                                                 "has none (default outside signoff: build/extracted/hu_lsup_1.spice)")
    args = parser.parse_args(argv)
    try:
        bench_setup = setup(args)
        from huvox import ulc_benches

        bench = bench_table()[args.bench][isinstance(bench_setup, ulc_benches.UlcSetup)]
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
    # the imported module's main, since huvox.ulc_benches fills that module's NOTES and UNDECIDED
    from huvox import benches as imported

    sys.exit(imported.main())
