"""The converter benches (huvox architecture, section 9), run by signoff as `command` benches
on the extracted netlist at every corner, or on their own, outside signoff.

Under signoff, each [[bench]] calls

    .venv/bin/python -m huvox.benches BENCH --cell CELL

and signoff's environment gives the rest: SIGNOFF_NETLIST (the cell's extracted netlist),
SIGNOFF_HEADER (the kit's models, temperature, seed and parameters), SIGNOFF_DIR (the run
folder), SIGNOFF_VDD (VDDL), SIGNOFF_VDDH and, for `loads`, SIGNOFF_CLOAD. Outside signoff, give
--corner, --netlist, --dir and --cload instead; --subckt and --ports run the same bench on
another cell with other port names (the kit comparison), whose pins are those of --cell, and
--passive-models adds the kit's resistor and diode sections at the corner (huvox.spice's
passive_model_lines) to the MOS header, for a netlist such as the kit's sg13g2_io.spi that holds
rppd resistors and antenna diodes, and --substrate NODE makes NODE .global and holds it at VSS
(the kit's substrate net sub!, which sg13g2_io.spi names in its subckts without a .global, so
that ngspice would leave it floating in each instance). --ports takes CELLPORT=SUBCKTPORT
pairs, comma separated; a supply may name more than one subckt port (VSS=vss,VSS=iovss), and
each is wired to that supply in the deck and held at its voltage by the stress bench; a signal
pin names one. A subckt port that no pair names and that is not a cell port's own name is left
on a node of its own, nc_PORT.

The cell's signal pins and the supply each swings to come from cells/CELL/pins.toml: one
input (its domain's supply is its high level) and one output (levels judged against its
domain's rails). Every bench prints `name = value` lines and exits non-zero, printing no
figure, when ngspice fails or a measurement cannot be made. Where ngspice finds no DC
operating point but by its transient fallback (a node with no DC path, such as a floating
gate), the run goes on from that start and the bench prints op_fallback = 1.

- loads: one transient at the load CLOAD; the input rises and falls with a straight ramp
  whose 20-80 % time is SLEW_NS (a grid slew of the Liberty tables), each edge followed by
  HOLD_NS. td_ns is the worse of tdr_ns and tdf_ns (input 50 % to output 50 % of the
  output's domain); level_err_pct the worse of the output's settled distance from its rails
  at the end of each half, as a share of the output supply; e_toggle_fj the energy that the
  supplies deliver over one rise and one fall, less their standing (leakage) currents.
- vin: the input's high level swept from 0.1 V in 0.1 V steps to its domain's supply (the
  supply itself the last step), a pulse each; level_err_pct is the worst settled distance
  of the output from its nearer rail over all steps; min_convert_v is the lowest amplitude
  from which every higher step converts (output within 10 % of both rails, following the
  input), nan when the top step does not convert.
- static: the input held low, then high, each for STATIC_NS after a transient edge, so that
  every node has a history (a floating gate keeps what the edges left on it); iddq_ua is
  the largest current drawn from VDDL or VDDH, averaged over the last nanosecond of each
  state; iddq_* name each supply and state, iin_* the input source's own current.
- stress: huvox.overvoltage through the input states low, high, low, with the fastest
  edge the Liberty tables allow (lv_max_v, lv_settled_v).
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


FELL_BACK = []  # runs whose operating point ngspice found only by its transient fallback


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


def signal_pins(cell):
    """(input, output, input's supply, output's supply) of a cell with one input and one output,
    from cells/CELL/pins.toml (a pin's supply is its related_power_pin, VDDL where it names none)."""
    pins = REPO / "cells" / cell / "pins.toml"
    if not pins.is_file():
        raise BenchError(f"no cells/{cell}/pins.toml")
    entries = tomllib.loads(pins.read_text()).get("pin", {})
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


def run_waves(s, stem, source, stop_ns, points, load=None):
    probes = [f"v({s.inp.lower()})", f"v({s.out.lower()})", "i(v_vddl)", "i(v_vddh)", f"i(v_{s.inp.lower()})"]
    step = stop_ns / points
    text = deck(s, f"{s.cell} {stem}", source, [f"tran {step:.6g}n {stop_ns:.6g}n 0 {step:.6g}n",
                                                 f"wrdata {stem}.txt {' '.join(probes)}"], load)
    log = spice.run(text, s.folder, stem, fallback=True)
    if spice.fell_back(log):
        FELL_BACK.append(stem)
    waves = measure.read_wrdata(s.folder / f"{stem}.txt", probes)
    if waves["time"][-1] < stop_ns * 1e-9 * 0.9999:
        raise BenchError(f"{stem}: the run ended at {waves['time'][-1]:.4g} s, short of {stop_ns} ns")
    return waves, probes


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
    if inside.sum() < 3:
        raise BenchError(f"fewer than 3 points in the nanosecond before {at_ns} ns")
    return float(np.mean(waves[probe][inside]))


def loads(s):
    if not s.cload:
        raise BenchError("loads needs a load: SIGNOFF_CLOAD from the row's at, or --cload")
    high_in, high_out = s.high(s.inp), s.high(s.out)
    source, rise, fall = pulse_pwl(high_in, 1.0 + ramp_ns(), HOLD_NS)
    stop = fall + HOLD_NS
    waves, probes = run_waves(s, "loads", source, stop, POINTS)
    t, v_in, v_out = waves["time"], waves[probes[0]], waves[probes[1]]
    ns = 1e-9
    split = (fall - ramp_ns() / 2 - 0.01) * ns
    t_rise = measure.crossing(t, v_in, high_in / 2, "rise", 0, split)
    t_fall = measure.crossing(t, v_in, high_in / 2, "fall", split, stop * ns)
    tdr = measure.crossing(t, v_out, high_out / 2, "rise", 0, split) - t_rise
    tdf = measure.crossing(t, v_out, high_out / 2, "fall", split, stop * ns) - t_fall
    y_high, y_low = settled(waves, probes[1], split / ns), settled(waves, probes[1], stop - 0.01)
    err = level_error(y_high, y_low, high_out)
    energy = 0.0
    for supply, probe in (("VDDL", "i(v_vddl)"), ("VDDH", "i(v_vddh)")):
        # each half less its own standing current: the leakage of the state it ends in
        energy -= s.volts[supply] * (measure.charge(t, waves[probe], (rise - ramp_ns()) * ns, split)
                                     + measure.charge(t, waves[probe], split, (stop - 0.01) * ns))
    return {"td_ns": measure.worst({"rise": tdr, "fall": tdf})[1] / ns, "tdr_ns": tdr / ns, "tdf_ns": tdf / ns, "level_err_pct": err,
            "y_high_v": y_high, "y_low_v": y_low, "e_toggle_fj": energy / 1e-15}


def level_error(y_high, y_low, high):
    """The worse of a settled high's distance below the supply and a settled low's above VSS, in % of it."""
    return measure.worst({"high": high - y_high, "low": y_low})[1] / high * 100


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
    errors, converts = [], []
    for amplitude, (high_at, low_at) in zip(steps, marks):
        y_high, y_low = settled(waves, probes[1], high_at), settled(waves, probes[1], low_at)
        errors += [min(level, high_out - level) / high_out * 100 for level in (y_high, y_low)]
        converts.append(y_high >= (1 - LEVEL_PCT / 100) * high_out and y_low <= LEVEL_PCT / 100 * high_out)
    figures = {"level_err_pct": measure.worst(dict(enumerate(errors)))[1], "min_convert_v": convert_from(steps, converts), "vin_steps": len(steps)}
    return figures


def static(s):
    high_in = s.high(s.inp)
    source, rise, fall = pulse_pwl(high_in, STATIC_NS, STATIC_NS)
    stop = fall + STATIC_NS
    waves, probes = run_waves(s, "static", source, stop, POINTS)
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


BENCHES = {"loads": loads, "vin": vin, "static": static, "stress": stress}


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
    parser.add_argument("--subckt")
    parser.add_argument("--ports")
    parser.add_argument("--passive-models", action="store_true",
                        help="add the kit's resistor and diode sections at the corner to the header (outside signoff)")
    parser.add_argument("--substrate", help="a node to make .global and hold at VSS (outside signoff), e.g. sub!")
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](setup(args))
    except (BenchError, measure.MeasureError, spice.SpiceError, KeyError, ValueError) as error:
        print(f"benches: {args.bench} on {args.cell}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.bench != "stress":
        # 1 where ngspice found no operating point but by its transient fallback: a node with no DC
        # path (a floating gate), whose start the fallback's ramp chose.
        print(f"op_fallback = {int(bool(FELL_BACK))}")
        if FELL_BACK:
            print(f"# {', '.join(FELL_BACK)}: no DC operating point; ngspice started from its transient fallback")
    return 0


if __name__ == "__main__":
    sys.exit(main())
