"""Template probe t_wide: A -> X1 -> X2 -> X3 -> Y, four inverters across a 43 um cell.

The first two are thin inverters at VDDL (MP1/MN1, MP2/MN2), the last two thick inverters at
VDDH with 22 fingers each (MP3/MN3, MP4/MN4): the hv PMOS sit in the hv band, the hv NMOS in
the p band under ThickGateOx columns. The cell is a layout probe of the inner tap columns
and is not meant to convert levels. The sizes come from sizes.toml beside this file, which
the stick reads too.
"""

import hdl21 as h
from ihp_hdl21.primitives import HV_NMOS, HV_PMOS, LV_NMOS, LV_PMOS

from huvox import sizes

SIZES = sizes.read(__file__)


@h.module
class t_wide:
    A = h.Input()
    Y = h.Output()
    VDDL, VDDH, VSS = h.Inouts(3)
    X1, X2, X3 = h.Signals(3)
    MP1 = LV_PMOS(sizes.params(SIZES, "MP1", thick=False))(d=X1, g=A, s=VDDL, b=VDDL)
    MN1 = LV_NMOS(sizes.params(SIZES, "MN1", thick=False))(d=X1, g=A, s=VSS, b=VSS)
    MP2 = LV_PMOS(sizes.params(SIZES, "MP2", thick=False))(d=X2, g=X1, s=VDDL, b=VDDL)
    MN2 = LV_NMOS(sizes.params(SIZES, "MN2", thick=False))(d=X2, g=X1, s=VSS, b=VSS)
    MP3 = HV_PMOS(sizes.params(SIZES, "MP3", thick=True))(d=X3, g=X2, s=VDDH, b=VDDH)
    MN3 = HV_NMOS(sizes.params(SIZES, "MN3", thick=True))(d=X3, g=X2, s=VSS, b=VSS)
    MP4 = HV_PMOS(sizes.params(SIZES, "MP4", thick=True))(d=Y, g=X3, s=VDDH, b=VDDH)
    MN4 = HV_NMOS(sizes.params(SIZES, "MN4", thick=True))(d=Y, g=X3, s=VSS, b=VSS)
