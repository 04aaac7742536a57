"""Template probe t_lv: a thin inverter, A -> Y, each device at its band's full width.

The sizes come from sizes.toml beside this file, which the stick reads too.
"""

import hdl21 as h
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

from huvox import sizes

SIZES = sizes.read(__file__)


@h.module
class t_lv:
    A = h.Input()
    Y = h.Output()
    VDDL, VDDH, VSS = h.Inouts(3)
    MP = LV_PMOS(sizes.params(SIZES, "MP", thick=False))(d=Y, g=A, s=VDDL, b=VDDL)
    MN = LV_NMOS(sizes.params(SIZES, "MN", thick=False))(d=Y, g=A, s=VSS, b=VSS)
