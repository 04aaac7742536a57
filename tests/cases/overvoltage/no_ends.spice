* Test case for huvox/overvoltage.py: the .subckt is never closed; it must fail.
.subckt no_ends A Y VDDL VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 Y A VDDL VDDL sg13_lv_pmos w=1u l=0.13u
