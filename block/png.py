"""Picture of the routed huvox_demo, drawn with the kit's layer properties.

    python block/png.py build/block/6_final.gds build/block/huvox_demo.png
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    gds, png = (Path(arg) for arg in sys.argv[1:])
    if not gds.is_file():
        sys.exit(f"png: no file {gds}")
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1600, 1800)


if __name__ == "__main__":
    main()
