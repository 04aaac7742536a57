* hu_ulc_1 as in netlist/hu_ulc_1.spice at commit 4487ae1 less XMND5, the down path's pass switch: a test
* input of huvox.benches, a ULC whose down mode never drives VOUT.
.subckt hu_ulc_1 VIN S1 S0 VOUT VDDL VDDH VSS
XMPS1 S1B S1 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNS1 S1B S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPS0 S0B S0 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNS0 S0B S0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPUA UPGOB S1 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPUB UPGOB S0B VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPUC UPGOB DNENB VDDL VDDL sg13_hv_pmos w=0.59u l=0.45u ng=1 m=1
XMNUA UPGOB S1 UPX1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNUB UPX1 S0B UPX2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNUC UPX2 DNENB VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMPUG UPGO UPGOB VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNUG UPGO UPGOB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPDA DNGOB S1B VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPDB DNGOB S0 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMPDC DNGOB UPENB VDDL VDDL sg13_hv_pmos w=0.59u l=0.45u ng=1 m=1
XMNDA DNGOB S1B DNX1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNDB DNX1 S0 DNX2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNDC DNX2 UPENB VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMPDG DNGO DNGOB VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNDG DNGO DNGOB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNUE1 UPN1 UPGO VSS VSS sg13_hv_nmos w=1.12u l=0.45u ng=2 m=1
XMNUE2 UPN2 UPGOB VSS VSS sg13_hv_nmos w=1.12u l=0.45u ng=2 m=1
XMPUE1 UPN1 UPN2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XMPUE2 UPN2 UPN1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XMPUE3 UPEN UPN1 VDDH VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
XMNUE3 UPEN UPN1 VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMPUE4 UPENB UPEN VDDH VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
XMNUE4 UPENB UPEN VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMNDE1 DNN1 DNGO VSS VSS sg13_hv_nmos w=1.12u l=0.45u ng=2 m=1
XMNDE2 DNN2 DNGOB VSS VSS sg13_hv_nmos w=1.12u l=0.45u ng=2 m=1
XMPDE1 DNN1 DNN2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XMPDE2 DNN2 DNN1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XMPDE3 DNEN DNN1 VDDH VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
XMNDE3 DNEN DNN1 VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMPDE4 DNENB DNEN VDDH VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
XMNDE4 DNENB DNEN VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMPK1 DETS DETS VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XMPK2 DET VDDL DETS VDDH sg13_hv_pmos w=0.3u l=5u ng=1 m=1
XMNK DET VDDL VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMNKU UPN2 DET VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMNKD DNN2 DET VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMPU0 VINU VIN VDDL VDDL sg13_hv_pmos w=0.59u l=0.45u ng=1 m=1
XMNU0 VINU VIN VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMNU1 U1 VIN VSS VSS sg13_hv_nmos w=2.24u l=0.45u ng=4 m=1
XMNU2 U2 VINU VSS VSS sg13_hv_nmos w=2.24u l=0.45u ng=4 m=1
XMPU1 U1 U2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XMPU2 U2 U1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XMPU3 UPP U1 VDDH VDDH sg13_hv_pmos w=1.38u l=0.45u ng=2 m=1
XMPU4 VOUT UPENB UPP VDDH sg13_hv_pmos w=1.38u l=0.45u ng=2 m=1
XMNU4 VOUT UPEN UPM VSS sg13_hv_nmos w=1.12u l=0.45u ng=2 m=1
XMNU3 UPM U1 VSS VSS sg13_hv_nmos w=1.12u l=0.45u ng=2 m=1
XMPD0 VIND VIN VDDL VDDL sg13_hv_pmos w=1.77u l=0.45u ng=3 m=1
XMND0 VIND VIN VSS VSS sg13_hv_nmos w=0.3u l=1.2u ng=1 m=1
XMND1 D1 VIN VSS VSS sg13_hv_nmos w=1.68u l=0.45u ng=3 m=1
XMND2 D2 VIND VSS VSS sg13_hv_nmos w=2.24u l=0.45u ng=4 m=1
XMPD1 D1 D2 VDDL VDDL sg13_hv_pmos w=0.59u l=0.45u ng=1 m=1
XMPD2 D2 D1 VDDL VDDL sg13_hv_pmos w=1.18u l=0.45u ng=2 m=1
XMPD3 DNB D2 VDDL VDDL sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
XMND3 DNB D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPD4 DRV DNB VDDL VDDL sg13_hv_pmos w=1.18u l=0.45u ng=2 m=1
XMND4 DRV DNB VSS VSS sg13_hv_nmos w=1.12u l=0.45u ng=2 m=1
.ends
