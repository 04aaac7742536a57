"""Test case: an inverter without the VDDH port, which every cell has."""

import hdl21 as h
from hdl21.prefix import u


@h.module
class t_nosupply:
    A = h.Input()
    Y = h.Output()
    VDDL, VSS = h.Inouts(2)
    mp = h.Mos(tp=h.MosType.PMOS, family=h.MosFamily.CORE, w=1.12 * u, l=0.13 * u)(d=Y, g=A, s=VDDL, b=VDDL)
    mn = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.CORE, w=0.74 * u, l=0.13 * u)(d=Y, g=A, s=VSS, b=VSS)
