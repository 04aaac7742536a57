"""Device sizes for a cell's Hdl21 schematic, from the sizes.toml beside it.

The stick diagram reads the same file (huvox/stick.py), so both views take one W, L and finger
count per device; each view still states the oxide itself (the schematic by its device kind).
Run in .venv-hdl21, where ihp-hdl21 lives.
"""

import tomllib
from pathlib import Path


def read(schematic_file):
    """{device: {"w": um, "l": um, "nf": fingers}} from sizes.toml beside the schematic."""
    return tomllib.loads((Path(schematic_file).parent / "sizes.toml").read_text())


def params(sizes, name, thick):
    """ihp-hdl21 parameters of one device: IhpMosHvParams for thick, IhpMosParams for thin.

    sizes.toml gives w for one finger; the kit's w is the device's whole width over its ng
    fingers (its models take w/ng a finger), so w is multiplied by the finger count here."""
    from decimal import Decimal

    from hdl21.prefix import u
    from ihp_hdl21.primitives import IhpMosHvParams, IhpMosParams

    size = sizes[name]
    kind = IhpMosHvParams if thick else IhpMosParams
    fingers = int(size.get("nf", 1))
    width = Decimal(str(size["w"])) * fingers
    return kind(w=width * u, l=Decimal(str(size["l"])) * u, ng=fingers)
