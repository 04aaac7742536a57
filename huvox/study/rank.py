"""Per-device power ranking of a ULC on its extracted netlist (huvox architecture, section 8.2).

    python -m huvox.study.rank --netlist build/extracted/hu_ulc_1.spice --cell hu_ulc_1 --corner tt
"""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

from huvox import benches, kitcompare, overvoltage, spice, ulc_benches

LOAD = "45f"
SEQUENCE = (("up", "10"), ("block", "00"), ("down", "01"), ("up", "10"), ("block", "11"))
PERIOD_NS = 20.0
PERIODS = 4
STILL_NS = 40.0
ENTRY_NS = 10.0
STEPS_PER_NS = 50
TERMINALS = ("d", "g", "s", "b")
MOS = overvoltage.THIN + overvoltage.THICK
CROSS_CHECK = 0.02  # the device sum may differ from what the sources deliver by this share
HUNGRY_SHARE = 0.5


class RankError(Exception):
    """No ranking can be given."""


@dataclasses.dataclass(frozen=True)
class Finger:
    name: str
    model: str
    nodes: tuple  # d, g, s, b, lower case
    line: str


# netlists

def joined(text):
    """The lines of a netlist with continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def body(text, cell):
    """(ports, element lines) of .subckt cell."""
    lines = joined(text)
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if not starts:
        raise RankError(f"no .subckt {cell} in the netlist")
    ports = lines[starts[0]].split()[2:]
    inside = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, inside
        inside.append(line)
    raise RankError(f".subckt {cell} has no .ends")


def fingers(text, cell):
    """The MOS devices of a flat subckt, and its other lines: capacitors pass; a resistor fails,
    since its losses would be missing from the device sum; any other line fails."""
    ports, lines = body(text, cell)
    found, others = [], []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        positional = [word for word in words if "=" not in word]
        if kind == "x" and len(positional) >= 6 and positional[5].lower() in MOS:
            found.append(Finger(positional[0], positional[5].lower(), tuple(n.lower() for n in positional[1:5]), line))
        elif kind == "c":
            others.append(line)
        elif kind == "r":
            raise RankError(f"a resistor, whose losses the device sum leaves out: {line}")
        else:
            raise RankError(f"a line that is neither a MOS device nor a capacitor: {line}")
    if not found:
        raise RankError(f".subckt {cell} holds no MOS device")
    return ports, found, others


def instrumented(text, cell):
    """The subckt with a 0 V source in series with every device terminal, named {cell}_ammeters;
    and {finger name: [(node, source)] for d, g, s, b}."""
    ports, found, others = fingers(text, cell)
    lines = [f".subckt {cell}_ammeters {' '.join(ports)}"]
    probes = {}
    for index, finger in enumerate(found):
        words = finger.line.split()
        inner = [f"a{index}{t}" for t in TERMINALS]
        lines.append(" ".join([words[0], *inner, *words[5:]]))
        for node, terminal, t in zip(finger.nodes, inner, TERMINALS):
            lines.append(f"va{index}{t} {node} {terminal} 0")
        probes[finger.name] = [(terminal, f"va{index}{t}") for terminal, t in zip(inner, TERMINALS)]
    lines += others + [".ends"]
    return "\n".join(lines) + "\n", found, probes


# gathering

def gather(extracted, schematic):
    """{finger name: schematic device name}. Nets the schematic names must agree; a net the
    layout leaves unnamed (a shared diffusion) is bound to one the extracted netlist lacks, the
    first way that fits where two would (identical branches). Drain and source may swap. A
    finger that fits no device, or more than one once every net is bound, fails with its line,
    as does a device that gets no finger."""
    names = {net for device in schematic for net in device.nodes}
    free = names - {net for finger in extracted for net in finger.nodes}
    bound = {}

    def ways(finger, device):
        if finger.model != device.model:
            return []
        out = []
        for order in ((0, 1, 2, 3), (2, 1, 0, 3)):
            trial, ok = {}, True
            for at, wanted in zip(order, device.nodes):
                net = finger.nodes[at]
                if net in names:
                    ok = net == wanted
                elif net in bound:
                    ok = bound[net] == wanted
                elif net in trial:
                    ok = trial[net] == wanted
                else:
                    ok = wanted in free and wanted not in bound.values() and wanted not in trial.values()
                    trial[net] = wanted
                if not ok:
                    break
            if ok and trial not in out:
                out.append(trial)
        return out

    def fits(finger):
        return [(device.name, way) for device in schematic for way in ways(finger, device)]

    matched, left = {}, sorted(extracted, key=lambda finger: finger.name)
    while left:
        progress = False
        for finger in list(left):
            found = fits(finger)
            devices = {name for name, _ in found}
            if not devices:
                raise RankError(f"a finger that fits no device of the schematic: {finger.line}")
            if len(devices) == 1:
                if len(found) == 1:
                    bound.update(found[0][1])
                matched[finger.name] = found[0][0]
                left.remove(finger)
                progress = True
        if progress or not left:
            continue
        # identical branches: bind the first open finger the first way, then go on
        open_fingers = [finger for finger in left if any(net not in names and net not in bound for net in finger.nodes)]
        if not open_fingers:
            devices = sorted({name for name, _ in fits(left[0])})
            raise RankError(f"a finger that fits {len(devices)} devices ({', '.join(devices)}): {left[0].line}")
        name, way = sorted(fits(open_fingers[0]), key=lambda fit: (fit[0], sorted(fit[1].items())))[0]
        bound.update(way)
    missing = sorted({device.name for device in schematic} - set(matched.values()))
    if missing:
        raise RankError(f"schematic devices with no finger: {', '.join(missing)}")
    return matched


# the run

@dataclasses.dataclass(frozen=True)
class Window:
    name: str
    start: float  # ns
    stop: float


def schedule(u, sequence=SEQUENCE, periods=PERIODS, still=STILL_NS):
    """The sequence's sources, each mode's window, and each mode's whole VIN cycles (all but the
    first, each from a quarter period before a rise)."""
    t = u.tables
    plan = ulc_benches.start(u)
    now, modes, cycles = 0.0, [], []
    for index, (mode, key) in enumerate(sequence):
        begin = now
        if index:
            plan.set(now + benches.ramp_ns(), ulc_benches.select_levels(u, key))
        first = now + ENTRY_NS
        high = u.levels(mode)[0] if mode in ulc_benches.ULC_MODES else u.volts["VDDH"]
        for k in range(periods):
            plan.set(first + k * PERIOD_NS, {t.inp: high})
            plan.set(first + (k + 0.5) * PERIOD_NS, {t.inp: 0.0})
        now = first + periods * PERIOD_NS + still
        modes.append(Window(f"{index}_{mode}_{key}", begin, now))
        cycles.append(Window(f"{index}_{mode}_{key}", first + 0.75 * PERIOD_NS, first + (periods - 0.25) * PERIOD_NS))
    return plan.sources(), modes, cycles, now


def deck(u, subckt_text, found, probes, sources, windows, stop):
    """The transient, with each device's power and each source's as vectors, integrated by meas
    over every window."""
    path = u.folder / f"{u.subckt}_ammeters.spice"
    u.folder.mkdir(parents=True, exist_ok=True)
    path.write_text(subckt_text)
    volts = {name: value for name, value in u.volts.items()}
    nodes = [node.lower() for node in u.order]
    lines = spice.dut_lines(f"{u.cell} power ranking: huvox.study.rank", u.header, path, volts, nodes,
                            f"{u.subckt}_ammeters")
    lines += [f"v_{pin.lower()} {pin.lower()} 0 {text}" for pin, text in sources.items()]
    lines += [f"c_load {u.tables.out.lower()} 0 {LOAD}", ".control",
              f"tran {1 / STEPS_PER_NS:.6g}n {stop:.6g}n 0 {1 / STEPS_PER_NS:.6g}n"]
    for index, finger in enumerate(found):
        terms = " + ".join(f"v(xdut.{node})*i(v.xdut.{source})" for node, source in probes[finger.name])
        lines.append(f"let p{index} = {terms}")
    flows = {name.lower(): f"-{value:g}*i(v_{name.lower()})" for name, value in volts.items() if name != "VSS"}
    flows |= {pin.lower(): f"-v({pin.lower()})*i(v_{pin.lower()})" for pin in sources}
    for name, expression in flows.items():
        lines.append(f"let q_{name} = {expression}")
    for window in windows:
        for index in range(len(found)):
            lines.append(f"meas tran e{index}_w{window.name} integ p{index} from={window.start:.6g}n to={window.stop:.6g}n")
        for name in flows:
            lines.append(f"meas tran s_{name}_w{window.name} integ q_{name} from={window.start:.6g}n to={window.stop:.6g}n")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", list(flows)


MEASURED = re.compile(r"(?m)^(e\d+|s_\w+?)_w(\S+)\s*=\s*(\S+)")


def energies(log, count, flows, windows):
    """({window: [device J]}, {window: {source: J}}) from the meas lines; a missing one fails."""
    values = {}
    for name, window, value in MEASURED.findall(log):
        try:
            values[(name, window)] = float(value)
        except ValueError:
            raise RankError(f"unparsed measurement {name}_w{window} = {value}") from None
    devices, sources = {}, {}
    for window in windows:
        try:
            devices[window.name] = [values[(f"e{index}", window.name)] for index in range(count)]
            sources[window.name] = {flow: values[(f"s_{flow}", window.name)] for flow in flows}
        except KeyError as missing:
            raise RankError(f"ngspice measured no {missing.args[0][0]} over {window.name}") from None
    return devices, sources


def simulate(netlist, cell, corner, folder, schematic, sequence=SEQUENCE, periods=PERIODS, still=STILL_NS, subckt=None,
             schematic_subckt=None):
    args = argparse.Namespace(bench="rank", cell=cell, corner=corner, netlist=str(netlist), dir=str(folder),
                              cload=LOAD, subckt=subckt, ports=None, passive_models=False, substrate=None)
    if periods < 2:
        raise RankError("a mode needs 2 VIN periods or more to hold a whole cycle after its first")
    try:
        u = benches.setup(args)
    except benches.BenchError as error:
        raise RankError(str(error)) from None
    if not Path(netlist).is_file() or not Path(schematic).is_file():
        raise RankError(f"no netlist {netlist} or no schematic {schematic}")
    text = Path(netlist).read_text(errors="replace")
    subckt_text, found, probes = instrumented(text, u.subckt)
    _, devices, _ = fingers(Path(schematic).read_text(errors="replace"), schematic_subckt or u.subckt)
    matched = gather(found, [dataclasses.replace(device, name=device.name.lstrip("Xx")) for device in devices])
    sources, modes, cycles, stop = schedule(u, sequence, periods, still)
    windows = [Window("all", 0.0, stop), *modes, *(Window(f"cycles_{w.name}", w.start, w.stop) for w in cycles)]
    text, flows = deck(u, subckt_text, found, probes, sources, windows, stop)
    try:
        log = spice.run(text, Path(folder) / "run", "rank", state=ulc_benches.run_state(u, sources))
    except spice.SpiceError as error:
        raise RankError(str(error)) from None
    per_finger, per_source = energies(log, len(found), flows, windows)
    return found, matched, modes, cycles, per_finger, per_source, stop


def powers(found, matched, per_finger, window):
    """{schematic device: mean W} over a window."""
    out = {}
    for index, finger in enumerate(found):
        name = matched[finger.name]
        out[name] = out.get(name, 0.0) + per_finger[window.name][index] / ((window.stop - window.start) * 1e-9)
    return out


def rank(device_powers):
    """Device names by power, greatest first; equal powers by name."""
    return sorted(device_powers, key=lambda name: (-device_powers[name], name))


def hungry(device_powers, thin):
    """The fewest top-ranked thin devices that together draw at least half the thin devices' power."""
    ranked = [name for name in rank(device_powers) if name in thin]
    total = sum(device_powers[name] for name in ranked)
    if not ranked or total <= 0:
        raise RankError("the thin devices draw no power")
    chosen, share = [], 0.0
    for name in ranked:
        chosen.append(name)
        share += device_powers[name]
        if share >= HUNGRY_SHARE * total:
            return chosen
    return chosen


def cross_check(per_finger, per_source, cycles):
    """{window: (device J, source J)} over each mode's whole cycles; a difference past CROSS_CHECK fails."""
    found = {}
    for window in cycles:
        key = f"cycles_{window.name}"
        device, source = sum(per_finger[key]), sum(per_source[key].values())
        found[window.name] = (device, source)
        if source <= 0 or abs(device - source) > CROSS_CHECK * abs(source):
            raise RankError(f"over {window.name}'s whole cycles the devices take {device:.6g} J and the sources "
                            f"deliver {source:.6g} J")
    return found


def report(args, argv, found, matched, modes, mode_powers, total, thin, chosen, checks, stop):
    """reports/ranking.md."""
    command = " ".join(["python -m huvox.study.rank", *(argv if argv is not None else sys.argv[1:])])
    oxide = {matched[finger.name]: "thin" if finger.model in overvoltage.THIN else "thick" for finger in found}
    thin_total = sum(total[name] for name in thin)
    every = sum(total.values())
    heads = [window.name.split("_", 1)[1].replace("_", " ") for window in modes]
    lines = ["<!-- reports/ranking.md: generated by huvox.study.rank (make ranking); remake it so -->",
             f"# {args.cell} power ranking", "",
             f"Made by `make ranking` (`{command}`) at commit {kitcompare.commit()}. One transient at {args.corner} with {LOAD[:-1]} fF on "
             f"VOUT walks {', '.join(heads)}, {stop:g} ns in all. In each mode VIN makes {PERIODS} pulses at "
             f"{1e3 / PERIOD_NS:g} MHz, to VDDL in up mode and to VDDH otherwise, and then stands still for {STILL_NS:g} ns. "
             "A device's power is the sum over its terminals of terminal voltage times the current through that "
             "terminal's own 0 V source, averaged over the window, and the extracted fingers are summed into the "
             "schematic's devices.", "",
             "| rank | device | oxide | " + " | ".join(f"{head} (uW)" for head in heads) + " | total (uW) | share (%) | "
             "cumulative thin share (%) |",
             "|---|---|---|" + "---|" * len(heads) + "---|---|---|"]
    running = 0.0
    for place, name in enumerate(rank(total), start=1):
        cumulative = ""
        if name in thin:
            running += total[name]
            cumulative = f"{100 * running / thin_total:.1f}"
        lines.append(f"| {place} | {name} | {oxide[name]} | "
                     + " | ".join(f"{mode_powers[window.name][name] / 1e-6:.4g}" for window in modes)
                     + f" | {total[name] / 1e-6:.4g} | {100 * total[name] / every:.2f} | {cumulative} |")
    hungry_power = sum(total[name] for name in chosen)
    lines += ["", f"The devices draw {every / 1e-6:.4g} uW in all over the sequence, the thin ones {thin_total / 1e-6:.4g} uW. "
              f"The power-hungry set, the fewest top-ranked thin devices that draw at least half of that, is "
              f"{', '.join(chosen)}: {hungry_power / 1e-6:.4g} uW, {100 * hungry_power / thin_total:.1f} % of the thin "
              "devices' power.", "",
              "## Cross-check", "",
              "Over each mode's whole VIN cycles the devices must take what every source delivers (VDDL, VDDH and "
              f"the drivers of VIN, S1 and S0) within {100 * CROSS_CHECK:g} %; the load and the wiring capacitors return "
              "over a whole cycle what they store, and the extraction holds no resistor.", "",
              "| mode | devices (fJ) | sources (fJ) | difference (%) |", "|---|---|---|---|"]
    for window in modes:
        device, source = checks[window.name]
        lines.append(f"| {window.name.split('_', 1)[1].replace('_', ' ')} | {device / 1e-15:.2f} | {source / 1e-15:.2f} | "
                     f"{100 * (device - source) / source:+.3f} |")
    review = {"MND3", "MPD3"}
    agrees = "agrees" if set(chosen) == review else "does not agree"
    pair = sum(total.get(name, 0.0) for name in review)
    lines += ["", "## Against the study review", "",
              "On the schematic netlist the study review found MND3 and MPD3, the down path's thin inverter, drawing "
              "92 % of the thin devices' 0.93 uW, out of 23 uW in all (huvox design review, study review, S1). The "
              f"extracted netlist {agrees}: MND3 and MPD3 draw {pair / 1e-6:.3g} uW, {100 * pair / thin_total:.1f} % of the "
              f"thin devices' {thin_total / 1e-6:.3g} uW, out of {every / 1e-6:.3g} uW."]
    negative = sorted(name for name in total if total[name] < 0)
    if negative:
        lines += ["", f"{len(negative)} devices have a negative mean ({', '.join(negative)}; the least "
                  f"{min(total[name] for name in negative) / 1e-6:.3g} uW). The sequence starts in up mode and ends in "
                  "block 11, so the charge a device stores need not balance over it; the cross-check's windows are "
                  "whole cycles."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", default="hu_ulc_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--schematic", default=None)
    parser.add_argument("--dir", default=None)
    parser.add_argument("--report", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.dir or f"build/study/rank/{args.corner}")
    schematic = args.schematic or f"netlist/{args.cell}.spice"
    try:
        found, matched, modes, cycles, per_finger, per_source, stop = simulate(
            args.netlist, args.cell, args.corner, folder, schematic)
        total = powers(found, matched, per_finger, Window("all", 0.0, stop))
        thin = {matched[finger.name] for finger in found if finger.model in overvoltage.THIN}
        chosen = hungry(total, thin)
        checks = cross_check(per_finger, per_source, cycles)
    except (RankError, overvoltage.NetlistError) as error:
        print(f"rank: {error}", file=sys.stderr)
        return 1
    for name in rank(total):
        print(f"{name} = {total[name] / 1e-6:.6g}")
    print(f"hungry = {' '.join(chosen)}")
    if args.report:
        mode_powers = {window.name: powers(found, matched, per_finger, window) for window in modes}
        Path(args.report).write_text(report(args, argv, found, matched, modes, mode_powers, total, thin, chosen, checks,
                                            stop))
        print(f"rank: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
