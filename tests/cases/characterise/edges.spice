* Behavioural stand-ins with the ports of hu_lsup_1, for the edge search of huvox.characterise
* (tests/test_characterise.py). The thresholds on A are set for the grid's second slew, 0.0966 ns
* from 20 to 80 %, which is a straight ramp of 0.161 ns from 0 to 1.2 V (7.45 mV per ps); the
* test states that slew and VDDL = 1.2 V. AD is A through a 1 ps line, so it follows A 1 ps late.
*
* late: Y is AD scaled to VDDH, so each of its edges crosses half of VDDH 1 ps after A's.
.subckt late A Y VDDL VDDH VSS
B0 AB VSS V = V(A, VSS)
T1 AB VSS AD VSS Z0 = 50 TD = 1p
R1 AD VSS 50
B1 Y VSS V = V(AD, VSS) * V(VDDH, VSS) / V(VDDL, VSS)
.ends late
*
* early_rise: Y switches as A passes 0.2273 V, the level A's rise reaches 50 ps before its 50 %
* time; on A's fall it crosses 50 ps after A does.
.subckt early_rise A Y VDDL VDDH VSS
B1 Y VSS V = V(VDDH, VSS) * (0.5 + 0.5 * tanh((V(A, VSS) - 0.2273) * 50))
.ends early_rise
*
* early_fall: Y switches as A passes 0.9727 V, which A's fall reaches 50 ps before its 50 % time;
* on A's rise it crosses 50 ps after A does.
.subckt early_fall A Y VDDL VDDH VSS
B1 Y VSS V = V(VDDH, VSS) * (0.5 + 0.5 * tanh((V(A, VSS) - 0.9727) * 50))
.ends early_fall
*
* glitch_rise: as late, and also at VDDH while A rises from 0.15 to 0.35 V (A above AD), so
* Y crosses half of VDDH up and back down about 50 ps before A's rise crosses its own half.
.subckt glitch_rise A Y VDDL VDDH VSS
B0 AB VSS V = V(A, VSS)
T1 AB VSS AD VSS Z0 = 50 TD = 1p
R1 AD VSS 50
B1 Y VSS V = V(VDDH, VSS) * max(V(AD, VSS) / V(VDDL, VSS), (0.5 + 0.5 * tanh((V(A, AD) - 3m) * 2000))
+ * (0.5 + 0.5 * tanh((V(A, VSS) - 0.15) * 200)) * (0.5 + 0.5 * tanh((0.35 - V(A, VSS)) * 200)))
.ends glitch_rise
*
* glitch_fall: as late, and also at 0 V while A falls from 1.05 to 0.85 V (A below AD), so Y
* crosses half of VDDH down and back up before A's fall crosses its own half.
.subckt glitch_fall A Y VDDL VDDH VSS
B0 AB VSS V = V(A, VSS)
T1 AB VSS AD VSS Z0 = 50 TD = 1p
R1 AD VSS 50
B1 Y VSS V = V(VDDH, VSS) * min(V(AD, VSS) / V(VDDL, VSS), 1 - (0.5 + 0.5 * tanh((V(AD, A) - 3m) * 2000))
+ * (0.5 + 0.5 * tanh((V(A, VSS) - 0.85) * 200)) * (0.5 + 0.5 * tanh((1.05 - V(A, VSS)) * 200)))
.ends glitch_fall
