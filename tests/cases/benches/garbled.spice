* a garbled netlist: test input of huvox.benches
.subckt hu_lsup_1 A Y VDDL VDDH VSS
X0 ab A VSS
.ends hu_lsup_1
