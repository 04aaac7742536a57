* Test case for huvox/overvoltage.py: a thin buffer at VDDL (two inverters, internal node Mid),
* written the way an extracted netlist is: device names that say nothing, node names in mixed
* case, a device line continued with '+', wiring capacitors. Settled, every thin device sees
* at most VDDL between two terminals (e.g. the first PMOS's |Vgb| with A low).
.subckt tbuf A Y VDDL VSS
X0 Mid A VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X1 mid a vddl VDDL sg13_lv_pmos w=1u
+ l=0.13u
X2 Y Mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 y MID VDDL VDDL sg13_lv_pmos w=1u l=0.13u
Cw0 A Mid 2e-17
Cw1 Y VSS 1.0e-15
.ends tbuf
