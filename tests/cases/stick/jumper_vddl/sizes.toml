MP1 = {w = 1.0, l = 0.13, nf = 1}
MN1 = {w = 0.8, l = 0.13}
