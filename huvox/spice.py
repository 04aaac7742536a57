"""ngspice for the characteriser and the benches: the locked corners, the kit's model lines,
and one run in its own folder.

Corners come from the specification (signoff/huvox.limits.toml, [[corner]]): name, process,
VDDL (vdd), VDDH (params.vddh) and temperature. Every run gets a copy of the kit's
.spiceinit with `set num_threads=1` in its folder and PDK=ihp-sg13g2 in its environment
(the machine may name another kit there), so one ngspice process runs one thread.
"""

import dataclasses
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
LIMITS = REPO / "signoff" / "huvox.limits.toml"
KIT = "ihp-sg13g2"
# The log lines that void a run: ngspice goes on after some of them.
ERRORS = re.compile(r"(?im)^.*(error|singular matrix|timestep too small|could not find|unknown (subckt|model|parameter)|"
                    r"no such (file|vector)|aborted|cannot|failed|not converge).*$")
# A hang guard only: a run that takes this long fails (it never decides a figure).
HANG_S = 900


class SpiceError(Exception):
    """An ngspice run that failed or printed an error."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vddl: float
    vddh: float
    temp: float


def corners(path=LIMITS):
    """{name: Corner} of the specification, in its order."""
    found = {}
    for entry in tomllib.loads(Path(path).read_text())["corner"]:
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["params"]["vddh"]), float(entry["temp"]))
    return found


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise SpiceError(f"PDK_ROOT must name the folder that holds {KIT}")
    return Path(root)


def model_lines(corner):
    """The kit's MOS model sections at the corner's process, its temperature and a fixed seed;
    raises SpiceError, naming the process and the corner, where a model file has no section
    for that process."""
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    lines = []
    for name in ("cornerMOSlv.lib", "cornerMOShv.lib"):
        path = models / name
        if not path.is_file():
            raise SpiceError(f"no model file {path}")
        text = path.read_text(errors="replace")
        if not re.search(rf"(?im)^\s*\.lib\s+mos_{re.escape(corner.process)}\s*$", text):
            sections = re.findall(r"(?im)^\s*\.lib\s+mos_([a-z]+)\s*$", text)
            raise SpiceError(f"the corner {corner.name}'s process {corner.process!r} has no section in {path}; "
                             f"its processes are {', '.join(sections)}")
        lines.append(f".lib {path} mos_{corner.process}")
    return lines + [".option seed=1", f".temp {corner.temp:g}"]


# The kit's resistor and diode sections that stand for each corner's process. Neither file names
# its sections by the MOS corners' names, so:
# - cornerRES.lib has res_typ, res_bcs and res_wcs (with _mismatch variants). tt takes res_typ
#   (typical sheet resistances, rppd 260 ohm/sq); ss takes res_wcs, the worst case (the highest
#   sheet resistances, rppd 286 ohm/sq), which is the kit's own pairing for its slow corner: the
#   kit's IO input simulation (libs.ref/sg13g2_io/doc/InputPerformance.html) runs its slow
#   corner with ('lvmos_ss', 'hvmos_ss', 'res_wcs', 'dio'); 'dio' is a section that the installed
#   cornerDIO.lib no longer has.
# - cornerDIO.lib has dio_tt, dio_ss and dio_ff, named by its own scheme (typical = tt,
#   -3 sigma = ss), so tt takes dio_tt and ss dio_ss. Each section includes the same diodes.lib
#   and sg13g2_esd.lib (dantenna and dpantenna have no corner); only the Schottky diode's
#   parameters differ between them.
# The table is keyed by process, so ss_m40 (process ss at -40 C) takes ss's sections; each
# corner's temperature comes from model_lines' .temp, which the resistors' and diodes'
# temperature models follow.
PASSIVE_SECTIONS = {"tt": (("cornerRES.lib", "res_typ"), ("cornerDIO.lib", "dio_tt")),
                    "ss": (("cornerRES.lib", "res_wcs"), ("cornerDIO.lib", "dio_ss"))}


def passive_model_lines(corner):
    """The kit's resistor (rppd, rsil, rhigh) and diode (dantenna, dpantenna, ESD) model sections
    at the corner's process, as .lib lines to add after model_lines(corner); raises SpiceError
    where a file or its section is missing or the process has no sections here."""
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    if corner.process not in PASSIVE_SECTIONS:
        raise SpiceError(f"no resistor and diode sections for the process {corner.process!r}; "
                         f"there are {', '.join(PASSIVE_SECTIONS)}")
    lines = []
    for name, section in PASSIVE_SECTIONS[corner.process]:
        path = models / name
        if not path.is_file():
            raise SpiceError(f"no model file {path}")
        if not re.search(rf"(?im)^\s*\.lib\s+{re.escape(section)}\s*$", path.read_text(errors="replace")):
            raise SpiceError(f"{path} has no section {section}")
        lines.append(f".lib {path} {section}")
    return lines


def prepare(folder):
    """A run folder with the kit's .spiceinit, one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copyfile(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")
    return folder


def environment():
    return {**os.environ, "PDK": KIT, "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}


# ngspice's operating-point homotopy: where gmin and source stepping fail (a node with no DC path,
# such as a floating gate), it can still start from a transient ramp of the sources.
FALLBACK = re.compile(r"(?i)singular matrix|gmin stepping failed|source stepping failed")
FALLBACK_DONE = "Transient op finished successfully"
ANY_NODE = "*"
SINGULAR_NODE = re.compile(r"(?im)singular matrix:\s*check node\s+(\S+)")


def fell_back(text):
    """Whether an operating point was found only by ngspice's transient fallback."""
    return FALLBACK_DONE in text


def singular_nodes(text):
    """The nodes that ngspice's singular-matrix warnings name, in lower case."""
    return {node.lower() for node in SINGULAR_NODE.findall(text)}


def judge(stdout, stderr, deck, log, floats=None):
    """Raise SpiceError for the first error line of a run.

    The warnings of an operating point found only by the transient fallback are excused when
    every node they name is one of `floats` (node: why it floats by design; the key ANY_NODE
    stands for every node), and only the lines before the fallback's end: an error later in the
    run is never excused."""
    before, done, after = stderr.partition(FALLBACK_DONE)
    excused = False
    if done:
        nodes = singular_nodes(before)
        unnamed = [] if ANY_NODE in (floats or {}) else sorted(nodes - set(floats or {}))
        if unnamed or not nodes:
            which = f"node {', '.join(unnamed)} has" if unnamed else "a node that ngspice did not name has"
            raise SpiceError(f"ngspice on {deck} found the operating point only by its transient fallback: "
                             f"{which} no DC path; see {log}")
        excused = True
    for text, may_excuse in ((stdout, False), (before, excused), (done + after, False)):
        for match in ERRORS.finditer(text):
            if not (may_excuse and FALLBACK.search(match.group(0))):
                raise SpiceError(f"ngspice on {deck}: {match.group(0).strip()}; see {log}")


INITIAL = "Initial Transient Solution"
SOLUTION_ROW = re.compile(r"^(\S+)\s+(\S+)$")
PRINTED = re.compile(r"(?im)^v\((\S+)\)\s*=\s*(\S+)\s*$")
NODESET = re.compile(r"(?m)^\.nodeset .*$")
CONTROL = re.compile(r"(?ms)^\.control\b.*?^\.endc\b")


@dataclasses.dataclass(frozen=True)
class Latch:
    """A latch node's first guess (the level its inputs set), its opposite guess, and how far
    apart two operating points may put it and still be one."""

    level: float
    other: float
    within: float


def nodeset_line(state, other=False):
    """A .nodeset line that gives each node of `state` ({node: Latch}) its level, or its
    opposite level, as ngspice's first guess; ngspice lets go of it before its last solve."""
    if not state:
        raise SpiceError("a .nodeset needs at least one node")
    return ".nodeset " + " ".join(f"v({node})={latch.other if other else latch.level:.6g}"
                                  for node, latch in state.items())


def initial_solution(text):
    """{node: volts} of the 'Initial Transient Solution' table in an ngspice log, node names in
    lower case; raises SpiceError where the log has no such table or a row cannot be read."""
    _, found, rest = text.partition(INITIAL)
    if not found:
        raise SpiceError(f"the log has no '{INITIAL}' table")
    lines = rest.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.split()[:2] == ["Node", "Voltage"])
    except StopIteration:
        raise SpiceError(f"the log's '{INITIAL}' table has no Node and Voltage columns") from None
    values = {}
    for line in lines[start + 2:]:
        if not line.strip():
            break
        row = SOLUTION_ROW.match(line.strip())
        try:
            values[row[1].lower()] = float(row[2])
        except (TypeError, ValueError):
            raise SpiceError(f"the log's '{INITIAL}' table has the row {line.strip()!r}, which is not a node "
                             "and a number") from None
    if not values:
        raise SpiceError(f"the log's '{INITIAL}' table is empty")
    return values


def printed_voltages(text, nodes):
    """{node: volts} of the `print v(node)` lines of an ngspice log; raises SpiceError for a
    node it does not print or a value that is not a number."""
    found = {}
    for node, value in PRINTED.findall(text):
        try:
            found[node.lower()] = float(value)
        except ValueError:
            raise SpiceError(f"ngspice printed v({node}) = {value!r}, which is not a number") from None
    missing = [node for node in nodes if node.lower() not in found]
    if missing:
        raise SpiceError(f"ngspice printed no v({missing[0]})")
    return {node: found[node.lower()] for node in nodes}


def with_nodeset(deck_text, state):
    """The deck with the .nodeset line of `state` put in before its control block."""
    if NODESET.search(deck_text) or len(CONTROL.findall(deck_text)) != 1:
        raise SpiceError("a deck run with a latch state gives no .nodeset of its own and has one .control block")
    return CONTROL.sub(lambda found: nodeset_line(state) + "\n" + found.group(0), deck_text)


def opposite_deck(deck_text, state):
    """The operating point of the deck from the opposite guess: its .nodeset line turned over and
    its control block an op that prints the latch nodes."""
    if len(NODESET.findall(deck_text)) != 1 or len(CONTROL.findall(deck_text)) != 1:
        raise SpiceError("a deck with a latch state needs one .nodeset line and one .control block")
    text = NODESET.sub(lambda _: nodeset_line(state, other=True), deck_text)
    probes = " ".join(f"v({node})" for node in state)
    return CONTROL.sub(lambda _: f".control\nop\nprint {probes}\nquit\n.endc", text)


def compare_solutions(first, second, state, deck, log):
    """Raise SpiceError unless the operating points from both guesses put every latch node
    within its `within` of each other."""
    for node, latch in state.items():
        if not abs(first[node.lower()] - second[node.lower()]) <= latch.within:
            raise SpiceError(f"ngspice on {deck}: the operating point depends on the .nodeset: {node} is at "
                             f"{first[node.lower()]:.4g} V from the guess of {latch.level:.4g} V and at "
                             f"{second[node.lower()]:.4g} V from the guess of {latch.other:.4g} V, so the latch is "
                             f"left undecided; see {log}")


def check_state(text, state, deck, log, folder, stem, floats=None):
    """Solve the deck's operating point again from the opposite guess (opposite_deck), in
    folder/stem_opposite.cir, and raise SpiceError unless both solutions agree on every latch
    node of `state` ({node: Latch}). The answer is then the circuit's own, whatever state it is."""
    try:
        first = initial_solution(text)
    except SpiceError as error:
        raise SpiceError(f"ngspice on {deck}: {error}, so the operating point's state cannot be read; see {log}") from None
    missing = [node for node in state if node.lower() not in first]
    if missing:
        raise SpiceError(f"ngspice on {deck}: the initial solution has no node {missing[0]}; see {log}")
    if all(latch.level == latch.other for latch in state.values()):
        return
    other = run(opposite_deck(deck.read_text(), state), folder, f"{stem}_opposite", floats=floats)
    try:
        second = printed_voltages(other, list(state))
    except SpiceError as error:
        raise SpiceError(f"ngspice on {folder / (stem + '_opposite.cir')}: {error}") from None
    compare_solutions(first, second, state, deck, folder / f"{stem}_opposite.log")


def run(deck_text, folder, stem, outputs=(), floats=None, state=None):
    """Write folder/stem.cir, run ngspice -b on it there, and return the log's text.

    `outputs` are the files the deck writes: each is removed before the run and must exist after
    it, so a run never hands back an earlier run's file. `floats` names the nodes that may float
    by design, each with its reason (see judge). `state` ({node: Latch}) holds the latch nodes,
    whose .nodeset the run puts in the deck (with_nodeset); the run fails unless the operating
    point from the opposite guess is the same (check_state)."""
    if state:
        deck_text = with_nodeset(deck_text, state)
    folder = prepare(folder)
    deck, log = folder / f"{stem}.cir", folder / f"{stem}.log"
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(), capture_output=True,
                              text=True, timeout=HANG_S)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran over {HANG_S} s on {deck}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode:
        raise SpiceError(f"ngspice exited {done.returncode} on {deck}; see {log}")
    judge(done.stdout, done.stderr, deck, log, floats)
    if state:
        check_state(text, state, deck, log, folder, stem, floats)
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise SpiceError(f"ngspice wrote no {', '.join(missing)} on {deck}; see {log}")
    return text


# The input edge: a straight ramp whose 20-80 % part lasts the slew (huvox architecture, section 7;
# the driver signoff re-simulates with when the library states no driver waveform).
SLEW_LOW_PCT, SLEW_HIGH_PCT = 20, 80


def ramp_ns(slew_ns):
    """The full 0-100 % length of a straight ramp whose 20-80 % part lasts slew_ns."""
    return slew_ns * 100 / (SLEW_HIGH_PCT - SLEW_LOW_PCT)


def subckt_ports(text, name):
    """The ports of `.subckt name` in a netlist's text, in order; None where there is no such subckt."""
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    return found[1].split() if found else None


def dut_lines(title, header, netlist, volts, nodes, subckt):
    """A deck's first lines: its title, the model header, the netlist, the options every huvox run
    takes, a DC source v_NAME on each supply node, and the cell as xdut on `nodes`."""
    lines = [f"* {title}", header.rstrip(), f'.include "{Path(netlist).resolve()}"',
             ".option method=gear reltol=1e-4 chgtol=1e-16"]
    lines += [f"v_{name.lower()} {name.lower()} 0 {value:g}" for name, value in volts.items()]
    return lines + [f"xdut {' '.join(nodes)} {subckt}"]
