"""hu_lsup_1: the cross-coupled level up-converter (CCLC), A (VDDL domain) -> Y (VDDH domain), Y = A.

    A --[MP0/MN0: thin inverter at VDDL]--> AB
    A  -> MN1 (thick pull-down) -> N1 ;  AB -> MN2 (thick pull-down) -> N2
    MP1: N1 up to VDDH, gate N2 ;  MP2: N2 up to VDDH, gate N1 (thick, cross-coupled)
    N1 --[MP3/MN3: thick inverter at VDDH]--> Y

Oxides, by the oxide rule (huvox architecture, section 1: a device is thin only where no pair
of its terminals is ever more than 1.32 V apart):
- MP0, MN0 thin: gate A, drain AB, source and body VDDL or VSS; every terminal lies between VSS
  and VDDL (A is a VDDL-domain input), so no pair is more than VDDL apart.
- MN1, MN2 thick: drains N1 and N2 swing to VDDH (d-s and d-g up to 3.3 V).
- MP1, MP2 thick: sources and bodies at VDDH, drains and gates swing from VSS to VDDH.
- MP3, MN3 thick: the output inverter runs from VDDH.
Sizes come from sizes.toml beside this file, which the stick reads too; w there is one finger.
"""

import hdl21 as h
from ihp_hdl21.primitives import HV_NMOS, HV_PMOS, LV_NMOS, LV_PMOS

from huvox import sizes

SIZES = sizes.read(__file__)


@h.module
class hu_lsup_1:
    A = h.Input(desc="VDDL-domain input")
    Y = h.Output(desc="VDDH-domain output, Y = A")
    VDDL, VDDH, VSS = h.Inouts(3)
    AB, N1, N2 = h.Signals(3)
    MP0 = LV_PMOS(sizes.params(SIZES, "MP0", thick=False))(d=AB, g=A, s=VDDL, b=VDDL)
    MN0 = LV_NMOS(sizes.params(SIZES, "MN0", thick=False))(d=AB, g=A, s=VSS, b=VSS)
    MN1 = HV_NMOS(sizes.params(SIZES, "MN1", thick=True))(d=N1, g=A, s=VSS, b=VSS)
    MN2 = HV_NMOS(sizes.params(SIZES, "MN2", thick=True))(d=N2, g=AB, s=VSS, b=VSS)
    MP1 = HV_PMOS(sizes.params(SIZES, "MP1", thick=True))(d=N1, g=N2, s=VDDH, b=VDDH)
    MP2 = HV_PMOS(sizes.params(SIZES, "MP2", thick=True))(d=N2, g=N1, s=VDDH, b=VDDH)
    MP3 = HV_PMOS(sizes.params(SIZES, "MP3", thick=True))(d=Y, g=N1, s=VDDH, b=VDDH)
    MN3 = HV_NMOS(sizes.params(SIZES, "MN3", thick=True))(d=Y, g=N1, s=VSS, b=VSS)
