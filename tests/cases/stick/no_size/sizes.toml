MP1 = {w = 1.0, l = 0.13}
