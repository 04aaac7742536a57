* Test cases for huvox/overvoltage.py: hierarchical netlists that must fail, each cell one way.
.subckt hg_inv vdd vss i o
Xn o i vss vss sg13_lv_nmos l=0.13um w=1.0um
Xp o i vdd vdd sg13_lv_pmos l=0.13um w=2.0um
.ends hg_inv

* an instance with one node fewer than hg_inv's four ports
.subckt hg_few_ports vdd vss a y
Xinv vdd vss a hg_inv
.ends hg_few_ports

* an instance of a subckt the netlist does not hold
.subckt hg_unknown vdd vss a y
Xinv vdd vss a y hg_nokit_inv
.ends hg_unknown

* a subckt that holds itself through another
.subckt hg_loop_a vdd vss a y
Xb vdd vss a y hg_loop_b
.ends hg_loop_a

.subckt hg_loop_b vdd vss a y
Xa vdd vss a y hg_loop_a
.ends hg_loop_b

* a garbled line inside the instantiated subckt, not in the cell itself
.subckt hg_bad_inner vdd vss i o
Xn o i vss sg13_lv_nmos l=0.13um w=1.0um
.ends hg_bad_inner

.subckt hg_deep_garbled vdd vss a y
Xinv vdd vss a y hg_bad_inner
.ends hg_deep_garbled
