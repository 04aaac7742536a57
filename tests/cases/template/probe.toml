# huvox template probes: t_lv and t_hv confirm the row template's band edges (huvox architecture,
# section 3) on the kit's deck, laid alone and abutted in every flip with hu_tap, with real
# devices at each band's full width; t_wide confirms the inner tap columns in a cell wider
# than twice LU.b. Not part of the library's sign-off; run it with
# tests/cases/template/run_probe.sh, which builds the views under build/probe/ first.
kind = "cells"
kit = "ihp-sg13g2"

# The library's two corners (signoff/huvox.limits.toml), without its Liberty files.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vddh = 3.3}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
params = {vddh = 3.0}

[library]
cells = ["t_lv", "t_hv", "t_wide", "hu_tap"]
layout = "build/probe/gds/{cell}.gds"
schematic = "build/probe/netlist/{cell}.spice"
lef = ["build/probe/lef/{cell}.lef", "build/probe/lef/huvox_site.lef"]
tap = "hu_tap"
# VDDL is signoff's vdd; VDDH is the corner parameter vddh (huvox architecture, section 1).
bias = {VDDL = "vdd", VDDH = "vddh"}
