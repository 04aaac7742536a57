* Behavioural stand-ins whose energy per toggle is the load's C*V^2 by construction: test inputs of
* huvox.benches and huvox.kitcompare (tests/test_benches_ulc.py, tests/test_kitcompare.py).
*
* Each output is pulled to its supply through 10 kohm while the input is high and to VSS through
* 20 kohm while it is low, by voltage-controlled conductances that switch where the input crosses
* half its own supply at tt. The supply then delivers C*V^2 on the rising output and nothing on the
* falling one: with 45 fF, 490.05 fJ from VDDH (3.3 V) and 64.8 fJ from VDDL (1.2 V). Into 45 fF
* the output crosses half its supply 0.45 ns * ln 2 = 0.3119 ns after the input on a rise and
* 0.90 ns * ln 2 = 0.6238 ns after it on a fall. Neither draws a standing current but for a few pA
* in model_ulc_pull's 1 Tohm, which gives VOUT a DC path from ngspice's all-zero first guess.
*
* model_pull: the ports of hu_lsup_1; A at VDDL levels, Y pulled to VDDH.
.subckt model_pull A Y VDDL VDDH VSS
B_up VDDH Y I = 1e-4 * (0.5 + 0.5 * tanh((V(A, VSS) - 0.6) * 500)) * V(VDDH, Y)
B_down Y VSS I = 5e-5 * (0.5 - 0.5 * tanh((V(A, VSS) - 0.6) * 500)) * V(Y, VSS)
.ends model_pull
*
* model_ulc_pull: the ports of hu_ulc_1; S1 S0 = 10 pulls VOUT to VDDH with VIN at VDDL levels
* (model_pull's up converter), 01 pulls it to VDDL with VIN at VDDH levels, 00 and 11 leave it
* undriven.
.subckt model_ulc_pull VIN S1 S0 VOUT VDDL VDDH VSS
B_up VDDH VOUT I = 1e-4 * (0.5 + 0.5 * tanh((V(S1, VSS) - 0.6) * 500)) * (0.5 - 0.5 * tanh((V(S0, VSS) - 0.6) * 500))
+ * (0.5 + 0.5 * tanh((V(VIN, VSS) - 0.6) * 500)) * V(VDDH, VOUT)
B_dn VDDL VOUT I = 1e-4 * (0.5 - 0.5 * tanh((V(S1, VSS) - 0.6) * 500)) * (0.5 + 0.5 * tanh((V(S0, VSS) - 0.6) * 500))
+ * (0.5 + 0.5 * tanh((V(VIN, VSS) - 1.65) * 500)) * V(VDDL, VOUT)
B_up_low VOUT VSS I = 5e-5 * (0.5 + 0.5 * tanh((V(S1, VSS) - 0.6) * 500)) * (0.5 - 0.5 * tanh((V(S0, VSS) - 0.6) * 500))
+ * (0.5 - 0.5 * tanh((V(VIN, VSS) - 0.6) * 500)) * V(VOUT, VSS)
B_dn_low VOUT VSS I = 5e-5 * (0.5 - 0.5 * tanh((V(S1, VSS) - 0.6) * 500)) * (0.5 + 0.5 * tanh((V(S0, VSS) - 0.6) * 500))
+ * (0.5 - 0.5 * tanh((V(VIN, VSS) - 1.65) * 500)) * V(VOUT, VSS)
R_hold VOUT VSS 1e12
.ends model_ulc_pull
