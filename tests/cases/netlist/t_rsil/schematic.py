"""Test case: a kit rsil resistor, neither a thin nor a thick MOS."""

import hdl21 as h
from ihp_hdl21.pdk_data import IhpResParams
from ihp_hdl21.primitives import RSIL


@h.module
class t_rsil:
    A = h.Input()
    Y = h.Output()
    VDDL, VDDH, VSS = h.Inouts(3)
    r1 = RSIL(IhpResParams())(p=A, n=Y, b=VSS)
