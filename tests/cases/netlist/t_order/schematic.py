"""Test case: an inverter whose supplies come in the order VSS, VDDL, VDDH (the plan's is VDDL, VDDH, VSS)."""

import hdl21 as h
from hdl21.prefix import u


@h.module
class t_order:
    A = h.Input()
    Y = h.Output()
    VSS, VDDL, VDDH = h.Inouts(3)
    mp = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.CORE, w=1.12 * u, l=0.13 * u)(d=Y, g=A, s=VDDL, b=VDDL)
    mn = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.CORE, w=0.74 * u, l=0.13 * u)(d=Y, g=A, s=VSS, b=VSS)
