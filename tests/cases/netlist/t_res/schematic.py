"""Test case: an ideal resistor, neither a thin nor a thick MOS."""

import hdl21 as h


@h.module
class t_res:
    A = h.Input()
    Y = h.Output()
    VDDL, VDDH, VSS = h.Inouts(3)
    r1 = h.Res(r=1000)(p=A, n=Y)
