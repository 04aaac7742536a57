"""Overvoltage check: the largest voltage across any thin-oxide device of a cell.

huvox architecture, section 1 ("Oxide rule") and section 8.4 ("Overvoltage check"): a thin
device (sg13_lv_nmos, sg13_lv_pmos) may never see more than 1.32 V between two of its
terminals, |Vgs|, |Vgd|, |Vds| or |Vgb|.

Reads: the netlist of one cell, flat (what `signoff extract` writes) or hierarchical (the
kit's sg13g2_io.spi), taking each device's kind and nodes from its own line, since signoff
renumbers devices; and the header that signoff passes to a command bench as $SIGNOFF_HEADER
(model libraries, seed, temperature), which the deck includes as it is.  An X line whose
model is a .subckt of the same netlist is read through, to any depth: its thin devices are
checked like the cell's own, named by their instance path (Xsecondprot.XR), and a node
inside it that is none of that subckt's ports is named as ngspice names it under the cell's
instance, xdut.xinst.node (lower case; ground, 0 or gnd, and the .global nodes of the
netlist and of the header keep their own names).  An X line of one of the kit's resistors, capacitors, taps or diodes
(KIT_PASSIVES), R, C and L lines, and subckts with no devices (the kit's guard rings) hold
no MOS and are passed over; any other model fails.

Runs: one ngspice transient in --workdir.  The deck instantiates the cell as `xdut` in the
order of its .subckt ports, holds each supply at its DC value, and drives each input with a
PWL through the vectors: each vector is held for --hold-ns, and the step into it is a
straight ramp of --slew-ps that starts at the beginning of its hold.  The first vector is
held from the operating point at t = 0; each --nodeset gives a latch node the level that the
first vector sets, as ngspice's first guess, and its opposite level, and the run fails unless
the operating points from both guesses agree within --nodeset-within (huvox.spice.run's state;
huvox.ulc_benches says why).  The transient's step is stop / --points, with the same maximum
step.  Every node that a thin device touches is saved and written with wrdata; the file holds
every time point that ngspice computed (none more than one step apart), so a peak that falls
between the points of a fixed grid is not smoothed away.

Prints, on stdout:

    lv_max_v = V         largest stress on any thin device over the whole run
    lv_settled_v = V     largest stress over the last 10 % of each held vector (review R8)
    lv_thin_devices = N
    # worst ..., settled worst ..., limit 1.32 V: within|over

The limit is the specification row's (lsup_stress and the other *_stress rows: max 1.32);
the figures are printed whatever their value, and signoff's row judges them.  Exit status:
0 with the figures; 2 for a missing or garbled input; 1 when ngspice fails, prints an error
or leaves a missing, short or non-finite wrdata file; 3 when the cell has no thin device.
Every failure prints one line on stderr and no figure.
"""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from huvox import measure, spice

LIMIT_V = 1.32
SETTLED_SHARE = 0.1
THIN = ("sg13_lv_nmos", "sg13_lv_pmos")
THICK = ("sg13_hv_nmos", "sg13_hv_pmos")
# The kit's resistors, MIM capacitors, well taps and diodes (libs.tech/ngspice/models:
# resistors_mod.lib, capacitors_mod.lib, diodes.lib, sg13g2_esd.lib, the Schottky's
# sg13g2_dschottky_nbl1_mod.lib), which an X line may name; no MOS inside, never thin.
KIT_PASSIVES = ("rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim", "ptap1", "ntap1",
                "dantenna", "dpantenna", "isolbox", "dpwdnw", "ddnwpsub", "schottky_nbl1",
                "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv")
GROUND = ("0", "gnd")  # ngspice's ground: the same node in every subckt, named 0 here
PAIRS = (("gs", "g", "s"), ("gd", "g", "d"), ("ds", "d", "s"), ("gb", "g", "b"))
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*$|^\{.+\}$", re.IGNORECASE)


class NetlistError(ValueError):
    """The netlist lacks the cell or has a line this check cannot read."""


class RunError(RuntimeError):
    """ngspice failed, or what it wrote cannot be read."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    thin: bool


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple
    globals: tuple = ()  # .global nodes (of the netlist or the header): top-level names in every subckt


@dataclass(frozen=True)
class Stress:
    value: float
    device: Device
    pair: str
    time: float


def _joined_lines(text):
    """(line number, text) of each statement: comments and blank lines dropped, '+' joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def _split(number, line):
    """Positional tokens and parameter tokens of an element line; a positional after a
    parameter is an error."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional, params = [], []
    for token in tokens:
        if "=" in token:
            params.append(token)
        elif params:
            raise NetlistError(f"line {number}: cannot parse {line!r}")
        else:
            positional.append(token)
    return positional, params


def _element(number, line, subckts):
    """What an element line is: ("mos", positional tokens) for a kit MOS on an X or M line,
    ("subckt", positional tokens) for an X line of a .subckt in `subckts`, or None for a
    passive; raises on anything else."""
    positional, _ = _split(number, line)
    kind = line[0].lower()
    if kind in "crl":
        if len(positional) != 4 or not NUMBER.match(positional[3]):
            raise NetlistError(f"line {number}: cannot parse {line!r}")
        return None
    if kind not in "xm":
        raise NetlistError(f"line {number}: an element this check does not know: {line!r}")
    if len(positional) < (2 if kind == "x" else 3):
        raise NetlistError(f"line {number}: too few nodes: {line!r}")
    model = positional[-1].lower()
    if model in THIN + THICK:
        nodes = positional[1:-1]
        if len(nodes) != 4:
            few = "too few" if len(nodes) < 4 else "too many"
            raise NetlistError(f"line {number}: {few} nodes for {model} (d g s b): {line!r}")
        return "mos", positional
    if model in KIT_PASSIVES:
        return None
    if kind == "x" and model in subckts:
        return "subckt", positional
    raise NetlistError(f"line {number}: model {positional[-1]!r} is neither a kit MOS, a known passive "
                       f"nor a .subckt of the netlist")


def _ports(number, line):
    """The ports of a .subckt line, lower case; parameters (after params: or with =) are not ports."""
    header = re.sub(r"\s*=\s*", "=", line).split()[2:]
    ports = []
    for token in header:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token.lower())
    return tuple(ports)


def _body(lines, start, name):
    """The element statements of the .subckt at lines[start], up to its .ends."""
    body = []
    for number, line in lines[start + 1:]:
        word = line.split()[0].lower()
        if word == ".ends":
            if len(line.split()) > 1 and line.split()[1].lower() != name.lower():
                raise NetlistError(f"line {number}: {line!r} closes .subckt {name}")
            return body
        if word.startswith("."):
            raise NetlistError(f"line {number}: unexpected {word} inside .subckt {name}")
        body.append((number, line))
    raise NetlistError(f".subckt {name} has no .ends")


def _devices(lines, subckts, globals_, name, path, names, connect, within):
    """The MOS devices of .subckt `name` instantiated at `path` (a prefix of lower-case instance
    names, "" for the cell itself; `names` the same with the names' own case), its ports on the
    nodes `connect` gives; `within` the subckts above it, for a subckt that holds itself."""
    def node(n):
        n = n.lower()
        if n in GROUND:
            return "0"
        if n in connect:
            return connect[n]
        return n if n in globals_ else path + n

    devices = []
    for number, line in _body(lines, subckts[name], name):
        found = _element(number, line, subckts)
        if found is None:
            continue
        what, positional = found
        if what == "mos":
            nodes = [node(n) for n in positional[1:-1]]
            model = positional[-1].lower()
            devices.append(Device(names + positional[0], model, *nodes, thin=model in THIN))
            continue
        inner = positional[-1].lower()
        if inner in within:
            raise NetlistError(f"line {number}: .subckt {inner} holds itself ({' > '.join(within + (inner,))})")
        start = subckts[inner]
        ports = _ports(*lines[start])
        nodes = positional[1:-1]
        if len(nodes) != len(ports):
            raise NetlistError(f"line {number}: {len(nodes)} nodes for the {len(ports)} ports of {inner}: {line!r}")
        devices += _devices(lines, subckts, globals_, inner, f"{path}{positional[0].lower()}.",
                            f"{names}{positional[0]}.", {p: node(n) for p, n in zip(ports, nodes)}, within + (inner,))
    return devices


def global_nodes(text):
    """The nodes that the .global lines of a netlist or header name, lower case, ground left out."""
    return {w for _, line in _joined_lines(text) if line.lower().split()[0] == ".global"
            for w in line.lower().split()[1:] if w not in GROUND}


def read_subckt(text, cell, also_global=()):
    """Ports and devices of .subckt `cell` (names compared without case; nodes lower case,
    as ngspice names them), with the devices of every subckt it instantiates (see the module's
    docstring for their names); `also_global` are nodes that another file of the deck (the
    header) makes .global."""
    lines = _joined_lines(text)
    subckts, globals_ = {}, {n.lower() for n in also_global} - set(GROUND)
    for i, (_, line) in enumerate(lines):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1:
            subckts.setdefault(words[1], i)
        elif words[0] == ".global":
            globals_.update(w for w in words[1:] if w not in GROUND)
    if cell.lower() not in subckts:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    ports = _ports(*lines[subckts[cell.lower()]])
    devices = _devices(lines, subckts, globals_, cell.lower(), "", "", {p: p for p in ports}, (cell.lower(),))
    return Subckt(cell, ports, tuple(devices), tuple(sorted(globals_)))


def read_devices(text, cell):
    """The MOS devices of .subckt `cell`, each with its thin flag."""
    return list(read_subckt(text, cell).devices)


def _check_waveforms(t, volts, devices):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2 or not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise RunError("the time array is empty, not finite or not increasing")
    for device in devices:
        for node in (device.d, device.g, device.s, device.b):
            if node == "0":
                continue
            if node not in volts:
                raise RunError(f"no waveform for node {node} of {device.name}")
            v = np.asarray(volts[node], dtype=float)
            if v.shape != t.shape or not np.all(np.isfinite(v)):
                raise RunError(f"the waveform of node {node} is not finite or not as long as time")
    return t


def stress(t, volts, devices, mask=None):
    """For each thin device, {pair: (max |difference|, time)} over the samples in `mask`
    (all samples when None); and the worst of all as a Stress.  `volts` maps node -> array;
    node "0" is ground."""
    t = _check_waveforms(t, volts, devices)
    mask = np.ones(len(t), bool) if mask is None else np.asarray(mask, bool)
    if not mask.any():
        raise RunError("no sample in the window to measure")
    node = lambda n: np.zeros(len(t)) if n == "0" else np.asarray(volts[n], dtype=float)
    table, worst = {}, None
    for device in (d for d in devices if d.thin):
        table[device.name] = {}
        for pair, a, b in PAIRS:
            diff = np.where(mask, np.abs(node(getattr(device, a)) - node(getattr(device, b))), -np.inf)
            i = int(np.argmax(diff))
            table[device.name][pair] = (float(diff[i]), float(t[i]))
            if worst is None or diff[i] > worst.value:
                worst = Stress(float(diff[i]), device, pair, float(t[i]))
    if worst is None:
        raise RunError("no thin device to measure")
    return table, worst


def settled(t, volts, devices, hold, states):
    """The worst stress over the last 10 % of each of `states` holds of `hold` seconds
    (hold k spans k*hold to (k+1)*hold)."""
    t = np.asarray(t, dtype=float)
    worst = None
    for k in range(states):
        mask = (t >= (k + 1 - SETTLED_SHARE) * hold) & (t <= (k + 1) * hold)
        if not mask.any():
            raise RunError(f"no sample in the settled window of vector {k + 1}")
        _, w = stress(t, volts, devices, mask)
        if worst is None or w.value > worst.value:
            worst = w
    return worst


def verdict(value, limit=LIMIT_V):
    """True when `value` is within the limit (value <= limit)."""
    if not math.isfinite(value):
        raise ValueError(f"stress value {value} is not finite")
    return value <= limit


def pwl(levels, hold, slew):
    """PWL points of one input: levels[k] is held from k*hold, reached by a ramp of `slew`."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        points += [(k * hold, levels[k - 1]), (k * hold + slew, levels[k])]
    return " ".join(f"{x:.6g} {y:.6g}" for x, y in points)


def parse_vectors(vectors, inputs, levels):
    """Each vector 'A=0,B=1' (or 'A=0 B=1', or a bit string in the order of `inputs`)
    as {input: volts}: 0 is 0 V, 1 is the input's level, and '2.5v' is 2.5 V."""
    out = []
    for text in vectors:
        if "=" not in text:
            if len(text) != len(inputs):
                raise ValueError(f"vector {text!r}: {len(text)} bits for {len(inputs)} inputs")
            pairs = list(zip(inputs, text))
        else:
            pairs = [p.split("=", 1) for p in re.split(r"[,\s]+", text.strip())]
            if any(len(p) != 2 for p in pairs):
                raise ValueError(f"vector {text!r}: cannot parse")
            pairs = [(pin.lower(), value) for pin, value in pairs]
        if sorted(p for p, _ in pairs) != sorted(inputs):
            raise ValueError(f"vector {text!r} does not set each of {', '.join(inputs)} once")
        state = {}
        for pin, value in pairs:
            value = value.lower()
            if value in ("0", "1"):
                state[pin] = levels[pin] * int(value)
            elif value.endswith("v") and NUMBER.match(value[:-1]):
                state[pin] = float(value[:-1])
            else:
                raise ValueError(f"vector {text!r}: {pin}={value} is neither 0, 1 nor volts")
        out.append(state)
    return out


def saved_nodes(subckt):
    """Each node a thin device touches, with its ngspice vector: a port or a .global node by
    its top-level name, an internal node as xdut.NODE (xdut.xinst.NODE inside an instance);
    ground is not saved."""
    nodes = sorted({n for d in subckt.devices if d.thin for n in (d.d, d.g, d.s, d.b)} - {"0"})
    return {n: f"v({n})" if n in subckt.ports or n in subckt.globals else f"v(xdut.{n})" for n in nodes}


def node_vector(subckt, node):
    """ngspice's name of a node of the cell: a port or .global node by its own, an internal node as xdut.NODE."""
    return node if node in subckt.ports or node in subckt.globals else f"xdut.{node}"


def deck(subckt, netlist, header, supplies, states, hold, slew, points, loads, out):
    """The ngspice deck of one run; .option seed=1 unless the header sets a seed."""
    stop = len(states) * hold
    step = stop / points
    vectors = " ".join(saved_nodes(subckt).values())
    seed = [] if re.search(r"^\s*\.options?\b.*\bseed\s*=", Path(header).read_text(),
                           re.IGNORECASE | re.MULTILINE) else [".option seed=1"]
    lines = [f"* huvox overvoltage check of {subckt.name}: {len(states)} vectors of {hold:g} s, "
             f"ramps of {slew:g} s", *seed, f".include {header}", f".include {netlist}"]
    lines += [f"v_{pin} {pin} 0 dc {volts:.6g}" for pin, volts in supplies.items()]
    lines += [f"v_{pin} {pin} 0 pwl({pwl([s[pin] for s in states], hold, slew)})" for pin in states[0]]
    lines += [f"c_{pin} {pin} 0 {cap}" for pin, cap in loads.items()]
    lines += [f"xdut {' '.join(subckt.ports)} {subckt.name}", ".control", f"save {vectors}",
              f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {out} {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wrdata(path, vectors, stop, points):
    """(time, {vector: array}) from a wrdata file with one time column and a header row
    (huvox.measure.read_wrdata); raises RunError on a missing, garbled, short or non-finite
    file, or one with fewer rows than steps or that stops before `stop`."""
    if not Path(path).is_file() or Path(path).read_text().split()[:1] != ["time"]:
        raise RunError(f"{path}: no wrdata file with a header row")
    try:
        data = measure.read_wrdata(path, list(vectors))
    except measure.MeasureError as error:
        raise RunError(str(error)) from None
    t = data.pop("time")
    if len(t) < points or t[-1] < stop * (1 - 1e-6):
        raise RunError(f"{path}: short, {len(t)} rows up to {t[-1]:g} s for {points} steps to {stop:g} s")
    return t, data


def run_ngspice(workdir, deck_text, out, state=None):
    """Run one deck in `workdir` by huvox.spice.run (the kit's .spiceinit, one thread,
    PDK=ihp-sg13g2), which removes `out` first and fails if the run does not write it again, or
    if the operating points from both guesses of `state` differ; returns the log, or raises
    RunError with ngspice's complaint."""
    try:
        return spice.run(deck_text, workdir, "overvoltage", outputs=[out], state=state)
    except spice.SpiceError as error:
        raise RunError(f"ngspice failed: {error}") from None


def _assignments(items, what):
    out = {}
    for item in items or []:
        pin, sep, value = item.partition("=")
        if not sep or not pin:
            raise ValueError(f"{what} {item!r} is not PIN=VALUE")
        out[pin.lower()] = value
    return out


def _describe(w):
    d = w.device
    return (f"{d.name} {d.model} (d={d.d} g={d.g} s={d.s} b={d.b}) "
            f"|V{w.pair}| {w.value:.4f} V at {w.time * 1e9:.4f} ns")


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m huvox.overvoltage", description=__doc__.split("\n")[0])
    p.add_argument("--netlist", required=True, type=Path, help="extracted netlist")
    p.add_argument("--cell", required=True)
    p.add_argument("--header", required=True, type=Path, help="signoff's $SIGNOFF_HEADER")
    p.add_argument("--inputs", required=True, nargs="+", help="input pins (space or comma separated)")
    p.add_argument("--vectors", required=True, nargs="+",
                   help="one per held state: 'A=0', 'VIN=1,S1=0,S0=1' or '101'; 1 is the pin's level, '2.5v' is volts")
    p.add_argument("--supply", action="append", required=True, help="PIN=VOLTS, a DC source")
    p.add_argument("--level", action="append", help="PIN=VOLTS, an input's high level (default VDDL's)")
    p.add_argument("--load", action="append", help="PIN=CAP to ground, in SPICE units (e.g. Y=45f)")
    p.add_argument("--hold-ns", type=float, required=True)
    p.add_argument("--slew-ps", type=float, required=True)
    p.add_argument("--points", type=int, default=4000, help="transient steps over the whole run")
    p.add_argument("--limit", type=float, default=LIMIT_V)
    p.add_argument("--workdir", required=True, type=Path)
    p.add_argument("--nodeset", action="append",
                   help="NODE=LEVEL/OTHER, a latch node's level at the first vector and its opposite level")
    p.add_argument("--nodeset-within", type=float, help="VOLTS: how far apart the operating points from both "
                   "guesses may put a --nodeset node; needed with --nodeset")
    p.error = lambda message: (print(f"overvoltage: {message}", file=sys.stderr), sys.exit(2))
    a = p.parse_args(argv)
    try:
        for path, what in ((a.netlist, "netlist"), (a.header, "header")):
            if not path.is_file():
                raise ValueError(f"no {what} file {path}")
        subckt = read_subckt(a.netlist.read_text(), a.cell, global_nodes(a.header.read_text()))
        supplies = {k: float(v) for k, v in _assignments(a.supply, "--supply").items()}
        loads = _assignments(a.load, "--load")
        if not all(NUMBER.match(c) for c in loads.values()):
            raise ValueError(f"a --load is not a SPICE number: {a.load}")
        inputs = [pin.lower() for item in a.inputs for pin in item.split(",") if pin]
        given = _assignments(a.level, "--level")
        if set(given) - set(inputs):
            raise ValueError(f"--level for a pin that is not an input: {' '.join(set(given) - set(inputs))}")
        levels = {pin: float(given.get(pin, supplies.get("vddl", "nan"))) for pin in inputs}
        for pin in list(supplies) + list(loads) + inputs:
            if pin not in subckt.ports:
                raise ValueError(f"{pin} is not a port of {a.cell} ({' '.join(subckt.ports)})")
        if set(supplies) & set(inputs) or len(set(inputs)) != len(inputs):
            raise ValueError("an input is named twice or is also a supply")
        if any(math.isnan(v) for v in levels.values()):
            raise ValueError("an input has no --level and there is no VDDL supply to default to")
        hold, slew = a.hold_ns * 1e-9, a.slew_ps * 1e-12
        if not (0 < slew < (1 - SETTLED_SHARE) * hold) or a.points < 10:
            raise ValueError("need 0 < slew < 90 % of the hold, and at least 10 points")
        states = parse_vectors(a.vectors, inputs, levels)
        guesses = _assignments(a.nodeset, "--nodeset")
        if guesses and not (a.nodeset_within and a.nodeset_within > 0):
            raise ValueError("--nodeset needs --nodeset-within, a positive number of volts")
        nodes_of = {n for d in subckt.devices for n in (d.d, d.g, d.s, d.b)}
        state = {}
        for node, volts in guesses.items():
            if node not in nodes_of:
                raise ValueError(f"--nodeset {node}: {a.cell} has no node {node}")
            try:
                level, other = (float(word) for word in volts.split("/"))
            except ValueError:
                level = other = math.nan
            if not (math.isfinite(level) and math.isfinite(other)):
                raise ValueError(f"--nodeset {node}={volts}: not two numbers of volts, LEVEL/OTHER")
            state[node_vector(subckt, node)] = spice.Latch(level, other, a.nodeset_within)
    except (ValueError, OSError) as e:
        print(f"overvoltage: {e}", file=sys.stderr)
        return 2
    thin = [d for d in subckt.devices if d.thin]
    if not thin:
        print(f"no thin device in {a.cell}: nothing for the stress check to measure", file=sys.stderr)
        return 3
    nodes = saved_nodes(subckt)
    out = "overvoltage.data"
    try:
        text = deck(subckt, a.netlist.resolve(), a.header.resolve(), supplies, states, hold, slew,
                    a.points, loads, out)
        started = time.monotonic()
        run_ngspice(a.workdir, text, out, state)
        t, data = read_wrdata(a.workdir / out, [v.lower() for v in nodes.values()],
                              len(states) * hold, a.points)
        volts = {n: data[v.lower()] for n, v in nodes.items()}
        _, worst = stress(t, volts, thin)
        calm = settled(t, volts, thin, hold, len(states))
    except (RunError, OSError) as e:
        print(f"overvoltage: {e}", file=sys.stderr)
        return 1
    print(f"lv_max_v = {worst.value:.4f}")
    print(f"lv_settled_v = {calm.value:.4f}")
    print(f"lv_thin_devices = {len(thin)}")
    print(f"# worst {_describe(worst)}; settled worst {_describe(calm)}; limit {a.limit:g} V: "
          f"{'within' if verdict(worst.value, a.limit) else 'over'}; ngspice {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
