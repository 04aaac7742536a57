"""Stream the routed huvox_demo to GDS: the DEF from OpenROAD, with each cell's drawn GDS in
place of its LEF abstract.

    python block/stream.py build/block/6_final.def build/block/6_final.gds --cells hu_tap hu_lsup_1 hu_lsdn_1
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

REPO = Path(__file__).resolve().parent.parent


def stream(def_path, gds_path, cells):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(kit / "libs.tech/klayout/tech/sg13g2.map")
    config.lef_files = [str(kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"),
                        str(REPO / "lef/huvox_site.lef")] + [str(REPO / f"lef/{cell}.lef") for cell in cells]
    config.macro_layout_files = [str(REPO / f"build/gds/{cell}.gds") for cell in cells]
    config.read_lef_with_def = False
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(str(def_path), options)
    top = layout.top_cell()
    if top is None or top.name != "huvox_demo":
        sys.exit(f"stream: {def_path} gives no top cell huvox_demo")
    layout.write(str(gds_path))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("def_path", type=Path)
    parser.add_argument("gds_path", type=Path)
    parser.add_argument("--cells", nargs="+", required=True)
    args = parser.parse_args()
    stream(args.def_path, args.gds_path, args.cells)


if __name__ == "__main__":
    main()
