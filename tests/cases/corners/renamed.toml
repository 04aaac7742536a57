# A test input of huvox.spice.corners and the benches: the specification's slow corner cold under
# a name of its own, and a corner whose process the kit's models do not have (nokit).
[[corner]]
name = "chill"
process = "ss"
vdd = 1.08
temp = -40
params = {vddh = 3.0}

[[corner]]
name = "stray"
process = "nokit"
vdd = 1.2
temp = 25
params = {vddh = 3.3}
