* hu_ulc_1 as in netlist/hu_ulc_1.spice at commit 6960a7f, with XMPD2's gate moved from D1 onto a net of
* its own, DFL, which nothing else touches: a test input of huvox.benches, a floating gate in a ULC
* (huvox design review, corner review, C4: the latches' nodeset must not hide it).
.subckt hu_ulc_1 VIN S1 S0 VOUT VDDL VDDH VSS
XMPS1 S1B S1 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNS1 S1B S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPS0 S0B S0 VDDL VDDL sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNS0 S0B S0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMNUB UPN1 DNENB UPX1 VSS sg13_hv_nmos w=1.68u l=0.45u ng=3 m=1
XMNUA UPX1 S1 UPX2 VSS sg13_hv_nmos w=1.68u l=0.45u ng=3 m=1
XMNUC UPX2 S0B VSS VSS sg13_lv_nmos w=1.12u l=0.13u ng=2 m=1
XMNUD UPN2 S1B VSS VSS sg13_hv_nmos w=1.68u l=0.45u ng=3 m=1
XMNUE UPN2 S0 VSS VSS sg13_hv_nmos w=1.68u l=0.45u ng=3 m=1
XMNUF UPN2 DNEN VSS VSS sg13_hv_nmos w=1.68u l=0.45u ng=3 m=1
XMPUA UPN1 UPN2 VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XMPUB UPN2 UPN1 VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XMPUC UPEN UPN1 VDDH VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
XMNUG UPEN UPN1 VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMPUD UPENB UPEN VDDH VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
XMNUH UPENB UPEN VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMNDB DNN1 UPENB DNX1 VSS sg13_hv_nmos w=1.68u l=0.45u ng=3 m=1
XMNDA DNX1 S0 DNX2 VSS sg13_hv_nmos w=1.68u l=0.45u ng=3 m=1
XMNDC DNX2 S1B VSS VSS sg13_lv_nmos w=1.12u l=0.13u ng=2 m=1
XMNDD DNN2 S0B VSS VSS sg13_hv_nmos w=1.68u l=0.45u ng=3 m=1
XMNDE DNN2 S1 VSS VSS sg13_hv_nmos w=1.68u l=0.45u ng=3 m=1
XMNDF DNN2 UPEN VSS VSS sg13_hv_nmos w=1.68u l=0.45u ng=3 m=1
XMPDA DNN1 DNN2 VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XMPDB DNN2 DNN1 VDDH VDDH sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XMPDC DNEN DNN1 VDDH VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
XMNDG DNEN DNN1 VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMPDD DNENB DNEN VDDH VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
XMNDH DNENB DNEN VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMPK1 DETS DETS VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XMPK2 DET VDDL DETS VDDH sg13_hv_pmos w=0.3u l=5u ng=1 m=1
XMNK DET VDDL VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMNKU UPN2 DET VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMNKD DNN2 DET VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMPU0 VINU VIN VDDL VDDL sg13_hv_pmos w=1.77u l=0.45u ng=3 m=1
XMNU0 VINU VIN VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMNU1 U1 VIN VSS VSS sg13_hv_nmos w=3.36u l=0.45u ng=6 m=1
XMNU2 U2 VINU VSS VSS sg13_hv_nmos w=3.36u l=0.45u ng=6 m=1
XMPU1 U1 U2 VDDH VDDH sg13_hv_pmos w=0.45u l=0.6u ng=1 m=1
XMPU2 U2 U1 VDDH VDDH sg13_hv_pmos w=0.45u l=0.6u ng=1 m=1
XMPU3A UPPA U1 VDDH VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
XMPU4A VOUT UPENB UPPA VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
XMPU3B UPPB U1 VDDH VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
XMPU4B VOUT UPENB UPPB VDDH sg13_hv_pmos w=0.69u l=0.45u ng=1 m=1
XMNU4A VOUT UPEN UPMA VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMNU3A UPMA U1 VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMNU4B VOUT UPEN UPMB VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMNU3B UPMB U1 VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMPD0 VIND VIN VDDL VDDL sg13_hv_pmos w=1.77u l=0.45u ng=3 m=1
XMND0 VIND VIN VSS VSS sg13_hv_nmos w=0.3u l=1.2u ng=1 m=1
XMND1 D1 VIN VSS VSS sg13_hv_nmos w=1.68u l=0.45u ng=3 m=1
XMND2 D2 VIND VSS VSS sg13_hv_nmos w=2.24u l=0.45u ng=4 m=1
XMPD1 D1 D2 VDDL VDDL sg13_hv_pmos w=0.59u l=0.45u ng=1 m=1
XMPD2 D2 DFL VDDL VDDL sg13_hv_pmos w=1.18u l=0.45u ng=2 m=1
XMPD3 DNB D2 VDDL VDDL sg13_lv_pmos w=3.3u l=0.13u ng=3 m=1
XMND3 DNB D2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=1
XMPD4 DRV DNB VDDL VDDL sg13_hv_pmos w=7.08u l=0.45u ng=12 m=1
XMND4 DRV DNB VSS VSS sg13_hv_nmos w=3.36u l=0.45u ng=6 m=1
XMND5 VOUT DNEN DRV VSS sg13_hv_nmos w=4.48u l=0.45u ng=8 m=1
.ends
