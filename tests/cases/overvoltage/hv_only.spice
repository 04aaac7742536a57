* Test case for huvox/overvoltage.py: a thick inverter at VDDH with a wiring capacitor and a
* kit resistor; no thin device at all.
.subckt hv_only A Y VDDL VDDH VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.56u l=0.45u
X1 Y A VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XR0 A VSS VSS rppd w=0.5e-6 l=2e-6
Cw0 A Y 1e-17
.ends hv_only
