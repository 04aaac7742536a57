* Test case for huvox/overvoltage.py: a hierarchical down-converter written the way the kit's
* sg13g2_io.spi writes sg13g2_LevelDown: a thick inverter at vdd, a pad resistor (rppd, its
* body on a local node sub!) with antenna diodes (dantenna, dpantenna) and empty guard-ring
* subckts in a protection subckt, and the thin devices inside instances, two levels deep.
* hier_stage is three thin inverters (hier_inv) in a row, so core = pad; each inverter's NMOS
* source goes to vss through its own 10 ohm resistor, so its node s1 is local to the inverter:
* xdut.xlv.xinv1.s1 under the check's xdut. Thin devices: six, each between vdd and vss.
* hier_down_sim is the same cell with hier_prot_sim, which leaves out the dantenna: with it, the
* run of hier_down by huvox.overvoltage at tt (pad 0 -> 3.3 V -> 0 in 50 ps ramps, holds of
* 5 ns) stopped with "Timestep too small" at xdut.padres on ngspice-45, as the kit's
* sg13g2_LevelDown does in the benches; the reading tests take hier_down, the ngspice run
* hier_down_sim.
.subckt hier_ring conn
.ends hier_ring

.subckt hier_prot iovdd iovss pad core
XR pad core sub! rppd l=2.0um w=1.0um
Xguard1 iovss hier_ring
XDN iovss core dantenna l=3.1um w=0.64um
Xguard2 iovdd hier_ring
XDP core iovdd dpantenna l=0.64um w=4.98um
.ends hier_prot

.subckt hier_inv vdd vss i o
Xn o i s1 vss sg13_lv_nmos l=0.13um w=1.0um
Xp o i vdd vdd sg13_lv_pmos
+ l=0.13um w=2.0um
R1 s1 vss 10
.ends hier_inv

.subckt hier_stage vdd vss i o
Xinv1 vdd vss i mid hier_inv
Xinv2 vdd vss mid ob hier_inv
Xinv3 vdd vss ob o hier_inv
Cw0 o vss 1e-15
.ends hier_stage

.subckt hier_down vdd vss iovdd iovss pad core
Xn_hvinv vss padres padres_n vss sg13_hv_nmos l=0.45um w=2.65um
Xp_hvinv vdd padres padres_n vdd sg13_hv_pmos l=0.45um w=4.65um
Xlv vdd vss padres_n core hier_stage
Xsecondprot iovdd iovss pad padres hier_prot
.ends hier_down

.subckt hier_prot_sim iovdd iovss pad core
XR pad core sub! rppd l=2.0um w=1.0um
Xguard1 iovss hier_ring
Xguard2 iovdd hier_ring
XDP core iovdd dpantenna l=0.64um w=4.98um
.ends hier_prot_sim

.subckt hier_down_sim vdd vss iovdd iovss pad core
Xn_hvinv vss padres padres_n vss sg13_hv_nmos l=0.45um w=2.65um
Xp_hvinv vdd padres padres_n vdd sg13_hv_pmos l=0.45um w=4.65um
Xlv vdd vss padres_n core hier_stage
Xsecondprot iovdd iovss pad padres hier_prot_sim
.ends hier_down_sim
