* Stand-ins for huvox.study.rank (tests/test_study_rank.py), each on hu_ulc_1's ports.
*
* inverter: a thin inverter from VIN to VOUT on VDDL with 55 fF of its own on VOUT, beside the
* benches' 45 fF: each whole VIN cycle takes about 100 fF x VDDL^2 from VDDL, 144 fJ at 1.2 V.
* MNX sits with every terminal on VSS and carries no current.
.subckt inverter VIN S1 S0 VOUT VDDL VDDH VSS
XMP VOUT VIN VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN VOUT VIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNX VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
C1 VOUT VSS 55f
C2 S1 VSS 1f
C3 S0 VSS 1f
C4 VDDH VSS 1f
.ends inverter
*
* inverter_fingers: the same, its PMOS in two fingers with drain and source swapped, as an
* extraction writes them.
.subckt inverter_fingers VIN S1 S0 VOUT VDDL VDDH VSS
X0 VDDL VIN VOUT VDDL sg13_lv_pmos w=0.5u l=0.13u
X1 VOUT VIN VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u
X2 VOUT VIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
C1 VOUT VSS 55f
.ends inverter_fingers
*
* branches: two identical series branches whose middles are named in the schematic only
.subckt branches VIN S1 S0 VOUT VDDL VDDH VSS
XMA1 MIDA VIN VDDH VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
XMA2 VOUT S1 MIDA VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
XMB1 MIDB VIN VDDH VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
XMB2 VOUT S1 MIDB VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
.ends branches
.subckt branches_extracted VIN S1 S0 VOUT VDDL VDDH VSS
X0 VOUT S1 net_7 VDDH sg13_hv_pmos w=0.69u l=0.45u
X1 net_3 VIN VDDH VDDH sg13_hv_pmos w=0.69u l=0.45u
X2 net_7 VIN VDDH VDDH sg13_hv_pmos w=0.69u l=0.45u
X3 net_3 S1 VOUT VDDH sg13_hv_pmos w=0.69u l=0.45u
.ends branches_extracted
*
* twins: two devices on the very same nets, which no finger can tell apart
.subckt twins VIN S1 S0 VOUT VDDL VDDH VSS
XMT1 VOUT VIN VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMT2 VOUT VIN VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
.ends twins
.subckt twins_extracted VIN S1 S0 VOUT VDDL VDDH VSS
X0 VOUT VIN VSS VSS sg13_hv_nmos w=0.56u l=0.45u
X1 VSS VIN VOUT VSS sg13_hv_nmos w=0.56u l=0.45u
.ends twins_extracted
*
* wrong_kind: a thick finger where the schematic has a thin device
.subckt wrong_kind VIN S1 S0 VOUT VDDL VDDH VSS
X0 VOUT VIN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends wrong_kind
*
* with_resistor, with_call, no_mos, no_ends: netlists the ranking must refuse
.subckt with_resistor VIN S1 S0 VOUT VDDL VDDH VSS
X0 VOUT VIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
R1 VOUT VDDL 10k
.ends with_resistor
.subckt with_call VIN S1 S0 VOUT VDDL VDDH VSS
X0 VOUT VIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 VIN VOUT inverter_cell
.ends with_call
.subckt no_mos VIN S1 S0 VOUT VDDL VDDH VSS
C1 VOUT VSS 1f
.ends no_mos
.subckt no_ends VIN S1 S0 VOUT VDDL VDDH VSS
X0 VOUT VIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
