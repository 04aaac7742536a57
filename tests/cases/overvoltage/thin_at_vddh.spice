* Test case for huvox/overvoltage.py, a deliberately bad cell: a thin inverter powered from VDDH
* and driven at VDDL levels. With A low the thin PMOS has VDDH (3.3 V at tt) from gate to
* source and to body, far over the 1.32 V limit.
.subckt thin_at_vddh A Y VDDL VDDH VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 Y A VDDH VDDH sg13_lv_pmos w=1u l=0.13u
.ends thin_at_vddh
