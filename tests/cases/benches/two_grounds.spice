* A converter stand-in with two ground ports, as the kit's sg13g2_LevelDown has (vss and iovss):
* a test input of huvox.benches' --ports, where one cell net names both (VSS=VSS,VSS=VSS2).
* Its pins are those of hu_lsup_1. Each ground carries a known current only when the bench wires
* it to VSS: 1 Mohm from VDDH to VSS2 draws 3.3 uA at tt (VDDH 3.3 V), 1.2 Mohm from VDDL to VSS
* 1.0 uA. Y is a thin inverter of A at VDDL whose NMOS source and body are on VSS2, so the
* stress bench must hold VSS2 at 0 V too; settled, each thin device then sees at most VDDL.
.subckt two_grounds A Y VDDL VDDH VSS VSS2
R1 VDDH VSS2 1meg
R2 VDDL VSS 1.2meg
XN Y A VSS2 VSS2 sg13_lv_nmos w=0.5u l=0.13u
XP Y A VDDL VDDL sg13_lv_pmos w=1u l=0.13u
.ends two_grounds
