"""The ULC study's delay verdict: Td = max(Td_up, Td_down) at 45 fF, each the worse of its
rising and falling edge, from the ULC loads bench's own deck and measurement.

    python -m huvox.study.td --netlist build/extracted/hu_ulc_1.spice --corner ss [--cell hu_ulc_1]
"""

import argparse
import math
import re
import sys
from pathlib import Path

from huvox import benches, measure, spice, ulc_benches

LOAD = "45f"
MODES = ("up", "down")
EDGES = ("rise", "fall")
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class TdError(Exception):
    """No verdict can be given."""


def verdict(figures):
    """{"td_up_ns", "td_down_ns", "td_ns"} from the loads bench's tdr_up_ns, tdf_up_ns, tdr_down_ns
    and tdf_down_ns; a missing, non-finite or non-positive edge fails."""
    worse = {}
    for mode in MODES:
        edges = {}
        for edge in EDGES:
            name = f"td{edge[0]}_{mode}_ns"
            value = figures.get(name)
            if value is None:
                raise TdError(f"no {name}: {mode} mode made no {edge} through half its output supply")
            if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
                raise TdError(f"{name} is {value!r}, not a positive delay")
            edges[edge] = value
        worse[mode] = measure.worst(edges)[1]
    return {"td_up_ns": worse["up"], "td_down_ns": worse["down"], "td_ns": measure.worst(worse)[1]}


def read(text):
    """The loads bench's printed figures; a line that is neither a figure nor a comment fails."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        found = FIGURE.match(line.strip())
        if not found:
            raise TdError(f"unparsed line: {line!r}")
        try:
            figures[found[1]] = float(found[2])
        except ValueError:
            raise TdError(f"unparsed value: {line!r}") from None
    return figures


def simulate(netlist, corner, folder, cell="hu_ulc_1", subckt=None):
    """The loads bench's figures, unrounded, on a netlist at a corner."""
    args = argparse.Namespace(bench="loads", cell=cell, corner=corner, netlist=str(netlist), dir=str(folder),
                              cload=LOAD, subckt=subckt, ports=None, passive_models=False, substrate=None)
    try:
        setup = benches.setup(args)
        return ulc_benches.ulc_loads(setup)
    except (benches.BenchError, measure.MeasureError, spice.SpiceError) as error:
        raise TdError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--cell", default="hu_ulc_1")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.dir or f"build/study/td/{args.corner}")
    try:
        found = verdict(simulate(args.netlist, args.corner, folder, args.cell))
    except TdError as error:
        print(f"td: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
