"""Characterise huvox cells into NLDM Liberty (huvox architecture, section 7).

Usage, from the repo root, with the project's venv:

    .venv/bin/python -m huvox.characterise --corner tt --out build/views/lib/huvox_tt.lib \
        [--cells hu_tap hu_lsup_1] [--netlists build/extracted] [--lefs build/views/lef] [--jobs N]

What it simulates: `build/extracted/CELL.spice`, the netlist that `signoff extract` writes
(the very one that signoff's models checks simulate again), with the kit's MOS models at the
corner's process, VDDL, VDDH and temperature, read from the specification's [[corner]]
entries. What each cell is (its signal pins, the supply each swings to, its function) comes
from `cells/CELL/pins.toml`; its area from its LEF's SIZE.

For a cell with one input and one output (the level converters, inverters and buffers):
- one transient per grid point, 5 input slews x 5 loads: the input makes a straight ramp up,
  then down, each centred on its 50 % time, with 20-80 % taking the slew (the driver that
  signoff re-simulates with when the library states no driver waveform); the output's delay
  from the input's 50 % to its own first 50 % after it, and that edge's 20-80 % transition,
  each of the output's related supply; a run whose output crosses its 50 % before the input
  does, or does not settle within 2 % of its rail, fails;
- internal energy of each output edge and each supply (`internal_power` with
  `related_pg_pin`): the energy the supply delivers over the edge, less its standing current,
  less the load's C*V^2 on the rising output's own supply;
- input capacitance: the input source's charge over its swing, rising and falling, at the
  second slew and the lightest load;
- leakage: the DC power of all sources with the input held low and high, at default gmin.
A cell with supply pins only (hu_tap) gets its area, pg_pins and its DC leakage.

One ngspice process per grid point, a fixed number of workers (the core count), one thread
each, a fixed seed, time steps fixed by count (POINTS per run). Any failed run, missing
crossing, unsettled output or unreadable file stops the whole run with its reason; nothing
is written then.
"""

import argparse
import concurrent.futures
import dataclasses
import os
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from huvox import liberty, measure, spice
from huvox.liberty import Group

REPO = Path(__file__).resolve().parent.parent
SLEWS_NS = (0.0186, 0.0966, 0.3294, 0.6408, 1.263)  # a subset of the kit's own stdcell index
LOADS_PF = (0.002, 0.01, 0.045, 0.09, 0.2)  # holds the specification's 10, 45, 90 and 200 fF
POINTS = 4000  # time steps in each transient: tran stop/POINTS, with the same max step
DELAY_PCT = 50
SLEW_LOW_PCT, SLEW_HIGH_PCT = spice.SLEW_LOW_PCT, spice.SLEW_HIGH_PCT
SETTLED = 0.02  # an output within 2 % of its rail's swing is settled
CAP_POINT = (1, 0)  # (slew index, load index) of the input-capacitance runs


class CharacteriseError(Exception):
    """A reason to stop; nothing is written."""


@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    related_power: str = "VDDL"
    function: str = ""


@dataclasses.dataclass
class Cell:
    name: str
    pins: dict
    area: float
    ports: list
    level_shifter_type: str = ""
    tap: bool = False
    three_state: str = ""

    @property
    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]


def lef_area(path, name):
    text = Path(path).read_text() if Path(path).is_file() else ""
    found = re.search(rf"(?s)MACRO {re.escape(name)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not found:
        raise CharacteriseError(f"{path}: no MACRO {name} with a SIZE")
    return round(float(found[1]) * float(found[2]), 4)


def read_cell(name, netlist, lefs):
    path = REPO / "cells" / name / "pins.toml"
    if not path.is_file():
        raise CharacteriseError(f"{name}: no {path.relative_to(REPO)}")
    data = tomllib.loads(path.read_text())
    pins = {key: Pin(key, entry["direction"], entry.get("related_power_pin", "VDDL"), entry.get("function", ""))
            for key, entry in data.get("pin", {}).items()}
    ports = spice.subckt_ports(Path(netlist).read_text(), name)
    if ports is None:
        raise CharacteriseError(f"no .subckt {name} in {netlist}")
    for pin in pins.values():
        if pin.name not in ports:
            raise CharacteriseError(f"{name}: pin {pin.name} is not a port of {netlist}")
        if pin.direction not in ("input", "output") or pin.related_power not in ("VDDL", "VDDH"):
            raise CharacteriseError(f"{name}: pin {pin.name} must be an input or output related to VDDL or VDDH")
    cell = Cell(name, pins, lef_area(Path(lefs) / f"{name}.lef", name), ports,
                data.get("level_shifter_type", ""), bool(data.get("tap", False)))
    if "select" in data:
        outputs = cell.outputs
        if len(outputs) != 1 or not data["pin"][outputs[0].name].get("three_state"):
            raise CharacteriseError(f"{name}: a cell with [select] has one output, with a three_state function")
        cell.three_state = data["pin"][outputs[0].name]["three_state"]
        return cell
    if not cell.tap and (len(cell.inputs) != 1 or len(cell.outputs) != 1 or cell.outputs[0].function not in ("A", "!A")
                         or cell.inputs[0].name != "A"):
        raise CharacteriseError(f"{name}: this characteriser times cells with one input A and one output of function A or !A")
    return cell


def supplies(corner):
    return {"VDDL": corner.vddl, "VDDH": corner.vddh, "VSS": 0.0}


ramp_ns = spice.ramp_ns


@dataclasses.dataclass(frozen=True)
class Plan:
    """Times (ns) of one grid point's transient: the input's 50 % crossings at rise and fall."""

    slew: float
    load: float
    rise: float
    fall: float
    stop: float

    @property
    def ramp(self):
        return ramp_ns(self.slew)


def plan(slew_ns, load_pf):
    """Long enough for the slowest edge at the slow corner: 4 ns plus 80 ns per pF, plus the ramp."""
    hold = 4.0 + 80.0 * load_pf + ramp_ns(slew_ns)
    rise = 0.5 + ramp_ns(slew_ns)
    return Plan(slew_ns, load_pf, rise, rise + hold, rise + 2 * hold)


def deck_head(cell, corner, netlist, title):
    return spice.dut_lines(f"{title}: huvox.characterise", "\n".join(spice.model_lines(corner)), netlist,
                           supplies(corner), [port.lower() for port in cell.ports], cell.name)


def transient_deck(cell, corner, netlist, step):
    pin, out = cell.inputs[0], cell.outputs[0]
    high = supplies(corner)[pin.related_power]
    half = step.ramp / 2
    pwl = (f"0 0 {step.rise - half:.6g}n 0 {step.rise + half:.6g}n {high:g} "
           f"{step.fall - half:.6g}n {high:g} {step.fall + half:.6g}n 0")
    lines = deck_head(cell, corner, netlist, f"{cell.name} at {corner.name}, slew {step.slew} ns, load {step.load} pF")
    lines += [f"v_{pin.name.lower()} {pin.name.lower()} 0 pwl({pwl})", f"c_load {out.name.lower()} 0 {step.load:g}p",
              ".control", "set wr_singlescale",
              f"tran {step.stop / POINTS:.6g}n {step.stop:.6g}n 0 {step.stop / POINTS:.6g}n",
              f"wrdata wave.txt {' '.join(probes(cell))}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probes(cell):
    pin, out = cell.inputs[0], cell.outputs[0]
    return [f"v({pin.name.lower()})", f"v({out.name.lower()})", f"i(v_{pin.name.lower()})",
            *(f"i(v_{port.lower()})" for port in ("VDDL", "VDDH"))]


def edge_transition(t, v_out, low, high, edge, begin, t_out, end):
    """Low to high threshold time of the output edge through t_out: the last crossing of the edge's
    first threshold at or before t_out, to the first crossing of its second after t_out."""
    first, second = (low, high) if edge == "rise" else (high, low)
    before = measure.crossings(t, v_out, first, edge, begin, t_out)
    if not before:
        raise measure.MeasureError(f"no {edge} through {first:.4g} V between {begin / 1e-9:.4g} and {t_out / 1e-9:.4g} ns")
    return measure.crossing(t, v_out, second, edge, t_out, end) - before[-1]


def measure_point(cell, corner, step, waves):
    """Delays, transitions (s), supply energies (J) and input charge (C) of one grid point's run."""
    pin, out = cell.inputs[0], cell.outputs[0]
    volts = supplies(corner)
    low_in, high_in = 0.0, volts[pin.related_power]
    high = volts[out.related_power]
    names = probes(cell)
    t = waves["time"]
    v_in, v_out, i_in = waves[names[0]], waves[names[1]], waves[names[2]]
    ns = 1e-9
    found = {}
    positive = out.function == "A"
    split = step.fall - step.ramp / 2 - 0.01  # the rise's window ends just before the fall's ramp starts
    for edge, begin, end in (("rise", step.rise - step.ramp / 2 - 0.25, split), ("fall", split, step.stop - 0.01)):
        begin, end = begin * ns, end * ns
        t_in = measure.crossing(t, v_in, (low_in + high_in) * DELAY_PCT / 100, edge, begin, end)
        out_edge = edge if positive else ("fall" if edge == "rise" else "rise")
        settled = high if out_edge == "rise" else 0.0
        last = float(np.interp(end, t, v_out))
        if abs(last - settled) > SETTLED * high:
            raise measure.MeasureError(f"{out.name} is at {last:.4g} V, not settled at {settled:g} V, by {end / ns:.4g} ns")
        t_out = measure.crossing_after(t, v_out, high * DELAY_PCT / 100, out_edge, begin, t_in, end, f"{pin.name}'s {edge}")
        found[f"delay_{out_edge}"] = t_out - t_in
        found[f"transition_{out_edge}"] = edge_transition(t, v_out, high * SLEW_LOW_PCT / 100, high * SLEW_HIGH_PCT / 100,
                                                          out_edge, begin, t_out, end)
        for supply in ("VDDL", "VDDH"):
            delivered = -measure.charge(t, waves[f"i(v_{supply.lower()})"], begin, end) * volts[supply]
            if supply == out.related_power and out_edge == "rise":
                delivered -= step.load * 1e-12 * high ** 2
            found[f"energy_{out_edge}_{supply}"] = delivered
        found[f"charge_{edge}"] = -measure.charge(t, i_in, begin, end)
    return found


def leakage_deck(cell, corner, netlist):
    """DC operating points with each input held low, then high; prints every source's current."""
    lines = deck_head(cell, corner, netlist, f"{cell.name} at {corner.name}, leakage")
    sources = [f"v_{port.lower()}" for port in ("VDDL", "VDDH", "VSS")]
    states = [{}]
    if cell.inputs:
        pin = cell.inputs[0]
        lines.append(f"v_{pin.name.lower()} {pin.name.lower()} 0 dc 0")
        sources.append(f"v_{pin.name.lower()}")
        states = [{pin.name: 0.0}, {pin.name: supplies(corner)[pin.related_power]}]
    lines += [".control"]
    for at, state in enumerate(states):
        lines += [f"alter v_{name.lower()} dc = {volts:g}" for name, volts in state.items()]
        lines += ["op", *(f"let s{at}_{source} = i({source})" for source in sources),
                  *(f"print s{at}_{source}" for source in sources)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", sources, states


def read_leakage(cell, corner, text, sources, states):
    """{when: watts} from the printed currents: the power all sources deliver in each state."""
    values = dict(re.findall(r"(?m)^(s\d+_v_\w+)\s*=\s*(\S+)", text))
    found = {}
    for at, state in enumerate(states):
        volts = supplies(corner) | {name.upper(): level for name, level in state.items()}
        watts = 0.0
        for source in sources:
            key = f"s{at}_{source}"
            if key not in values:
                raise CharacteriseError(f"{cell.name}: ngspice printed no {key}")
            amps = float(values[key])
            if not np.isfinite(amps):
                raise CharacteriseError(f"{cell.name}: {key} is not finite")
            watts -= volts[source[2:].upper()] * amps
        when = "" if not state else " & ".join(("" if level else "!") + name for name, level in state.items())
        found[when] = watts
    return found


def _run_point(cell, corner, netlist, work, index):
    i, j = index
    step = plan(SLEWS_NS[i], LOADS_PF[j])
    folder = Path(work) / cell.name / f"s{i}l{j}"
    spice.run(transient_deck(cell, corner, netlist, step), folder, "tran", outputs=["wave.txt"])
    waves = measure.read_wrdata(folder / "wave.txt", probes(cell))
    try:
        return index, measure_point(cell, corner, step, waves)
    except measure.MeasureError as error:
        pin, out = cell.inputs[0].name, cell.outputs[0].name
        raise CharacteriseError(f"{cell.name} at {corner.name}, arc {pin} to {out}, slew {step.slew} ns, load {step.load} pF: "
                                f"{error}") from None


def characterise(cell, corner, netlist, work, pool):
    """{"leakage": {when: W}, and for timed cells "points": {(i, j): figures}}."""
    if cell.three_state:
        from huvox import characterise_ulc
        return characterise_ulc.characterise_cell(cell, corner, netlist, work, pool)
    text, sources, states = leakage_deck(cell, corner, netlist)
    log = spice.run(text, Path(work) / cell.name / "leakage", "op")
    data = {"leakage": read_leakage(cell, corner, log, sources, states)}
    if cell.inputs:
        grid = [(i, j) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))]
        data["points"] = dict(pool.map(lambda index: _run_point(cell, corner, netlist, work, index), grid))
    return data


# Liberty

def _grid(points, key, scale):
    return [[points[(i, j)][key] * scale for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]


def cell_group(cell, corner, data, ranges):
    if cell.three_state:
        from huvox import characterise_ulc
        return characterise_ulc.cell_group(cell, corner, data, ranges)
    volts = supplies(corner)
    group = Group("cell", [cell.name], [("area", liberty.number(cell.area))])
    if cell.tap:
        group.attrs += [("cell_footprint", '"tap"'), ("dont_touch", "true"), ("dont_use", "true")]
    if cell.level_shifter_type:
        group.attrs += [("is_level_shifter", "true"), ("level_shifter_type", cell.level_shifter_type)]
    leakage = data["leakage"]
    group.attrs.append(("cell_leakage_power", liberty.number(np.mean(list(leakage.values())) / 1e-12)))
    for name, kind in (("VDDL", "primary_power"), ("VDDH", "primary_power"), ("VSS", "primary_ground")):
        pg = Group("pg_pin", [name], [("voltage_name", name), ("pg_type", kind)])
        if cell.level_shifter_type and name == "VDDL":
            pg.attrs.append(("std_cell_main_rail", "true"))
        group.groups.append(pg)
    for when, watts in leakage.items():
        if when:
            group.groups.append(Group("leakage_power", [], [("when", f'"{when}"'), ("value", liberty.number(watts / 1e-12))]))
    if not cell.inputs:
        return group
    points, pin, out = data["points"], cell.inputs[0], cell.outputs[0]
    i, j = CAP_POINT
    swing = volts[pin.related_power]
    rise_cap, fall_cap = (abs(points[(i, j)][f"charge_{edge}"]) / swing / 1e-12 for edge in ("rise", "fall"))
    entry = Group("pin", [pin.name], [("direction", "input"), ("related_power_pin", pin.related_power),
                                      ("related_ground_pin", "VSS"),
                                      ("capacitance", liberty.number((rise_cap + fall_cap) / 2)),
                                      ("rise_capacitance", liberty.number(rise_cap)),
                                      ("fall_capacitance", liberty.number(fall_cap)),
                                      ("max_transition", liberty.number(SLEWS_NS[-1]))])
    if cell.level_shifter_type:
        entry.attrs += [("level_shifter_data_pin", "true"), ("input_voltage_range", ranges[pin.related_power])]
    group.groups.append(entry)
    output = Group("pin", [out.name], [("direction", "output"), ("function", f'"{out.function}"'),
                                       ("related_power_pin", out.related_power), ("related_ground_pin", "VSS"),
                                       ("max_capacitance", liberty.number(LOADS_PF[-1]))])
    if cell.level_shifter_type:
        output.attrs.append(("output_voltage_range", ranges[out.related_power]))
    timing = Group("timing", [], [("related_pin", f'"{pin.name}"'),
                                  ("timing_sense", "positive_unate" if out.function == "A" else "negative_unate"),
                                  ("timing_type", "combinational")])
    for kind, key in (("cell_rise", "delay_rise"), ("rise_transition", "transition_rise"),
                      ("cell_fall", "delay_fall"), ("fall_transition", "transition_fall")):
        timing.groups.append(liberty.table(kind, "delay_template_5x5", SLEWS_NS, LOADS_PF, _grid(points, key, 1e9)))
    output.groups.append(timing)
    for supply in ("VDDL", "VDDH"):
        power = Group("internal_power", [], [("related_pin", f'"{pin.name}"'), ("related_pg_pin", supply)])
        for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
            power.groups.append(liberty.table(kind, "energy_template_5x5", SLEWS_NS, LOADS_PF,
                                              _grid(points, f"energy_{edge}_{supply}", 1e12)))
        output.groups.append(power)
    group.groups.append(output)
    return group


def voltage_ranges(corners):
    """{supply: [least, greatest]} over the corners: the only supplies the library is characterised at."""
    return {supply: [liberty.number(min(getattr(c, key) for c in corners)), liberty.number(max(getattr(c, key) for c in corners))]
            for supply, key in (("VDDL", "vddl"), ("VDDH", "vddh"))}


def library(name, corner, cells, data, command, ranges):
    volts = supplies(corner)
    lib = Group("library", [name], [
        ("comment", f'"{command}"'), ("delay_model", "table_lookup"),
        ("time_unit", '"1ns"'), ("voltage_unit", '"1V"'), ("current_unit", '"1uA"'),
        ("leakage_power_unit", '"1pW"'), ("capacitive_load_unit", ["1", "pf"]), ("pulling_resistance_unit", '"1kohm"'),
        ("nom_process", "1"), ("nom_temperature", liberty.number(corner.temp)), ("nom_voltage", liberty.number(corner.vddl)),
        *((f"{kind}_threshold_pct_{edge}", str(value)) for kind, value in
          (("input", DELAY_PCT), ("output", DELAY_PCT), ("slew_lower", SLEW_LOW_PCT), ("slew_upper", SLEW_HIGH_PCT))
          for edge in ("rise", "fall")),
        ("slew_derate_from_library", "1"), ("default_cell_leakage_power", "0"),
        ("default_max_transition", liberty.number(SLEWS_NS[-1])),
        *(("voltage_map", [supply, liberty.number(volts[supply])]) for supply in ("VDDL", "VDDH", "VSS")),
        ("default_operating_conditions", corner.name),
    ])
    lib.groups.append(Group("operating_conditions", [corner.name], [
        ("process", "1"), ("temperature", liberty.number(corner.temp)), ("voltage", liberty.number(corner.vddl))]))
    index = [("index_1", [f'"{liberty.numbers(SLEWS_NS)}"']), ("index_2", [f'"{liberty.numbers(LOADS_PF)}"'])]
    lib.groups.append(Group("lu_table_template", ["delay_template_5x5"], [
        ("variable_1", "input_net_transition"), ("variable_2", "total_output_net_capacitance"), *index]))
    lib.groups.append(Group("power_lut_template", ["energy_template_5x5"], [
        ("variable_1", "input_transition_time"), ("variable_2", "total_output_net_capacitance"), *index]))
    if any(cell.three_state for cell in cells):
        from huvox import characterise_ulc
        lib.groups += characterise_ulc.templates()
    lib.groups += [cell_group(cell, corner, data[cell.name], ranges) for cell in cells]
    return lib


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--cells", nargs="+", default=["hu_tap", "hu_lsup_1"])
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lefs", default="build/views/lef")
    parser.add_argument("--work", default=None, help="run folders (default build/char/CORNER)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--limits", default=str(spice.LIMITS))
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        corners = spice.corners(args.limits)
        if args.corner not in corners:
            raise CharacteriseError(f"no corner {args.corner} in {args.limits}; there are {', '.join(corners)}")
        corner = corners[args.corner]
        work = Path(args.work or f"build/char/{corner.name}")
        cells, data = [], {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for name in args.cells:
                netlist = Path(args.netlists) / f"{name}.spice"
                if not netlist.is_file():
                    raise CharacteriseError(f"no extracted netlist {netlist} (run signoff extract first)")
                cell = read_cell(name, netlist, args.lefs)
                cells.append(cell)
                data[name] = characterise(cell, corner, netlist, work, pool)
        stem = Path(args.out).stem
        command = f"huvox.characterise --corner {corner.name} on {args.netlists}/*.spice, slews {SLEWS_NS} ns, loads {LOADS_PF} pF"
        text = f"/* {Path('lib') / Path(args.out).name}: generated by {command}; remake with make lib and make views */\n"
        text += liberty.write(library(stem, corner, cells, data, f"generated by {command}",
                                      voltage_ranges(corners.values()))) + "\n"
    except (CharacteriseError, measure.MeasureError, spice.SpiceError, liberty.LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"characterise: wrote {args.out} ({len(cells)} cells at {corner.name}) in {time.monotonic() - started:.1f} s "
          f"with {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
