* Test cases for huvox/overvoltage.py: one garbled line in each .subckt; each must fail.
.subckt few_nodes A Y VDDL VSS
X0 Y A VSS sg13_lv_nmos w=0.5u l=0.13u
.ends few_nodes

.subckt few_nodes_m A Y VDDL VSS
M0 Y A sg13_lv_nmos w=0.5u l=0.13u
.ends few_nodes_m

.subckt many_nodes A Y VDDL VSS
X0 Y A VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends many_nodes

.subckt unknown_model A Y VDDL VSS
X0 Y A VSS VSS sg13_lv_nmos_x w=0.5u l=0.13u
.ends unknown_model

.subckt param_then_node A Y VDDL VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u VSS l=0.13u
.ends param_then_node

.subckt cap_no_value A Y VDDL VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 A Y
.ends cap_no_value

.subckt cap_bad_value A Y VDDL VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 A Y 1e-15x!
.ends cap_bad_value

.subckt other_element A Y VDDL VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Q0 Y A VSS npn13G2
.ends other_element

.subckt dot_inside A Y VDDL VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.include other.spice
.ends dot_inside

.subckt wrong_ends A Y VDDL VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends some_other
