# MP1 at 1.54 um leaves the ThickGateOx columns exactly TGO.e (0.86 um) apart
MN1 = {w = 0.56, l = 0.45}
MN2 = {w = 0.56, l = 0.45}
MP1 = {w = 0.69, l = 1.54}
