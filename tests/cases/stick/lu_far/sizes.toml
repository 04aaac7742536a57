MN1 = {w = 0.56, l = 1.0, nf = 14}
