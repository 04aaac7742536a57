# t_lv: each device at its band's full width (tech/template.py): the lv PMOS fills
# lv_pmos_lv_band (4.63 .. 5.82 um), the lv NMOS fills lv_nmos_p_band (2.83 .. 4.01 um).
[MP]
w = 1.19
l = 0.13

[MN]
w = 1.18
l = 0.13
