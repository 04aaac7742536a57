"""Write reports/kit-comparison.md: huvox's converters beside the kit's own, by the same benches
(huvox.benches), at the same corners and loads.

hu_lsup_1 and hu_lsdn_1 run from their extracted and their schematic netlists beside the kit's
sg13g2_LevelUp and sg13g2_LevelDown, which come from the kit's own netlist and so carry no
parasitics. The kit has no universal level converter, so hu_ulc_1 stands in up mode beside the
kit's up-converter and in down mode beside its down-converter. The report names the command and
the commit it ran at, and a run on a tree with changes says so.
"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

from huvox import benches, spice, ulc_benches

REPO = Path(__file__).resolve().parent.parent
KIT_IO = Path("ihp-sg13g2/libs.ref/sg13g2_io")
KIT_SPI = "$PDK_ROOT" + f"/{KIT_IO}/spice/sg13g2_io.spi"
KIT_GDS = "$PDK_ROOT" + f"/{KIT_IO}/gds/sg13g2_io.gds"
CLOAD = "45f"


@dataclasses.dataclass(frozen=True)
class Row:
    label: str
    cell: str  # the huvox cell whose pins (pins.toml) the benches take
    netlist: str
    subckt: str
    ports: str  # huvox.benches --ports
    gds: str
    source: str  # where the netlist comes from, for the report
    kit: bool = False  # a kit cell: placement box from its Metal1 extent, not a LEF
    extra: tuple = ()  # further huvox.benches arguments


# The kit's sg13g2_LevelDown: its pad resistor and antenna diodes need the kit's resistor and diode
# models, and its rppd's body is the kit's substrate net sub!, which the file leaves local to each
# subckt (ngspice would float it: "singular matrix" at xdut.xsecondprot.sub!).
KIT_PASSIVE_ARGS = ("--passive-models", "--substrate", "sub!")
# The kit's sg13g2_LevelDown as the kit ships it does not simulate: in every bench, at tt and ss,
# ngspice stops with "Timestep too small" at XDN, the dantenna diode (its darea model) from core to
# iovss, or runs into huvox.spice's hang guard (the run of issue 8, recorded in signoff/pending under
# brief:report:kit_comparison); the kit's tracker has the same trouble with a darea instance in
# sg13g2_IOPadIn (IHP-Open-PDK issue 921, open). The row therefore simulates the kit's netlist
# less that one line, and says so in its label; the diode's own DC current (0.46 nA at 3.3 V and
# 25 C, by an operating point) is then missing from the A-high leakage.
LESS_XDN = "build/kitcompare/sg13g2_io_less_XDN.spi"
XDN_LINE = re.compile(r"(?m)^XDN iovss core dantenna l=3\.1um w=0\.64um\n")


def write_less_xdn(kit=KIT_SPI, out=LESS_XDN):
    """The kit's sg13g2_io.spi less XDN's line, whose first line says so; stops unless that line is there once."""
    text = expand(kit).read_text()
    if len(XDN_LINE.findall(text)) != 1:
        raise SystemExit(f"kitcompare: {kit} does not hold XDN's line exactly once; the kit has changed")
    path = REPO / out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {out}: written by huvox.kitcompare from the kit's sg13g2_io.spi, less the line of XDN "
                    "(a dantenna diode that stops ngspice)\n" + XDN_LINE.sub("", text))
    return path
ROWS = [
    Row("hu_lsup_1, extracted", "hu_lsup_1", "build/extracted/hu_lsup_1.spice", "hu_lsup_1", "",
        "build/gds/hu_lsup_1.gds", "signoff extract"),
    Row("hu_lsup_1, schematic", "hu_lsup_1", "netlist/hu_lsup_1.spice", "hu_lsup_1", "", "build/gds/hu_lsup_1.gds",
        "netlist/hu_lsup_1.spice"),
    Row("sg13g2_LevelUp (kit)", "hu_lsup_1", KIT_SPI, "sg13g2_LevelUp", "A=i,Y=o,VDDL=vdd,VDDH=iovdd,VSS=vss", KIT_GDS,
        "the kit's sg13g2_io.spi", kit=True),
    Row("hu_lsdn_1, extracted", "hu_lsdn_1", "build/extracted/hu_lsdn_1.spice", "hu_lsdn_1", "",
        "build/gds/hu_lsdn_1.gds", "signoff extract"),
    Row("hu_lsdn_1, schematic", "hu_lsdn_1", "netlist/hu_lsdn_1.spice", "hu_lsdn_1", "", "build/gds/hu_lsdn_1.gds",
        "netlist/hu_lsdn_1.spice"),
    Row("sg13g2_LevelDown (kit) less XDN", "hu_lsdn_1", LESS_XDN, "sg13g2_LevelDown",
        "A=pad,Y=core,VDDL=vdd,VDDH=iovdd,VSS=vss,VSS=iovss", KIT_GDS,
        "the kit's sg13g2_io.spi less the line of XDN, the dantenna diode from core to iovss in "
        "sg13g2_SecondaryProtection (written to build/kitcompare/ at each run), with the kit's resistor and diode "
        "sections (res_typ and dio_tt at tt, res_wcs and dio_ss at ss) and sub! held at VSS", kit=True,
        extra=KIT_PASSIVE_ARGS),
]
ULC_ROWS = [
    Row("hu_ulc_1, extracted", "hu_ulc_1", "build/extracted/hu_ulc_1.spice", "hu_ulc_1", "", "build/gds/hu_ulc_1.gds",
        "signoff extract"),
    Row("hu_ulc_1, schematic", "hu_ulc_1", "netlist/hu_ulc_1.spice", "hu_ulc_1", "", "build/gds/hu_ulc_1.gds",
        "netlist/hu_ulc_1.spice"),
]
BENCHES = [("loads", ["--cload", CLOAD]), ("static", []), ("vin", []), ("stress", [])]
ULC_BENCHES = [("loads", ["--cload", CLOAD, "--drive", "ramp"])]  # the kit rows' ramp
# Each table's direction, by the (input's, output's) supply of its cells.
DIRECTIONS = {("VDDL", "VDDH"): ("Up-converters", "A in the VDDL domain, Y in the VDDH domain"),
              ("VDDH", "VDDL"): ("Down-converters", "A in the VDDH domain, Y in the VDDL domain")}


def expand(path):
    return Path(os.path.expandvars(path))


def run_bench(row, corner, bench, extra):
    folder = REPO / "build" / "kitcompare" / row.subckt / ("extracted" if "extracted" in row.label else "plain") / corner / bench
    args = [sys.executable, "-m", "huvox.benches", bench, "--cell", row.cell, "--corner", corner, "--netlist",
            str(expand(row.netlist)), "--subckt", row.subckt, "--dir", str(folder), *extra, *row.extra]
    if row.ports:
        args += ["--ports", row.ports]
    done = subprocess.run(args, cwd=REPO, capture_output=True, text=True, env=benches.outside_signoff())
    if done.returncode:
        raise SystemExit(f"kitcompare: {' '.join(args[2:])} failed: {done.stderr.strip()}")
    return benches.read_figures(done.stdout)


def area(gds, name):
    """(the bounding box of all the cell's shapes, that of its Metal1 shapes), in um2."""
    script = ("import sys, klayout.db as db; ly = db.Layout(); ly.read(sys.argv[1]); c = ly.cell(sys.argv[2]); "
              "b = c.dbbox(); m = c.dbbox_per_layer(ly.layer(8, 0)); "
              "print(b.width() * b.height(), m.width() * m.height())")
    done = subprocess.run([os.environ.get("PYTHON_EXE", sys.executable), "-c", script, str(expand(gds)), name],
                          capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"kitcompare: no area of {name} from {gds}: {done.stderr.strip()}")
    sizes = tuple(float(word) for word in done.stdout.split())
    if len(sizes) != 2 or not all(size > 0 for size in sizes):
        raise SystemExit(f"kitcompare: no area of {name} from {gds}: klayout printed {done.stdout.strip()!r}")
    return sizes


def placement(row, metal1):
    """The placement box: the LEF's SIZE for huvox's cells (lef/CELL.lef, which must exist); the kit gives
    no LEF macro or prBoundary for its converters, so their Metal1 extent stands in."""
    if row.kit:
        return metal1, "Metal1 extent"
    lef = REPO / "lef" / f"{row.subckt}.lef"
    if not lef.is_file():
        raise SystemExit(f"kitcompare: no lef/{row.subckt}.lef for the placement area of {row.label}")
    found = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text())
    if not found:
        raise SystemExit(f"kitcompare: lef/{row.subckt}.lef has no SIZE")
    return float(found[1]) * float(found[2]), "LEF SIZE"


def direction(row):
    """(input's supply, output's supply) of the row's cell, from its pins.toml."""
    try:
        _, _, in_supply, out_supply = benches.signal_pins(row.cell)
    except benches.BenchError as error:
        raise SystemExit(f"kitcompare: {row.label}: {error}") from None
    if (in_supply, out_supply) not in DIRECTIONS:
        raise SystemExit(f"kitcompare: {row.cell} converts {in_supply} to {out_supply}, neither up nor down")
    return in_supply, out_supply


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO, capture_output=True,
                           text=True).stdout.strip()
    return head + (" (with uncommitted changes)" if dirty else "")


def supply_volts(corner, supply):
    return {"VDDL": corner.vddl, "VDDH": corner.vddh}[supply]


def table(rows, results, areas, corners, volts):
    """The lines of one table: a row per cell and corner."""
    lines = ["| cell | corner | area, all shapes (um2) | area, placement (um2) | Td rise (ns) | Td fall (ns) | "
             "energy per toggle (fJ) | leakage, A low / high (pW) | min_convert_v (V) | lv_max_v (V) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        in_supply, _ = direction(row)
        size, box, how = areas[row.label]
        for corner in corners:
            loads, static = results[(row.label, corner, "loads")], results[(row.label, corner, "static")]
            vin, stress = results[(row.label, corner, "vin")], results[(row.label, corner, "stress")]
            c = volts[corner]
            # the input's driver delivers power only while A is high, at its domain's supply
            leak = [(static[f"iddq_vddl_{s}_ua"] * c.vddl + static[f"iddq_vddh_{s}_ua"] * c.vddh
                     + static[f"iin_{s}_ua"] * (supply_volts(c, in_supply) if s == "hi" else 0.0)) * 1e6 for s in ("lo", "hi")]
            lines.append(f"| {row.label} | {corner} | {size:.2f} | {box:.2f} ({how}) | {loads['tdr_ns']:.3f} | "
                         f"{loads['tdf_ns']:.3f} | {loads['e_toggle_fj']:.0f} | {leak[0]:.1f} / {leak[1]:.1f} | "
                         f"{vin['min_convert_v']:.2f} | {stress['lv_max_v']:.3f} |")
    return lines


def figure(results, row, corner, name):
    """One figure of a row's loads run; stops where the bench printed none or no finite one."""
    value = results[(row.label, corner, "loads")].get(name)
    if value is None or not math.isfinite(value):
        raise SystemExit(f"kitcompare: the loads bench on {row.label} at {corner} printed no {name}")
    return value


def ulc_kits(cell, rows=ROWS):
    """{mode: the kit rows that convert between the mode's supplies} for a ULC; stops on a mode with none."""
    try:
        tables = ulc_benches.ulc_tables(cell)
    except benches.BenchError as error:
        raise SystemExit(f"kitcompare: {cell}: {error}") from None
    if tables is None:
        raise SystemExit(f"kitcompare: {cell} has no [select] table in its pins.toml")
    kits = {mode: [row for row in rows if row.kit and direction(row) == supplies]
            for mode, supplies in tables.modes.items()}
    for mode, found in kits.items():
        if not found:
            raise SystemExit(f"kitcompare: no kit cell converts from {tables.modes[mode][0]} to "
                             f"{tables.modes[mode][1]} beside {cell}'s {mode} mode")
    return kits


def ulc_table(mode, ulc_rows, kit_rows, results, areas, corners):
    """One mode's table: each ULC row's figures of that mode, then the kit rows' own."""
    lines = ["| cell | corner | area, all shapes (um2) | area, placement (um2) | Td rise (ns) | Td fall (ns) | "
             "energy per toggle (fJ) |", "|---|---|---|---|---|---|---|"]
    names = [(row, (f"tdr_{mode}_ns", f"tdf_{mode}_ns", f"e_toggle_{mode}_fj")) for row in ulc_rows]
    names += [(row, ("tdr_ns", "tdf_ns", "e_toggle_fj")) for row in kit_rows]
    for row, (rise, fall, energy) in names:
        size, box, how = areas[row.label]
        for corner in corners:
            lines.append(f"| {row.label} | {corner} | {size:.2f} | {box:.2f} ({how}) | "
                         f"{figure(results, row, corner, rise):.3f} | {figure(results, row, corner, fall):.3f} | "
                         f"{figure(results, row, corner, energy):.0f} |")
    return lines


def ulc_prose(cell, kits, corners, volts):
    """The ULC section's text: which kit cell stands beside each mode and what the figures are."""
    tables = ulc_benches.ulc_tables(cell)
    selects = " ".join(tables.selects)
    # the one-input loads bench spreads POINTS over its run: 1 ns, the input's ramp, two holds
    step = (1.0 + benches.ramp_ns() + 2 * benches.HOLD_NS) / benches.POINTS * 1e3
    ulc_step = 1e3 / ulc_benches.LOADS_STEPS_PER_NS
    beside = " and ".join(f"in {mode} mode ({selects} = {tables.key(mode)}) beside {' and '.join(row.subckt for row in rows)}"
                       for mode, rows in kits.items())
    loads = " and ".join(f"C*{tables.modes[mode][1]}^2 in {mode} mode ("
                      + ", ".join(f"{benches.farads(CLOAD) * supply_volts(volts[c], tables.modes[mode][1]) ** 2 / 1e-15:.0f} "
                                  f"fJ at {c}" for c in corners) + ")" for mode in kits)
    return ["## Universal level converter", "",
            f"The kit has no universal level converter, so {cell} is set beside its nearest cells, one per mode: "
            f"{beside}. The kit rows are those of the tables above, from the same run. The kit's netlists have no "
            f"parasitics, so {cell}'s schematic rows are the like-for-like ones. The areas are those of the whole "
            f"{cell}, which holds both converters, the select decoder and the enable shifters, beside a kit cell that "
            "converts one way.", "",
            f"{cell}'s figures come from the ulc_loads bench (`huvox.benches loads --cell {cell} --cload 45f "
            "--drive ramp`), which pulses VIN once in each mode, each mode in a run of its own, with VIN driven by "
            "the bench's ramp alone. The ulc_td45 row also takes VIN from the library's own cells, which is slower; "
            "the ULC report gives those figures. It shares the kit rows' loads bench's input "
            "slew, 45 fF load, thresholds and energy window (huvox.benches toggle_energy), and differs only in its "
            f"time step ({ulc_step:.2f} ps, against {step:.2f} ps). "
            "Td rise and fall run from VIN's 50 % of the mode's input supply to VOUT's 50 % of the mode's output "
            "supply: VDDH in up mode and VDDL in down mode. Note that these are not the thresholds of "
            f"{cell}'s Liberty, which times VOUT against VDDL in both modes. Energy per toggle is what VDDL and VDDH "
            f"deliver over one rise and one fall of VIN, leakage excluded. It includes the load's {loads}. The "
            "drivers of VIN, S1 and S0 are not counted, as in the tables above. Both converters of the cell follow "
            "VIN in every mode and only their outputs are disabled ('hu_ulc_1 on its schematic and extracted "
            "netlists', section 'Block states and S1 = S0 = 1'), so each mode's energy also holds the switching of "
            "the other mode's converter.", ""]


def prose(rows, corners, volts):
    """What one table's figures are, for its direction: the load's energy is C times the output domain's
    supply squared; the bench names are those of the specification's rows for its huvox cell."""
    in_supply, out_supply = direction(rows[0])
    title, domains = DIRECTIONS[(in_supply, out_supply)]
    ours = sorted({row.cell for row in rows if not row.kit})
    kits = [row.subckt for row in rows if row.kit]
    if not ours:
        raise SystemExit(f"kitcompare: the {title.lower()} table has no huvox cell to name its benches by")
    prefixes = sorted({cell.removeprefix("hu_").rsplit("_", 1)[0] for cell in ours})
    names = lambda bench: " and ".join(f"{prefix}_{bench}" for prefix in prefixes)
    load = ", ".join(f"{benches.farads(CLOAD) * supply_volts(volts[c], out_supply) ** 2 / 1e-15:.0f} fJ at {c}"
                     for c in corners)
    kit_note = (f" The kit's {' and '.join(kits)} is simulated from the kit's own netlist, which has no parasitics: "
                f"compare it with the schematic row of {' and '.join(ours)}; the extracted row is what signoff "
                "signs off." if kits else "")
    if any(row.netlist == LESS_XDN for row in rows):
        kit_note += (" sg13g2_LevelDown as the kit ships it does not simulate (ngspice stops at XDN, the dantenna "
                     "diode from core to iovss in its secondary protection, in every bench at tt and ss, the run of issue 8; IHP-Open-PDK "
                     "issue 921 reports the same with a darea instance), so its row is the kit's netlist less that one "
                     "diode: its A-high leakage lacks the diode's own current, about 0.46 nA at 3.3 V and 25 C. Its "
                     "areas include that secondary protection (a resistor and two diodes for a pad), which hu_lsdn_1 "
                     "does not carry.")
    return [f"## {title}", "",
            f"{domains}.{kit_note} Energy per toggle is what the supplies (VDDL and VDDH) deliver over one rise and "
            f"one fall of the input, leakage excluded, with the load's C*{out_supply}^2 ({load}) included. Leakage "
            f"is the settled power of all sources (both supplies and the input's driver at {in_supply}), input low "
            f"/ high. min_convert_v is the {names('vin')} bench's least input amplitude from which every higher "
            f"0.1 V step converts (45 fF); lv_max_v the {names('stress')} bench's largest voltage across a thin "
            "device, transients included (huvox.overvoltage, the Liberty tables' fastest input edge).", ""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", default="reports/kit-comparison.md")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    command = shlex.join([".venv/bin/python", "-m", "huvox.kitcompare", *(sys.argv[1:] if argv is None else argv)])
    spice.pdk_root()
    volts = spice.corners()
    corners = list(volts)
    groups, areas = {}, {}
    for row in ROWS:  # what needs no simulation first, so that a missing GDS or LEF fails before the runs
        groups.setdefault(direction(row), []).append(row)
        size, metal1 = area(row.gds, row.subckt)
        areas[row.label] = (size, *placement(row, metal1))
    ulc = ULC_ROWS[0].cell
    kits = ulc_kits(ulc)
    for row in ULC_ROWS:
        size, metal1 = area(row.gds, row.subckt)
        areas[row.label] = (size, *placement(row, metal1))
    write_less_xdn()
    jobs = [(row, corner, bench, extra) for row in ROWS for corner in corners for bench, extra in BENCHES]
    jobs += [(row, corner, bench, extra) for row in ULC_ROWS for corner in corners for bench, extra in ULC_BENCHES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = dict(zip([(row.label, corner, bench) for row, corner, bench, _ in jobs],
                           pool.map(lambda job: run_bench(*job), jobs)))
    lines = ["<!-- reports/kit-comparison.md: generated by huvox.kitcompare (make kit-comparison); remake it so -->",
             "# Kit comparison", "",
             f"Made by `{command}` (make kit-comparison) at commit {commit()}: every "
             "figure below is from that run, with the benches of huvox.benches (loads, static, vin and stress, the "
             "benches of the specification's lsup_* and lsdn_* rows, and for hu_ulc_1 loads, that of its ulc_* "
             "rows), at the locked corners, 45 fF on the output, "
             "the benches' input slew (0.0966 ns, 20-80 %). The 'all shapes' area is the bounding box of every "
             "layer, which can reach past the placement box; the placement area "
             "is huvox's LEF SIZE, and, since the kit gives neither a LEF macro nor a prBoundary for its "
             "converters, their Metal1 extent.", ""]
    for rows in groups.values():
        lines += prose(rows, corners, volts) + table(rows, results, areas, corners, volts) + [""]
    lines += ulc_prose(ulc, kits, corners, volts)
    for mode, rows in kits.items():
        supplies = ulc_benches.ulc_tables(ulc).modes[mode]
        lines += [f"### {mode.capitalize()} mode", "", f"VIN in the {supplies[0]} domain, VOUT in the {supplies[1]} domain.", ""]
        lines += ulc_table(mode, ULC_ROWS, rows, results, areas, corners) + [""]
    lines += ["Netlists: " + "; ".join(f"{row.label}: {row.source}" for row in ROWS + ULC_ROWS) + "."]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"kitcompare: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
