+ X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.subckt leading_plus A Y VDDL VSS
X1 Y A VDDL VDDL sg13_lv_pmos w=1u l=0.13u
.ends leading_plus
