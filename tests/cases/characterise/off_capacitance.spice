* Made-up cells for the hand sum of an output's off-state capacitance (tests/test_characterise_ulc_cap.py)
*
* small: an hv NMOS drain and an hv PMOS source on VOUT, two wire capacitors on VOUT (3.5 fF),
* and a device and a capacitor elsewhere that the sum leaves out.
.subckt small VOUT A B VDDH VSS
X0 VOUT A n1 VSS sg13_hv_nmos ad=0.2p pd=1.8u as=0.1p ps=0.9u w=0.5u l=0.45u pre_layout=0
X1 n2 B VOUT VDDH sg13_hv_pmos ad=0.1p pd=0.9u as=0.15p ps=1.3u w=0.5u l=0.45u pre_layout=0
X2 n1 A VSS VSS sg13_hv_nmos ad=0.1p pd=0.9u as=0.1p ps=0.9u w=0.5u l=0.45u pre_layout=0
Cw0 VOUT VSS 1f
Cw1 A VOUT 2.5f
Cw2 A VSS 7f
.ends small
*
* no_area: the drain on VOUT has no ad or pd.
.subckt no_area VOUT A VSS
X0 VOUT A n1 VSS sg13_hv_nmos as=0.1p ps=0.9u w=0.5u l=0.45u pre_layout=0
Cw0 VOUT VSS 1f
.ends no_area
*
* no_vout: nothing is named VOUT.
.subckt no_vout Y A VSS
X0 Y A n1 VSS sg13_hv_nmos ad=0.2p pd=1.8u as=0.1p ps=0.9u w=0.5u l=0.45u pre_layout=0
Cw0 Y VSS 1f
.ends no_vout
*
* low_voltage: a device on VOUT whose parameters the sum does not hold.
.subckt low_voltage VOUT A VSS
X0 VOUT A n1 VSS sg13_lv_nmos ad=0.2p pd=1.8u as=0.1p ps=0.9u w=0.5u l=0.13u pre_layout=0
Cw0 VOUT VSS 1f
.ends low_voltage
*
* garbled: a capacitor value that is not a number.
.subckt garbled VOUT A VSS
X0 VOUT A n1 VSS sg13_hv_nmos ad=0.2p pd=1.8u as=0.1p ps=0.9u w=0.5u l=0.45u pre_layout=0
Cw0 VOUT VSS 1.2x
.ends garbled
