"""Template probe t_lv: a thin inverter, A -> Y, each device at its band's full width.

The sizes come from sizes.toml beside this file, which the stick reads too.
"""

import tomllib
from pathlib import Path

import hdl21 as h
from hdl21.prefix import u
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS, IhpMosParams

SIZES = tomllib.loads((Path(__file__).parent / "sizes.toml").read_text())


def params(name):
    size = SIZES[name]
    return IhpMosParams(w=size["w"] * u, l=size["l"] * u, ng=size.get("nf", 1))


@h.module
class t_lv:
    A = h.Input()
    Y = h.Output()
    VDDL, VDDH, VSS = h.Inouts(3)
    MP = LV_PMOS(params("MP"))(d=Y, g=A, s=VDDL, b=VDDL)
    MN = LV_NMOS(params("MN"))(d=Y, g=A, s=VSS, b=VSS)
