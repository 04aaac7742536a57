* Behavioural stand-ins for a converter, with the ports of hu_lsup_1: test inputs of
* huvox.benches whose figures follow from a hand calculation (tests/test_benches.py).
*
* model_rc: Y follows A through an ideal switch at A = 0.6 V (half of VDDL at tt) that goes
* to 2.64 V (80 % of VDDH at tt) or 0, then through 10 kohm into the bench's 45 fF load
* (tau 0.45 ns). Y rises to 1.65 V after tau*ln(2.64/(2.64-1.65)) = 0.4414 ns and falls to it
* after tau*ln(2.64/1.65) = 0.2115 ns; its high level misses VDDH by 20 %. 1 Mohm from VDDH and
* 1.2 Mohm from VDDL to VSS draw 3.3 uA and 1.0 uA.
.subckt model_rc A Y VDDL VDDH VSS
B1 n1 VSS V = 2.64 * (0.5 + 0.5 * tanh((V(A, VSS) - 0.6) * 500))
R1 n1 Y 10k
R2 VDDH VSS 1meg
R3 VDDL VSS 1.2meg
.ends model_rc
*
* model_vin: Y is 0 below A = 0.55 V, half of VDDH from 0.55 to 0.85 V, and VDDH above it (at
* tt, 3.3 V). The vin sweep's steps 0.6, 0.7 and 0.8 V leave Y mid-rail, 50 % of VDDH from
* either rail; from 0.9 V every step converts.
.subckt model_vin A Y VDDL VDDH VSS
B1 Y VSS V = 1.65 * (0.5 + 0.5 * tanh((V(A, VSS) - 0.55) * 500)) + 1.65 * (0.5 + 0.5 * tanh((V(A, VSS) - 0.85) * 500))
.ends model_vin
