"""Template probe t_hv: A (VDDH) -> X -> Y (VDDL), two thick inverters.

The first inverter runs from VDDH: its hv PMOS MPH sits in the hv band, its hv NMOS MNH in
the p band. The second runs from VDDL: its hv PMOS MPL sits in the lv band under a
ThickGateOx column, its hv NMOS MNL in the p band. Each device is at its band's full width;
the sizes come from sizes.toml beside this file, which the stick reads too.
"""

import hdl21 as h
from ihp_hdl21.primitives import HV_NMOS, HV_PMOS

from huvox import sizes

SIZES = sizes.read(__file__)


@h.module
class t_hv:
    A = h.Input()
    Y = h.Output()
    VDDL, VDDH, VSS = h.Inouts(3)
    X = h.Signal()
    MPH = HV_PMOS(sizes.params(SIZES, "MPH", thick=True))(d=X, g=A, s=VDDH, b=VDDH)
    MNH = HV_NMOS(sizes.params(SIZES, "MNH", thick=True))(d=X, g=A, s=VSS, b=VSS)
    MPL = HV_PMOS(sizes.params(SIZES, "MPL", thick=True))(d=Y, g=X, s=VDDL, b=VDDL)
    MNL = HV_NMOS(sizes.params(SIZES, "MNL", thick=True))(d=Y, g=X, s=VSS, b=VSS)
