MN1 = {w = 0.56, l = 0.45, nf = 2}
