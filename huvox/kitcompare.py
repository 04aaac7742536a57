"""Write reports/kit-comparison.md: huvox's converters beside the kit's own, by the same benches
(huvox.benches), at the same corners and loads.

Usage, from the repo root (make kit-comparison):

    .venv/bin/python -m huvox.kitcompare [--out reports/kit-comparison.md] [--jobs N]

Rows: hu_lsup_1 from its extracted netlist (build/extracted/hu_lsup_1.spice, what signoff
judges) and from its schematic netlist (netlist/hu_lsup_1.spice), and the kit's
sg13g2_LevelUp from the kit's own netlist (libs.ref/sg13g2_io/spice/sg13g2_io.spi), which has
no parasitics, so the schematic row is the like-for-like one. Area twice: the bounding box of
all of each cell's shapes in its GDS, and its placement box (hu_lsup_1's LEF SIZE; the kit
gives no LEF macro or prBoundary for sg13g2_LevelUp, so its Metal1 extent). Figures per corner: Td rise and
fall at 45 fF (input 50 % to output 50 %, the benches' input slew), the supplies' energy per
toggle at 45 fF, the settled power of all sources with the input low and high, the least
input amplitude that converts, and the largest voltage across a thin device. The report
names the command and the commit it ran at; a run on a tree with changes says so.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

from huvox import benches, spice

REPO = Path(__file__).resolve().parent.parent
KIT_IO = Path("ihp-sg13g2/libs.ref/sg13g2_io")
ROWS = [  # (label, cell whose pins the bench takes, netlist, subckt, port map, GDS, where the netlist comes from)
    ("hu_lsup_1, extracted", "hu_lsup_1", "build/extracted/hu_lsup_1.spice", "hu_lsup_1", "", "build/gds/hu_lsup_1.gds",
     "signoff extract"),
    ("hu_lsup_1, schematic", "hu_lsup_1", "netlist/hu_lsup_1.spice", "hu_lsup_1", "", "build/gds/hu_lsup_1.gds",
     "netlist/hu_lsup_1.spice"),
    ("sg13g2_LevelUp (kit)", "hu_lsup_1", "$PDK_ROOT" + f"/{KIT_IO}/spice/sg13g2_io.spi", "sg13g2_LevelUp",
     "A=i,Y=o,VDDL=vdd,VDDH=iovdd,VSS=vss", "$PDK_ROOT" + f"/{KIT_IO}/gds/sg13g2_io.gds", "the kit's sg13g2_io.spi"),
]
BENCHES = [("loads", ["--cload", "45f"]), ("static", []), ("vin", []), ("stress", [])]


def expand(path):
    return Path(os.path.expandvars(path))


def run_bench(label, cell, netlist, subckt, ports, corner, bench, extra):
    folder = REPO / "build" / "kitcompare" / subckt / ("extracted" if "extracted" in label else "plain") / corner / bench
    args = [sys.executable, "-m", "huvox.benches", bench, "--cell", cell, "--corner", corner, "--netlist",
            str(expand(netlist)), "--subckt", subckt, "--dir", str(folder), *extra]
    if ports:
        args += ["--ports", ports]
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
    return tuple(float(word) for word in done.stdout.split())


def placement(name, metal1):
    """The placement box: the LEF's SIZE for huvox's cells; the kit gives no LEF macro or prBoundary for
    its converters, so their Metal1 extent stands in."""
    lef = REPO / "lef" / f"{name}.lef"
    if lef.is_file():
        width, height = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text()).groups()
        return float(width) * float(height), "LEF SIZE"
    return metal1, "Metal1 extent"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO, capture_output=True,
                           text=True).stdout.strip()
    return head + (" (with uncommitted changes)" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", default="reports/kit-comparison.md")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    spice.pdk_root()
    corners = list(spice.corners())
    jobs = [(row, corner, bench, extra) for row in ROWS for corner in corners for bench, extra in BENCHES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = dict(zip([(row[0], corner, bench) for row, corner, bench, _ in jobs],
                           pool.map(lambda job: run_bench(*job[0][:5], job[1], job[2], job[3]), jobs)))
    volts = spice.corners()
    lines = ["<!-- reports/kit-comparison.md: generated by huvox.kitcompare (make kit-comparison); remake it so -->",
             "# Kit comparison", "",
             f"Made by `make kit-comparison` (`.venv/bin/python -m huvox.kitcompare`) at commit {commit()}, with the "
             "benches of huvox.benches (the lsup_loads and lsup_static benches that signoff runs), at the locked "
             "corners, 45 fF on the output, the benches' input slew (0.0966 ns, 20-80 %). The kit's "
             "sg13g2_LevelUp is simulated from the kit's own netlist, which has no parasitics: compare it with "
             "hu_lsup_1's schematic row; the extracted row is what signoff signs off. Energy per toggle is what the supplies deliver over one rise and one fall of the "
             "input, leakage excluded, with the load's C*VDDH^2 (490 fJ at tt, 405 fJ at ss) included. Leakage is "
             "the settled power of all sources (both supplies and the input's driver), input low / high. "
             "min_convert_v is the lsup_vin bench's least input amplitude from which every higher 0.1 V step "
             "converts (45 fF); lv_max_v the lsup_stress bench's largest voltage across a thin device, transients "
             "included (huvox.overvoltage, the Liberty tables' fastest input edge). The 'all "
             "shapes' area is the bounding box of every layer (the NWells reach past the placement box in both "
             "cells); the placement area is hu_lsup_1's LEF SIZE, and, since the kit gives neither a LEF macro nor "
             "a prBoundary for sg13g2_LevelUp, its Metal1 extent.", "",
             "| cell | corner | area, all shapes (um2) | area, placement (um2) | Td rise (ns) | Td fall (ns) | energy per toggle (fJ) | leakage, A low / high (pW) | min_convert_v (V) | lv_max_v (V) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for label, cell, netlist, subckt, ports, gds, _ in ROWS:
        size, metal1 = area(gds, subckt)
        box, how = placement(subckt, metal1)
        for corner in corners:
            loads, static = results[(label, corner, "loads")], results[(label, corner, "static")]
            vin, stress = results[(label, corner, "vin")], results[(label, corner, "stress")]
            c = volts[corner]
            leak = [(static[f"iddq_vddl_{s}_ua"] * c.vddl + static[f"iddq_vddh_{s}_ua"] * c.vddh
                     + static[f"iin_{s}_ua"] * (c.vddl if s == "hi" else 0.0)) * 1e6 for s in ("lo", "hi")]
            lines.append(f"| {label} | {corner} | {size:.2f} | {box:.2f} ({how}) | {loads['tdr_ns']:.3f} | {loads['tdf_ns']:.3f} | "
                         f"{loads['e_toggle_fj']:.0f} | {leak[0]:.1f} / {leak[1]:.1f} | {vin['min_convert_v']:.2f} | "
                         f"{stress['lv_max_v']:.3f} |")
    lines += ["", "Netlists: " + "; ".join(f"{label}: {source}" for label, *_, source in ROWS) + "."]
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"kitcompare: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
