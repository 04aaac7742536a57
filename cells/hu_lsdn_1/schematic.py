"""hu_lsdn_1: the differential-input level down-converter, A (VDDH domain) -> Y (VDDL domain), Y = A.

The converter of "Optimal Design of a Dual-Oxide Nano-CMOS Universal Level Converter for
Multi-Vdd SoCs", section 5.2: a differential pair driven by the input and its complement, with
cross-coupled loads at the low supply, and an output buffer.

    A --[MP0/MN0: thick inverter at VDDL]--> AB
    A  -> MN1 (thick pull-down) -> N1 ;  AB -> MN2 (thick pull-down) -> N2
    MP1: N1 up to VDDL, gate N2 ;  MP2: N2 up to VDDL, gate N1 (thick, cross-coupled)
    N2 --[MP3/MN3: thin inverter]--> NB --[MP4/MN4: thin inverter]--> Y

The input inverter runs from VDDL, as the kit's own sg13g2_LevelDown does: its output AB is a
VDDL-level signal, and an A whose high level is well below VDDH (a 1.2 V-level A, as the ULC's
down path takes in the paper) still turns its PMOS off, which an inverter at VDDH would not.
VDDH feeds no device; the cell carries its track and tie like every cell.

The buffer takes N2, not N1. N1 is the drain of MN1, whose gate is A itself: each edge of A
(3.3 V in 31 ps in the stress bench) couples through MN1 onto N1 and MN1's channel charge is
dumped there as it turns off, so N1 swings from about -0.6 V to 1.5 V (tt, the schematic
netlist, the stress bench's edges). N2's pull-down is gated by AB, a VDDL-level signal that,
with MN0 narrow and long, falls slowly, so N2 stays within about -0.05 V and 1.25 V, and a
thin inverter may sit on it. The
second inverter restores Y = A; the paper's single output inverter would take N1.

Oxides, by the oxide rule (huvox architecture, section 1: a device is thin only where no pair
of its terminals is ever more than 1.32 V apart, transients included):
- MP0, MN0, MN1 thick: gate A swings to VDDH. MP0's source, body and drain lie between VSS
  and VDDL, so it sits in the lv band's NWell at VDDL.
- MN2 thick: its gate AB overshoots to about 1.6 V and undershoots to about -0.8 V when A
  switches (coupling through MP0 and MN0), so g-d and g-s exceed 1.32 V; it is also MN1's
  partner in the differential pair.
- MP1, MP2 thick: N1, their drain and gate, swings beyond the rails as above. Their sources
  and bodies are at VDDL (lv band).
- MP3, MN3 thin: gate N2 (above), drain NB, source and body at VDDL or VSS.
- MP4, MN4 thin: gate NB, driven by MP3/MN3 between the rails; the output inverter at VDDL.
The stress bench (lsdn_stress) measures each thin device on the extracted netlist.
Sizes come from sizes.toml beside this file, which the stick reads too; w there is one finger.
"""

import hdl21 as h
from ihp_hdl21.primitives import HV_NMOS, HV_PMOS, LV_NMOS, LV_PMOS

from huvox import sizes

SIZES = sizes.read(__file__)


@h.module
class hu_lsdn_1:
    A = h.Input(desc="VDDH-domain input")
    Y = h.Output(desc="VDDL-domain output, Y = A")
    VDDL, VDDH, VSS = h.Inouts(3)
    AB, N1, N2, NB = h.Signals(4)
    MP0 = HV_PMOS(sizes.params(SIZES, "MP0", thick=True))(d=AB, g=A, s=VDDL, b=VDDL)
    MN0 = HV_NMOS(sizes.params(SIZES, "MN0", thick=True))(d=AB, g=A, s=VSS, b=VSS)
    MN1 = HV_NMOS(sizes.params(SIZES, "MN1", thick=True))(d=N1, g=A, s=VSS, b=VSS)
    MN2 = HV_NMOS(sizes.params(SIZES, "MN2", thick=True))(d=N2, g=AB, s=VSS, b=VSS)
    MP1 = HV_PMOS(sizes.params(SIZES, "MP1", thick=True))(d=N1, g=N2, s=VDDL, b=VDDL)
    MP2 = HV_PMOS(sizes.params(SIZES, "MP2", thick=True))(d=N2, g=N1, s=VDDL, b=VDDL)
    MP3 = LV_PMOS(sizes.params(SIZES, "MP3", thick=False))(d=NB, g=N2, s=VDDL, b=VDDL)
    MN3 = LV_NMOS(sizes.params(SIZES, "MN3", thick=False))(d=NB, g=N2, s=VSS, b=VSS)
    MP4 = LV_PMOS(sizes.params(SIZES, "MP4", thick=False))(d=Y, g=NB, s=VDDL, b=VDDL)
    MN4 = LV_NMOS(sizes.params(SIZES, "MN4", thick=False))(d=Y, g=NB, s=VSS, b=VSS)
