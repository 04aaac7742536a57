"""hu_ulc_1 first cut."""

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
    VINU, U1, U2, UPP, UPM = h.Signals(5)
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
    MPU3 = thick_p("MPU3")(d=UPP, g=U1, s=VDDH, b=VDDH)
    MPU4 = thick_p("MPU4")(d=VOUT, g=UPENB, s=UPP, b=VDDH)
    MNU4 = thick_n("MNU4")(d=VOUT, g=UPEN, s=UPM, b=VSS)
    MNU3 = thick_n("MNU3")(d=UPM, g=U1, s=VSS, b=VSS)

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
    MND5 = thick_n("MND5")(d=VOUT, g=DNEN, s=DRV, b=VSS)
