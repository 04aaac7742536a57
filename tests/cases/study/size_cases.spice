* Stand-ins for huvox.study.size (tests/test_study_size.py).
*
* down_fingers: hu_ulc_1's down path (groups down_n and down_p) and a thin select inverter, as
* an extraction writes them. MPD4, MND4 and MND5 have two fingers each, MND6 one, X12 carries its
* parameters on a continuation line, and X2's ad has no unit suffix.
.subckt down_fingers VIN S1 VOUT DNEN VDDL VSS
X0 vind VIN VDDL VDDL sg13_hv_pmos ad=0.1534p pd=1.7u as=0.1534p ps=1.7u w=0.59u l=0.45u pre_layout=0
X1 VDDL VIN vind VDDL sg13_hv_pmos ad=0.1534p pd=1.7u as=0.1534p ps=1.7u w=1.18u l=0.45u pre_layout=0
X2 vind VIN VSS VSS sg13_hv_nmos ad=5.7e-14 pd=0.68u as=0.102p ps=1.28u w=0.3u l=1.2u pre_layout=0
X3 d1 VIN VSS VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u w=1.68u l=0.45u pre_layout=0
X4 d2 vind VSS VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u w=2.24u l=0.45u pre_layout=0
X5 d1 d2 VDDL VDDL sg13_hv_pmos ad=0.1534p pd=1.7u as=0.1534p ps=1.7u w=0.59u l=0.45u pre_layout=0
X6 d2 d1 VDDL VDDL sg13_hv_pmos ad=0.1534p pd=1.7u as=0.1534p ps=1.7u w=1.18u l=0.45u pre_layout=0
X7 dnb d2 VDDL VDDL sg13_lv_pmos ad=0.209p pd=1.48u as=0.374p ps=2.88u w=3.3u l=0.13u pre_layout=0
X8 VSS d2 dnb VSS sg13_lv_nmos ad=0.19p pd=1.76u as=0.1p ps=0.9u w=1u l=0.13u pre_layout=0
X9 drv dnb VDDL VDDL sg13_hv_pmos ad=0.1534p pd=1.7u as=0.1534p ps=1.7u w=3.54u l=0.45u pre_layout=0
X10 VDDL dnb drv VDDL sg13_hv_pmos ad=0.1534p pd=1.7u as=0.1534p ps=1.7u w=3.54u l=0.45u pre_layout=0
X11 drv dnb VSS VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u w=1.68u l=0.45u pre_layout=0
X13 VSS dnb drv VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u w=1.68u l=0.45u pre_layout=0
* the pass switch
X12 VOUT DNEN drv VSS sg13_hv_nmos
+ ad=0.1064p pd=0.94u as=0.1064p ps=0.94u w=2.24u l=0.45u pre_layout=0
X14 drv DNEN VOUT VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1064p ps=0.94u w=2.24u l=0.45u pre_layout=0
* the follower from VDDL
X18 VDDL VIN drv VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1064p ps=0.94u w=1.12u l=0.45u pre_layout=0
X15 s1b S1 VDDL VDDL sg13_lv_pmos ad=0.1p pd=0.9u as=0.1p ps=0.9u w=0.5u l=0.13u pre_layout=0
X16 s1b S1 VSS VSS sg13_lv_nmos ad=0.1p pd=0.9u as=0.1p ps=0.9u w=0.5u l=0.13u pre_layout=0
Cw0 VOUT VSS 2.5e-15
Cw1 d2 dnb 3.1e-16
.ends
*
* after: a later subckt whose finger names repeat down_fingers' and which must never change
.subckt after VIN VOUT VDDL VSS
X3 VOUT VIN VSS VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1064p ps=0.94u w=0.56u l=0.45u pre_layout=0
.ends
