* capacitors on u1 and drv, whose sums tests/test_stages.py writes out term by term
.subckt other a u1
C1 a u1 1p
.ends
.subckt hu_ulc_1 VIN S1 S0 VOUT VDDL VDDH VSS
X0 u1 VIN VSS VSS sg13_hv_nmos w=0.56u l=0.45u
X1 drv dnb VSS VSS sg13_hv_nmos w=0.56u
+ l=0.45u
X2 idle VIN VSS VSS sg13_hv_nmos w=0.56u l=0.45u
Cw0 u1 VSS 1.5e-15
Cw1 VDDH U1 2f
Cw2 u1 0 0.25fF
Cw3 VOUT u1 1e-3p
Cw4 U1 u1 7f
Cw5 drv VSS 4e-16
Cw6 drv u1 3.5e-15
.ends hu_ulc_1
