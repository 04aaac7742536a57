MN1 = {w = 0.34, l = 0.45}
