MN1 = {w = 0.345, l = 0.45}
