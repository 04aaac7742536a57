* A behavioural stand-in for hu_lsup_1 whose output edges are single time constants: a test input
* of huvox.benches, the driver of VIN in a ULC's loads bench (tests/test_benches_ulc.py).
*
* Y is pulled to VDDH through 10 kohm while A is above half of VDDL at tt (0.6 V) and to VSS
* through 20 kohm while it is below, into its own 20 fF. Y therefore rises with tau = 0.2 ns and
* falls with tau = 0.4 ns, and its 20-80 % times are tau * ln 4: 0.2773 ns rising and 0.5545 ns
* falling. The load it drives in the test (model_ulc_pull's VIN) draws no current.
.subckt hu_lsup_1 A Y VDDL VDDH VSS
B_up VDDH Y I = 1e-4 * (0.5 + 0.5 * tanh((V(A, VSS) - 0.6) * 500)) * V(VDDH, Y)
B_down Y VSS I = 5e-5 * (0.5 - 0.5 * tanh((V(A, VSS) - 0.6) * 500)) * V(Y, VSS)
C_y Y VSS 20f
.ends hu_lsup_1
