* Test case for huvox/overvoltage.py: two thin MOS capacitors, gate on A and on B, drain,
* source and body on VSS. Each one's stress is the level of its own gate's input.
.subckt two_levels A B VDDL VSS
X0 VSS A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 VSS B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends two_levels
