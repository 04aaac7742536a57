"""Where hu_ulc_1's Td_up and Td_down go, stage by stage, with and without the extracted wiring capacitance.

Each run is the loads bench's own run of one mode at 45 fF, and a figure runs from VIN's 50 % to
the node's 50 % of its own supply, so the VOUT figure of an edge is the loads bench's Td of that
edge. Each mode is run as extracted, with every capacitor element dropped (the junctions stay in
the devices' ad, as, pd and ps), and with the capacitors of one net of its own path dropped at a
time. --net-caps sums a net's capacitor elements instead; a capacitor with both terminals on the
net holds no charge and is left out.
"""

import argparse
import collections
import concurrent.futures
import re
import sys
from pathlib import Path

from huvox import benches, measure, overvoltage, spice, ulc_benches
from huvox.netlist import SPICE_SUFFIX

CELL = "hu_ulc_1"
LOAD = "45f"
NS = 1e-9
EDGES = ("rise", "fall")
GROUND = ("vss", "0", "gnd")

Stage = collections.namedtuple("Stage", "node supply edge after")

# each path by mode and VIN's edge; a node with two inputs follows the one that turns its driver on
# first, so DRV's rise follows VIN through MND6, ahead of DNB's fall through MPD4
PATHS = {
    ("up", "rise"): (Stage("VINU", "VDDL", "fall", "VIN"), Stage("U1", "VDDH", "fall", "VIN"),
                     Stage("U2", "VDDH", "rise", "U1"), Stage("VOUT", "VDDH", "rise", "U1")),
    ("up", "fall"): (Stage("VINU", "VDDL", "rise", "VIN"), Stage("U2", "VDDH", "fall", "VINU"),
                     Stage("U1", "VDDH", "rise", "U2"), Stage("VOUT", "VDDH", "fall", "U1")),
    ("down", "rise"): (Stage("VIND", "VDDL", "fall", "VIN"), Stage("D1", "VDDL", "fall", "VIN"),
                       Stage("D2", "VDDL", "rise", "D1"), Stage("DNB", "VDDL", "fall", "D2"),
                       Stage("DRV", "VDDL", "rise", "VIN"), Stage("VOUT", "VDDL", "rise", "DRV")),
    ("down", "fall"): (Stage("VIND", "VDDL", "rise", "VIN"), Stage("D2", "VDDL", "fall", "VIND"),
                       Stage("D1", "VDDL", "rise", "D2"), Stage("DNB", "VDDL", "rise", "D2"),
                       Stage("DRV", "VDDL", "fall", "DNB"), Stage("VOUT", "VDDL", "fall", "DRV")),
}
NETS = {"up": ("VINU", "U2", "U1"), "down": ("VIND", "D1", "D2", "DNB", "DRV")}
VALUE = re.compile(r"(?i)([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?f?")


def variants(mode):
    """{variant: net whose capacitors are dropped} of one mode; "" drops every one, None none."""
    return {"as_extracted": None, "no_wiring": "", **{f"no_{net.lower()}_wiring": net for net in NETS[mode]}}


def probe(node):
    return "v(vout)" if node == "VOUT" else f"v(xdut.{node.lower()})"


def without_capacitors(text, node=None):
    """The netlist with its capacitor lines dropped: all of them, or those with a terminal on node."""
    kept = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "cC" and (node is None or node.lower() in (w.lower() for w in words[1:3])):
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def stage_times(t, waves, volts, stages, vin_level, edge, start, stop):
    """{node: s from VIN's crossing to the node's} for one of VIN's edges in [start, stop] (s)."""
    for name in ["v(vin)", *(probe(stage.node) for stage in stages)]:
        if name not in waves:
            raise benches.BenchError(f"no probe {name} in the run")
    t_in = measure.crossing(t, waves["v(vin)"], vin_level, edge, start, stop)
    at = {"VIN": t_in}
    for stage in stages:
        level = volts[stage.supply] / 2
        after = at[stage.after]
        try:
            if stage.node == "VOUT":
                crossed = t_in + benches.edge_delay(t, waves["v(vin)"], waves["v(vout)"], vin_level, level, edge,
                                                    start, stop)
                if crossed < after:
                    raise measure.MeasureError()
            else:
                # a gate on VIN can switch before VIN reaches its 50 %, and the figure is then negative
                begin = start if stage.after == "VIN" else after
                crossed = measure.crossing(t, waves[probe(stage.node)], level, stage.edge, begin, stop)
        except (measure.MeasureError, benches.BenchError):
            raise benches.BenchError(f"{stage.node} makes no {stage.edge} through {level:.4g} V after {stage.after}'s "
                                     f"crossing at {after / NS:.4g} ns (VIN's {edge})") from None
        at[stage.node] = crossed
    return {stage.node: at[stage.node] - t_in for stage in stages}


def run(u, mode, stem, netlist):
    """{VIN's edge: stage_times} of one mode's loads run."""
    high_in = u.levels(mode)[0]
    schedule = ulc_benches.start(u)
    rise = ulc_benches.enter(u, schedule, u.tables.key(mode)) + 1.0
    fall, stop = rise + benches.HOLD_NS, rise + 2 * benches.HOLD_NS
    schedule.set(rise, {u.tables.inp: high_in})
    schedule.set(fall, {u.tables.inp: 0.0})
    nodes = dict.fromkeys(stage.node for edge in EDGES for stage in PATHS[mode, edge])
    probes = ["v(vin)", *(probe(node) for node in nodes)]
    waves = ulc_benches.ulc_run(u, stem, schedule.sources(), stop, ulc_benches.LOADS_STEPS_PER_NS, probes, LOAD,
                                netlist=netlist)

    split = (fall - benches.ramp_ns() / 2 - 0.01) * NS
    windows = {"rise": ((rise - benches.ramp_ns()) * NS, split), "fall": (split, stop * NS)}
    return {edge: stage_times(waves["time"], waves, u.volts, PATHS[mode, edge], high_in / 2, edge, *windows[edge])
            for edge in EDGES}


def subckt_body(text, subckt):
    """(ports, element statements) of .subckt `subckt`, which must instantiate no other subckt."""
    try:
        statements = [line for _, line in overvoltage._joined_lines(text)]
    except overvoltage.NetlistError as error:
        raise benches.BenchError(str(error)) from None
    heads = [line.lower().split() for line in statements]
    defined = {words[1] for words in heads if words[0] == ".subckt" and len(words) > 1}
    ports, body, inside = None, [], False
    for line in statements:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            ports, inside = [word for word in words[2:] if "=" not in word and word.lower() != "params:"], True
        elif inside and head == ".ends":
            return ports, body
        elif inside:
            positional = [word for word in words if "=" not in word]
            if head.startswith("x") and positional[-1].lower() in defined:
                raise benches.BenchError(f"{words[0]} instantiates {positional[-1]}, and only a flat subckt is read")
            body.append(words)
    raise benches.BenchError(f"no .subckt {subckt} with an .ends in the netlist")


def element_nodes(words):
    """The nodes of one element statement: four for a MOS, all before the model for a subckt, else two."""
    positional = [word for word in words if "=" not in word]
    kind = words[0][0].lower()
    if kind == "x":
        return positional[1:-1]
    return positional[1:5] if kind == "m" else positional[1:3]


def subckt_nets(text, subckt):
    """(the subckt's nets in lower case, its element statements)."""
    ports, body = subckt_body(text, subckt)
    return {node.lower() for node in ports} | {node.lower() for words in body for node in element_nodes(words)}, body


def capacitance(word):
    found = VALUE.fullmatch(word)
    if not found:
        raise benches.BenchError(f"cannot read the capacitance {word!r}")
    return float(found[1]) * 10.0 ** SPICE_SUFFIX.get((found[2] or "").lower(), 0)


def net_caps(text, nets, subckt=CELL):
    """{net: (total, to VSS, to other nets)} in F, summed over the subckt's capacitor elements."""
    known, body = subckt_nets(text, subckt)
    missing = [net for net in nets if net.lower() not in known]
    if missing:
        raise benches.BenchError(f".subckt {subckt} has no net {', '.join(missing)}")

    sums = {net: [0.0, 0.0] for net in nets}
    for words in body:
        if words[0][0].lower() != "c":
            continue
        if len(words) != 4 or any("=" in word for word in words):
            raise benches.BenchError(f"cannot read the capacitor {' '.join(words)!r}")
        ends, value = [word.lower() for word in words[1:3]], capacitance(words[3])
        for net in nets:
            if ends.count(net.lower()) != 1:
                continue
            other = ends[1] if ends[0] == net.lower() else ends[0]
            if other in GROUND:
                sums[net][0] += value
            else:
                sums[net][1] += value
    return {net: (ground + other, ground, other) for net, (ground, other) in sums.items()}


def label(net):
    return re.sub(r"\W", "_", net.lower())


def write_variants(u, folder):
    """{variant: netlist} of every mode; fails on a net that has no capacitor to drop."""
    text = u.netlist.read_text(errors="replace")
    known, body = subckt_nets(text, u.subckt)
    missing = [stage.node for stages in PATHS.values() for stage in stages if stage.node.lower() not in known]
    if missing:
        raise benches.BenchError(f"{u.netlist}: .subckt {u.subckt} has no node {', '.join(dict.fromkeys(missing))}")

    netlists = {}
    for mode in ulc_benches.ULC_MODES:
        for variant, net in variants(mode).items():
            if net is None:
                netlists[variant] = u.netlist
                continue
            on = f" on {net}" if net else ""
            if not any(words[0][0] in "cC" and (not net or net.lower() in (w.lower() for w in words[1:3]))
                       for words in body):
                raise benches.BenchError(f"{u.netlist} has no capacitor{on} to drop")
            netlists[variant] = folder / f"{variant}.spice"
            netlists[variant].write_text(f"* {u.netlist.name} less its capacitors{on}: huvox.stages\n"
                                         + without_capacitors(text, net or None))
    return netlists


def split_delays(args):
    folder = Path(args.dir)
    setups = {}
    for corner in dict.fromkeys(args.corner):
        setups[corner] = benches.setup(argparse.Namespace(
            bench="loads", cell=CELL, corner=corner, netlist=args.netlist, dir=str(folder / corner), cload=LOAD,
            subckt=None, ports=None, passive_models=False, substrate=None))
    folder.mkdir(parents=True, exist_ok=True)
    netlists = write_variants(next(iter(setups.values())), folder)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {(corner, mode, variant): pool.submit(run, u, mode, f"{mode}_{variant}", netlists[variant])
                   for corner, u in setups.items() for mode in ulc_benches.ULC_MODES for variant in variants(mode)}
        try:
            results = {job: future.result() for job, future in futures.items()}
        except Exception:
            # drop the queued runs
            pool.shutdown(cancel_futures=True)
            raise

    lines = []
    for corner in setups:
        for mode in ulc_benches.ULC_MODES:
            for edge in EDGES:
                for variant in variants(mode):
                    for node, value in results[corner, mode, variant][edge].items():
                        lines.append(f"{corner}_{mode}_{edge}_{variant}_{node.lower()}_ns = {value / NS:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir")
    parser.add_argument("--corner", nargs="+", default=["ss"])
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--net-caps", nargs="+", metavar="NET")
    args = parser.parse_args(argv)
    if not args.net_caps and not args.dir:
        parser.error("--dir is needed unless --net-caps is given")
    try:
        if args.net_caps:
            path = Path(args.netlist)
            if not path.is_file():
                raise benches.BenchError(f"no netlist {path}")
            lines = []
            for net, (total, ground, other) in net_caps(path.read_text(errors="replace"), args.net_caps).items():
                lines += [f"cap_{label(net)}_ff = {total / 1e-15:.6g}",
                          f"cap_{label(net)}_vss_ff = {ground / 1e-15:.6g}",
                          f"cap_{label(net)}_nets_ff = {other / 1e-15:.6g}"]
        else:
            lines = split_delays(args)
    except (benches.BenchError, measure.MeasureError, spice.SpiceError, OSError) as error:
        print(f"stages: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
