MN1 = {w = 0.56, l = 0.45}
MP1 = {w = 0.69, l = 0.45}
MP2 = {w = 0.5, l = 0.45}
