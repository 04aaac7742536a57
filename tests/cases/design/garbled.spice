* a garbled extracted netlist: the subcircuit's header is cut off
X0 ab A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
