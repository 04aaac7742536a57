* A test input of huvox.spice's latch check: two thin inverters in a ring with no input, a latch
* that holds either state, so its operating point is whichever the .nodeset guesses.
.subckt latch q qb vdd vss
xp1 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn1 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends latch
