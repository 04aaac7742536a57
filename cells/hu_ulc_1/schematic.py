"""hu_ulc_1: the universal level converter, baseline. VOUT = VIN converted up (S1 = 1, S0 = 0),
converted down (S1 = 0, S0 = 1) or high impedance (S1 = S0).

    S1, S0 --[thin inverters]--> S1B, S0B
    up enable shifter:   UPN1 pulled low by MNUB-MNUA-MNUC (DNENB, S1, S0B in series),
                         UPN2 by MNUD, MNUE, MNUF (S1B, S0, DNEN) or the clamp MNKU;
                         MPUA/MPUB cross-coupled at VDDH; UPN1 --[inverter]--> UPEN --[inverter]--> UPENB
    down enable shifter: the same with S0, S1B, UPENB in series and S0B, S1, UPEN in parallel
    detector:            DET = VDDH (through MPK1, MPK2) while VDDL is absent, else 0 (MNK)
    up path:   VIN, VINU (thick inverter at VDDL) -> CCLC MNU1/MNU2/MPU1/MPU2 -> U1 ->
               three-state inverter MPU3A-D/MPU4A-D / MNU4A-D/MNU3A-D (enables UPENB, UPEN) -> VOUT
    down path: VIN, VIND (thick inverter at VDDL) -> MND1/MND2 with MPD1/MPD2 at VDDL -> D2 ->
               thin inverter -> DNB -> thick driver MPD4/MND4 at VDDL -> DRV -> pass switch MND5 (gate DNEN) -> VOUT;
               MND6 (gate VIN) lifts DRV from VDDL as VIN rises

The select decode sits in the enable shifters' pull-down networks. A shifter is set only while
the other driver's inverted enable is high, which it reaches only after that driver's own
enable has fallen, so a select change turns one driver off before the other turns on. A thin
NAND3 or NOR3 decoder at VDDL was tried first: its stack nodes, kicked by the stress bench's
31 ps select edges, put up to 1.54 V across thin devices (tt, schematic netlist), and the
inverter that sensed a VDDH enable at VDDL undershot to -0.25 V.

While VDDL is absent, DET turns on MNKU and MNKD, so both shifters settle disabled whatever
their latches prefer. DET rises only once VDDH passes two thick thresholds, and below about 0.9 V
at ss_m40 no thick device conducts, so the up enables float there. MPUE and MPUF, two thick PMOS
in the VDDH NWell, hold UPENB and UPN1 to VDDH by their gate capacitance, which keeps the up
driver off and leans the up latch to its disabled state until DET takes over. Their source and
drain sit at VSS, so no channel forms under the gate while it is low: with both at VDDH, the
inverted channel's capacitance slowed UPENB's rise out of up mode enough that the down driver
turned on 53 to 89 ps before the up driver was off by the benches' margin (tt, schematic
netlist). MPK1, a diode, keeps MPK2's gate drive, and with it the detector's
current from VDDH, small while VDDL is present.

Oxides, by the oxide rule (huvox architecture, section 1: thin only where no pair of terminals
is ever more than 1.32 V apart, transients included):

| devices | oxide | terminals that decide |
|---------|-------|-----------------------|
| MPS1, MNS1, MPS0, MNS0 | thin | every terminal between VSS and VDDL |
| MNUC, MNDC | thin | gate S0B or S1B; drain UPX2 or DNX2 stays below S1 or S0 less a threshold, because MNUA or MNDA above it has its gate at a VDDL level |
| MNUA, MNDA | thick | drain UPX1 or DNX1 rises to DNENB or UPENB less a threshold (about 2.7 V) while the gate S1 or S0 is at 0 (g-d) |
| MNUB, MNDB | thick | gate DNENB or UPENB at VDDH |
| MNUD, MNUE, MNDD, MNDE | thick | drain UPN2 or DNN2 swings to VDDH with the gate at a VDDL level (g-d) |
| MNUF, MNDF, MPUA-MPUD, MPDA-MPDD, MNUG, MNUH, MNDG, MNDH | thick | shifter and enable inverters at VDDH |
| MPUE, MPUF | thick | gate UPENB or UPN1 at VDDH with source and drain at VSS |
| MPK1, MPK2, MNK, MNKU, MNKD | thick | VDDH-level nodes; MPK2 and MNK have their gates at VDDL with drain DET at VDDH |
| MPU0, MNU0, MPD0, MND0, MNU1, MND1 | thick | gate VIN reaches VDDH in down mode (g-s with the source at VDDL or VSS) |
| MNU2, MPU1, MPU2, MPU3A-D, MPU4A-D, MNU3A-D, MNU4A-D | thick | up path at VDDH |
| MND2, MPD1, MPD2 | thick | as hu_lsdn_1's MN2, MP1, MP2: VIND and D1 swing beyond the rails when VIN switches |
| MPD3, MND3 | thin | gate D2, as hu_lsdn_1's MP3 and MN3; drain DNB and sources within VSS to VDDL |
| MPD4, MND4 | thick | drain DRV is taken to VDDH when the pass switch turns on with VOUT left at VDDH (second review, case 1); MPD4 sits in an NWell at VDDL |
| MND6 | thick | gate VIN reaches VDDH in down mode (g-s, g-d); source DRV is taken to VDDH as MPD4's drain is (second review, case 1) |
| MND5 | thick | gate DNEN at VDDH, drain VOUT at VDDH in up mode |

No PMOS joins VOUT to VDDL (design review, R1). The stress bench (ulc_stress) measures each thin
device. Sizes come from sizes.toml beside this file, which the stick reads too; w there is one finger.
"""

import hdl21 as h
from ihp_hdl21.primitives import HV_NMOS, HV_PMOS, LV_NMOS, LV_PMOS

from huvox import sizes

SIZES = sizes.read(__file__)


def thin_n(name):
    return LV_NMOS(sizes.params(SIZES, name, thick=False))


def thin_p(name):
    return LV_PMOS(sizes.params(SIZES, name, thick=False))


def thick_n(name):
    return HV_NMOS(sizes.params(SIZES, name, thick=True))


def thick_p(name):
    return HV_PMOS(sizes.params(SIZES, name, thick=True))


@h.module
class hu_ulc_1:
    VIN = h.Input(desc="converted input: VDDL levels in up mode, VDDH levels in down mode")
    S1 = h.Input(desc="select, VDDL domain")
    S0 = h.Input(desc="select, VDDL domain")
    VOUT = h.Output(desc="VIN at VDDH levels in up mode, at VDDL levels in down mode, else high impedance")
    VDDL, VDDH, VSS = h.Inouts(3)

    S1B, S0B = h.Signals(2)
    UPX1, UPX2, DNX1, DNX2 = h.Signals(4)
    UPN1, UPN2, UPEN, UPENB = h.Signals(4)
    DNN1, DNN2, DNEN, DNENB = h.Signals(4)
    DETS, DET = h.Signals(2)
    VINU, U1, U2, UPPA, UPPB, UPPC, UPPD, UPMA, UPMB, UPMC, UPMD = h.Signals(11)
    VIND, D1, D2, DNB, DRV = h.Signals(5)

    # select inverters
    MPS1 = thin_p("MPS1")(d=S1B, g=S1, s=VDDL, b=VDDL)
    MNS1 = thin_n("MNS1")(d=S1B, g=S1, s=VSS, b=VSS)
    MPS0 = thin_p("MPS0")(d=S0B, g=S0, s=VDDL, b=VDDL)
    MNS0 = thin_n("MNS0")(d=S0B, g=S0, s=VSS, b=VSS)

    # up enable shifter: set only for S1 = 1, S0 = 0 with the down enable seen off
    MNUB = thick_n("MNUB")(d=UPN1, g=DNENB, s=UPX1, b=VSS)
    MNUA = thick_n("MNUA")(d=UPX1, g=S1, s=UPX2, b=VSS)
    MNUC = thin_n("MNUC")(d=UPX2, g=S0B, s=VSS, b=VSS)
    MNUD = thick_n("MNUD")(d=UPN2, g=S1B, s=VSS, b=VSS)
    MNUE = thick_n("MNUE")(d=UPN2, g=S0, s=VSS, b=VSS)
    MNUF = thick_n("MNUF")(d=UPN2, g=DNEN, s=VSS, b=VSS)
    MPUA = thick_p("MPUA")(d=UPN1, g=UPN2, s=VDDH, b=VDDH)
    MPUB = thick_p("MPUB")(d=UPN2, g=UPN1, s=VDDH, b=VDDH)
    MPUC = thick_p("MPUC")(d=UPEN, g=UPN1, s=VDDH, b=VDDH)
    MNUG = thick_n("MNUG")(d=UPEN, g=UPN1, s=VSS, b=VSS)
    MPUD = thick_p("MPUD")(d=UPENB, g=UPEN, s=VDDH, b=VDDH)
    MNUH = thick_n("MNUH")(d=UPENB, g=UPEN, s=VSS, b=VSS)
    # power-up holds
    MPUE = thick_p("MPUE")(d=VSS, g=UPENB, s=VSS, b=VDDH)
    MPUF = thick_p("MPUF")(d=VSS, g=UPN1, s=VSS, b=VDDH)

    # down enable shifter: set only for S1 = 0, S0 = 1 with the up enables seen off
    MNDB = thick_n("MNDB")(d=DNN1, g=UPENB, s=DNX1, b=VSS)
    MNDA = thick_n("MNDA")(d=DNX1, g=S0, s=DNX2, b=VSS)
    MNDC = thin_n("MNDC")(d=DNX2, g=S1B, s=VSS, b=VSS)
    MNDD = thick_n("MNDD")(d=DNN2, g=S0B, s=VSS, b=VSS)
    MNDE = thick_n("MNDE")(d=DNN2, g=S1, s=VSS, b=VSS)
    MNDF = thick_n("MNDF")(d=DNN2, g=UPEN, s=VSS, b=VSS)
    MPDA = thick_p("MPDA")(d=DNN1, g=DNN2, s=VDDH, b=VDDH)
    MPDB = thick_p("MPDB")(d=DNN2, g=DNN1, s=VDDH, b=VDDH)
    MPDC = thick_p("MPDC")(d=DNEN, g=DNN1, s=VDDH, b=VDDH)
    MNDG = thick_n("MNDG")(d=DNEN, g=DNN1, s=VSS, b=VSS)
    MPDD = thick_p("MPDD")(d=DNENB, g=DNEN, s=VDDH, b=VDDH)
    MNDH = thick_n("MNDH")(d=DNENB, g=DNEN, s=VSS, b=VSS)

    # VDDL-absent detector and enable clamps
    MPK1 = thick_p("MPK1")(d=DETS, g=DETS, s=VDDH, b=VDDH)
    MPK2 = thick_p("MPK2")(d=DET, g=VDDL, s=DETS, b=VDDH)
    MNK = thick_n("MNK")(d=DET, g=VDDL, s=VSS, b=VSS)
    MNKU = thick_n("MNKU")(d=UPN2, g=DET, s=VSS, b=VSS)
    MNKD = thick_n("MNKD")(d=DNN2, g=DET, s=VSS, b=VSS)

    # up path
    MPU0 = thick_p("MPU0")(d=VINU, g=VIN, s=VDDL, b=VDDL)
    MNU0 = thick_n("MNU0")(d=VINU, g=VIN, s=VSS, b=VSS)
    MNU1 = thick_n("MNU1")(d=U1, g=VIN, s=VSS, b=VSS)
    MNU2 = thick_n("MNU2")(d=U2, g=VINU, s=VSS, b=VSS)
    MPU1 = thick_p("MPU1")(d=U1, g=U2, s=VDDH, b=VDDH)
    MPU2 = thick_p("MPU2")(d=U2, g=U1, s=VDDH, b=VDDH)
    # the three-state inverter as four series stacks per side, one finger each, so that the
    # layout joins each pair on an uncontacted diffusion
    MPU3A = thick_p("MPU3A")(d=UPPA, g=U1, s=VDDH, b=VDDH)
    MPU4A = thick_p("MPU4A")(d=VOUT, g=UPENB, s=UPPA, b=VDDH)
    MPU3B = thick_p("MPU3B")(d=UPPB, g=U1, s=VDDH, b=VDDH)
    MPU4B = thick_p("MPU4B")(d=VOUT, g=UPENB, s=UPPB, b=VDDH)
    MNU4A = thick_n("MNU4A")(d=VOUT, g=UPEN, s=UPMA, b=VSS)
    MNU3A = thick_n("MNU3A")(d=UPMA, g=U1, s=VSS, b=VSS)
    MNU4B = thick_n("MNU4B")(d=VOUT, g=UPEN, s=UPMB, b=VSS)
    MNU3B = thick_n("MNU3B")(d=UPMB, g=U1, s=VSS, b=VSS)
    MPU3C = thick_p("MPU3C")(d=UPPC, g=U1, s=VDDH, b=VDDH)
    MPU4C = thick_p("MPU4C")(d=VOUT, g=UPENB, s=UPPC, b=VDDH)
    MPU3D = thick_p("MPU3D")(d=UPPD, g=U1, s=VDDH, b=VDDH)
    MPU4D = thick_p("MPU4D")(d=VOUT, g=UPENB, s=UPPD, b=VDDH)
    MNU4C = thick_n("MNU4C")(d=VOUT, g=UPEN, s=UPMC, b=VSS)
    MNU3C = thick_n("MNU3C")(d=UPMC, g=U1, s=VSS, b=VSS)
    MNU4D = thick_n("MNU4D")(d=VOUT, g=UPEN, s=UPMD, b=VSS)
    MNU3D = thick_n("MNU3D")(d=UPMD, g=U1, s=VSS, b=VSS)

    # down path
    MPD0 = thick_p("MPD0")(d=VIND, g=VIN, s=VDDL, b=VDDL)
    MND0 = thick_n("MND0")(d=VIND, g=VIN, s=VSS, b=VSS)
    MND1 = thick_n("MND1")(d=D1, g=VIN, s=VSS, b=VSS)
    MND2 = thick_n("MND2")(d=D2, g=VIND, s=VSS, b=VSS)
    MPD1 = thick_p("MPD1")(d=D1, g=D2, s=VDDL, b=VDDL)
    MPD2 = thick_p("MPD2")(d=D2, g=D1, s=VDDL, b=VDDL)
    MPD3 = thin_p("MPD3")(d=DNB, g=D2, s=VDDL, b=VDDL)
    MND3 = thin_n("MND3")(d=DNB, g=D2, s=VSS, b=VSS)
    MPD4 = thick_p("MPD4")(d=DRV, g=DNB, s=VDDL, b=VDDL)
    MND4 = thick_n("MND4")(d=DRV, g=DNB, s=VSS, b=VSS)
    # DRV's pull-up from VIN
    MND6 = thick_n("MND6")(d=VDDL, g=VIN, s=DRV, b=VSS)
    MND5 = thick_n("MND5")(d=VOUT, g=DNEN, s=DRV, b=VSS)
