MN1 = {w = 0.5, l = 0.13}
MN2 = {w = 0.5, l = 0.13}
