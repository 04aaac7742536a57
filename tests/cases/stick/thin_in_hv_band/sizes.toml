MP1 = {w = 0.6, l = 0.13}
