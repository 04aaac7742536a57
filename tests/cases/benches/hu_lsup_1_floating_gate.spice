* hu_lsup_1 as extracted at commit 603858b, with MP2's gate (X13) moved from n1 onto a net of
* its own, nfl, and two wiring capacitors added there (a sed edit of the extraction): a test input
* of huvox.benches, a floating gate (design review R3).
.subckt hu_lsup_1 A Y VDDL VDDH VSS
X0 ab A VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 ab A VDDL VDDL sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 n2 ab VSS VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1064p ps=0.94u w=0.56u l=0.45u pre_layout=0
X3 n2 ab VSS VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u w=0.56u l=0.45u pre_layout=0
X4 VSS A n1 VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1064p ps=0.94u w=0.56u l=0.45u pre_layout=0
X5 n1 A VSS VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1904p ps=1.8u w=0.56u l=0.45u pre_layout=0
X6 VSS ab n2 VSS sg13_hv_nmos ad=0.1904p pd=1.8u as=0.1064p ps=0.94u w=0.56u l=0.45u pre_layout=0
X7 Y n1 VSS VSS sg13_hv_nmos ad=0.1904p pd=1.8u as=0.1064p ps=0.94u w=0.56u l=0.45u pre_layout=0
X8 VSS A n1 VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1064p ps=0.94u w=0.56u l=0.45u pre_layout=0
X9 n1 n2 VDDH VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.6u pre_layout=0
X10 VSS ab n2 VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1064p ps=0.94u w=0.56u l=0.45u pre_layout=0
X11 n1 A VSS VSS sg13_hv_nmos ad=0.1064p pd=0.94u as=0.1064p ps=0.94u w=0.56u l=0.45u pre_layout=0
X12 Y n1 VDDH VDDH sg13_hv_pmos ad=0.2346p pd=2.06u as=0.2622p ps=2.14u w=0.69u l=0.45u pre_layout=0
X13 VDDH nfl n2 VDDH sg13_hv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.6u pre_layout=0
Cw0 A VDDH 9.3e-17
Cw1 A VDDL 1.78802e-15
Cw2 A VSS 9.5905e-16
Cw3 A Y 8.86e-18
Cw4 A ab 1.5732e-16
Cw5 A n1 3.7885e-16
Cw6 A n2 1.004e-16
Cw7 VDDH VDDL 3.51e-18
Cw8 VDDH VSS 2.82128e-15
Cw9 VDDH Y 1.0779e-16
Cw10 VDDH ab 5.266e-17
Cw11 VDDH n1 5.8532e-16
Cw12 VDDH n2 2.6936e-16
Cw13 VDDL VSS 6.3853e-16
Cw14 VDDL Y 3.072e-17
Cw15 VDDL ab 1.7417e-16
Cw16 VDDL n1 1.1547e-16
Cw17 VDDL n2 8.568e-17
Cw18 VSS Y 1.9338e-16
Cw19 VSS ab 6.9259e-16
Cw20 VSS n1 1.47577e-15
Cw21 VSS n2 4.9747e-16
Cw22 Y n1 1.0276e-16
Cw23 ab n1 2.62e-18
Cw24 ab n2 1.8121e-16
Cw25 n1 n2 2.8648e-16
Cfl nfl VSS 3e-16
Cfl2 nfl VDDH 1e-16
.ends hu_lsup_1
