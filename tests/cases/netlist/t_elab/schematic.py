"""Test case: imports, but fails to elaborate (a 2-bit net on a 1-bit gate)."""

import hdl21 as h
from hdl21.prefix import u


@h.module
class t_elab:
    A = h.Input(width=2)
    Y = h.Output()
    VDDL, VDDH, VSS = h.Inouts(3)
    mn = h.Mos(tp=h.MosType.NMOS, family=h.MosFamily.CORE, w=0.74 * u, l=0.13 * u)(
        d=Y, g=A, s=VSS, b=VSS
    )
