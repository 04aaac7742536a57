"""Schematic of hu_tap, the huvox well-tap cell."""

import hdl21 as h


@h.module
class hu_tap:
    """Well tap: ties the n-wells to VDDL and VDDH through ntap1 and the
    p-substrate to VSS through ptap1.

    It holds no devices.  To LVS, ntap1 and ptap1 are wires, not devices, so
    the schematic is its ports only, in the huvox order VDDL, VDDH, VSS.
    """

    VDDL = h.Inout(desc="thin-oxide supply, ties its n-well")
    VDDH = h.Inout(desc="thick-oxide supply, ties its n-well")
    VSS = h.Inout(desc="ground, ties the p-substrate")
