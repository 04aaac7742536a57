"""Where hu_ulc_1's Td_up goes, stage by stage, with and without the extracted wiring capacitance.

    python -m huvox.stages --netlist build/extracted/hu_ulc_1.spice --dir build/ulc-stages [--corner ss]

The run is the loads bench's own up-mode run at 45 fF. It is made on the netlist as given, on
a copy with every capacitor element dropped (the junctions stay in the devices' ad, as, pd and
ps) and on a copy with only the capacitors on U1 dropped. Times are taken on VIN's falling
edge, the slower one of Td_up, because on the rising edge MNU1 pulls U1 down straight from VIN
and the path skips the first stages. Each figure runs from VIN's 50 % to a stage's 50 % of its
own supply, so the last one, VOUT, is the loads bench's Td_up of that edge.
"""

import argparse
import re
import sys
from pathlib import Path

from huvox import benches, measure, spice, ulc_benches

CELL = "hu_ulc_1"
LOAD = "45f"
# up path while VIN falls: node, supply, edge
STAGES = (("VINU", "VDDL", "rise"), ("U2", "VDDH", "fall"), ("U1", "VDDH", "rise"), ("VOUT", "VDDH", "fall"))
VARIANTS = ("as_extracted", "no_wiring", "no_u1_wiring")


def without_capacitors(text, node=None):
    """The netlist with its capacitor lines dropped: all of them, or those with a terminal on node."""
    kept = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "cC" and (node is None or node.lower() in (w.lower() for w in words[1:3])):
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def stage_times(t, waves, volts, vin_level, start, stop):
    """{node: s from VIN's falling crossing to the node's} in [start, stop] (s); each stage is
    looked for after the one before it."""
    t_in = measure.crossing(t, waves["v(vin)"], vin_level, "fall", start, stop)
    times, last = {}, t_in
    for node, supply, edge in STAGES:
        probe = "v(vout)" if node == "VOUT" else f"v(xdut.{node.lower()})"
        try:
            last = measure.crossing(t, waves[probe], volts[supply] / 2, edge, last, stop)
        except measure.MeasureError:
            raise benches.BenchError(f"{node} makes no {edge} through {volts[supply] / 2:.4g} V after VIN's "
                                     f"fall at {t_in / 1e-9:.4g} ns") from None
        times[node] = last - t_in
    return times


def run(u, name, netlist):
    high_in = u.levels("up")[0]
    schedule = ulc_benches.start(u)
    rise = ulc_benches.enter(u, schedule, u.tables.key("up")) + 1.0
    fall, stop = rise + benches.HOLD_NS, rise + 2 * benches.HOLD_NS
    schedule.set(rise, {u.tables.inp: high_in})
    schedule.set(fall, {u.tables.inp: 0.0})
    probes = ["v(vin)", "v(vout)"] + [f"v(xdut.{node.lower()})" for node, _, _ in STAGES if node != "VOUT"]
    waves = ulc_benches.ulc_run(u, name, schedule.sources(), stop, ulc_benches.LOADS_STEPS_PER_NS, probes, LOAD, netlist=netlist)
    split = (fall - benches.ramp_ns() / 2 - 0.01) * 1e-9
    return stage_times(waves["time"], waves, u.volts, high_in / 2, split, stop * 1e-9)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--corner", default="ss")
    args = parser.parse_args(argv)
    try:
        u = benches.setup(argparse.Namespace(bench="loads", cell=CELL, corner=args.corner, netlist=args.netlist,
                                             dir=args.dir, cload=LOAD, subckt=None, ports=None,
                                             passive_models=False, substrate=None))
        text = u.netlist.read_text(errors="replace")
        folder = Path(args.dir)
        folder.mkdir(parents=True, exist_ok=True)
        netlists = {"as_extracted": u.netlist}
        for name, node in (("no_wiring", None), ("no_u1_wiring", "U1")):
            netlists[name] = folder / f"{name}.spice"
            netlists[name].write_text(f"* {u.netlist.name} less its capacitors{' on ' + node if node else ''}: "
                                      f"huvox.stages\n" + without_capacitors(text, node))
        results = {name: run(u, name, netlists[name]) for name in VARIANTS}
    except (benches.BenchError, measure.MeasureError, spice.SpiceError, OSError) as error:
        print(f"stages: {error}", file=sys.stderr)
        return 1
    for name, times in results.items():
        for node, value in times.items():
            print(f"{name}_{node.lower()}_ns = {value / 1e-9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
