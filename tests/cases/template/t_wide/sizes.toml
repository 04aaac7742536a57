# t_wide: the thin inverters as hu_lsup_1's input inverter; the thick ones with t_hv's hv
# devices, MP3 and MP4 at the hv band's full width (0.69 um), 22 fingers each.
[MP1]
w = 0.5
l = 0.13

[MN1]
w = 0.5
l = 0.13

[MP2]
w = 0.5
l = 0.13

[MN2]
w = 0.5
l = 0.13

[MP3]
w = 0.69
l = 0.45
nf = 22

[MN3]
w = 0.56
l = 0.45
nf = 22

[MP4]
w = 0.69
l = 0.45
nf = 22

[MN4]
w = 0.56
l = 0.45
nf = 22
