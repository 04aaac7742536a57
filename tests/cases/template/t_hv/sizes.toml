# t_hv: each thick device at the full width of its band (tech/template.py): MPH fills
# hv_pmos_hv_band (1.21 .. 1.90 um), MNH and MNL fill hv_nmos_p_band (3.14 .. 3.70 um).
# MPL fills hv_pmos_lv_band (4.94 .. 5.53 um), whose top the lv band's ThickGateOx column sets:
# tgo_column_top_lv is 5.87 um (6.30 um less half of TGO.e, so the mirrored row's column keeps
# TGO.e), less TGO.c. At 5.88 um the kit's deck flagged TGO.e when two rows abutted.
# One gate column holds one gate length, so the PMOS take the NMOS's 0.45 um.
[MPH]
w = 0.69
l = 0.45

[MNH]
w = 0.56
l = 0.45

[MPL]
w = 0.59
l = 0.45

[MNL]
w = 0.56
l = 0.45
