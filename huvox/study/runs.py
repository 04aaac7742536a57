"""The sizing study's simulations: the mean power over the ranking's sequence, the Td verdict,
and every ULC bench on a sized netlist against the ulcx rows."""

import argparse
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from huvox import benches, measure, spice, ulc_benches
from huvox.study import rank, td

REPO = Path(__file__).resolve().parents[2]
CELL = "hu_ulc_1"
ROW_PREFIX = "ulcx_"
BENCH_TIMEOUT_S = 3600


class RunError(Exception):
    """A simulation that gave no figure."""


def setup(netlist, corner, folder):
    args = argparse.Namespace(bench="size", cell=CELL, corner=corner, netlist=str(netlist), dir=str(folder),
                              cload=rank.LOAD, subckt=None, ports=None, passive_models=False, substrate=None)
    try:
        return benches.setup(args)
    except benches.BenchError as error:
        raise RunError(str(error)) from None


def power(netlist, corner, folder):
    """The mean power (W) that every source delivers over the ranking's sequence: both supplies
    and the drivers of VIN, S1 and S0."""
    u = setup(netlist, corner, folder)
    sources, _, _, stop = rank.schedule(u)
    pins = [pin.lower() for pin in sources]
    probes = ["i(v_vddl)", "i(v_vddh)", *(f"v({pin})" for pin in pins), *(f"i(v_{pin})" for pin in pins)]
    try:
        waves = ulc_benches.ulc_run(u, "power", sources, stop, rank.STEPS_PER_NS, probes, rank.LOAD)
    except (benches.BenchError, measure.MeasureError, spice.SpiceError) as error:
        raise RunError(str(error)) from None
    t = waves["time"]
    flow = -u.volts["VDDL"] * waves["i(v_vddl)"] - u.volts["VDDH"] * waves["i(v_vddh)"]
    for pin in pins:
        flow = flow - waves[f"v({pin})"] * waves[f"i(v_{pin})"]
    value = float(np.sum((flow[1:] + flow[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))
    if not math.isfinite(value) or value <= 0:
        raise RunError(f"the sources deliver {value} W over the sequence")
    return value


def delay(netlist, corner, folder):
    """td.verdict's figures (ns) on a netlist at a corner."""
    try:
        return td.verdict(td.simulate(netlist, corner, folder, CELL))
    except td.TdError as error:
        raise RunError(str(error)) from None


def rows(limits=REPO / "signoff" / "huvox.limits.toml", prefix=ROW_PREFIX):
    """The binding rows of the ulcx benches: (name, bench, figure, max or None, min or None, loads)."""
    data = tomllib.loads(Path(limits).read_text())
    found = []
    for row in data.get("spec", []):
        if not row["name"].startswith(prefix) or row.get("stretch"):
            continue
        bench, figure = row["figure"].split(".")
        if "max" not in row and "min" not in row:
            continue
        loads = row.get("at", {}).get("cload", [None])
        loads = loads if isinstance(loads, list) else [loads]
        found.append((row["name"], bench[len(prefix):], figure, row.get("max"), row.get("min"), loads))
    if not found:
        raise RunError(f"{limits} holds no binding {prefix} row")
    return found


def bench_figures(bench, netlist, corner, folder, cload=None):
    """One ULC bench's printed figures, as signoff would read them; a bench that exits non-zero
    or prints nothing fails."""
    command = [sys.executable, "-m", "huvox.benches", bench, "--cell", CELL, "--corner", corner, "--netlist",
               str(netlist), "--dir", str(folder)]
    if cload:
        command += ["--cload", cload]
    done = subprocess.run(command, cwd=REPO, capture_output=True, text=True, env=benches.outside_signoff(),
                          timeout=BENCH_TIMEOUT_S)
    figures = benches.read_figures(done.stdout)
    if done.returncode or not figures:
        raise RunError(f"{bench} at {corner}{' ' + cload if cload else ''}: exit {done.returncode}: "
                       f"{done.stderr.strip()[-400:]}")
    return figures


def judge(figures, rows_):
    """The misses of the rows, given {(bench, cload): figures} for one corner."""
    misses = []
    for name, bench, figure, high, low, loads in rows_:
        for cload in loads:
            value = figures.get((bench, cload), {}).get(figure)
            where = f"{name}{' at ' + cload if cload else ''}"
            if value is None or not math.isfinite(value):
                misses.append(f"{where}: no {figure}")
            elif high is not None and value > high:
                misses.append(f"{where}: {figure} {value:.6g} above {high:g}")
            elif low is not None and value < low:
                misses.append(f"{where}: {figure} {value:.6g} below {low:g}")
    return misses


def check(netlist, corners, folder, pool, table=None):
    """({corner: {(bench, cload): figures}}, misses) of every ulcx row's bench on a netlist."""
    table = table or rows()
    jobs = sorted({(corner, bench, cload) for corner in corners for _, bench, _, _, _, loads in table for cload in loads},
                  key=str)

    def run(job):
        corner, bench, cload = job
        where = Path(folder) / corner / f"{bench}{'_' + cload if cload else ''}"
        try:
            return job, bench_figures(bench, netlist, corner, where, cload)
        except (RunError, subprocess.TimeoutExpired) as error:
            return job, {"error": str(error)}

    found = {corner: {} for corner in corners}
    for (corner, bench, cload), figures in pool.map(run, jobs):
        found[corner][(bench, cload)] = figures
    misses = []
    for corner in corners:
        misses += [f"{corner}: {miss}" for miss in judge(found[corner], table)]
        misses += [f"{corner}: {bench}: {figures['error']}" for (bench, _), figures in found[corner].items()
                   if "error" in figures]
    return found, misses
