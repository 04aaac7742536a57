MN1 = {w = 0.56, l = 0.45}
MP1 = {w = 0.69, l = 0.45}
