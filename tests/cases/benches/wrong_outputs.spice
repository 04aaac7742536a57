* Behavioural stand-ins with the ports of hu_lsup_1 and hu_lsdn_1, each with an output that a
* bench must not pass: test inputs of huvox.benches (tests/test_benches.py). Figures are at tt.
*
* over: Y switches between 0 and VDDH as A passes 1.65 V, through 1 kohm. Run with hu_lsdn_1's
* pins (A from VDDH, Y judged against VDDL), its high sits 2.1 V above VDDL, 175 % of it.
.subckt over A Y VDDL VDDH VSS
B1 n1 VSS V = V(VDDH, VSS) * (0.5 + 0.5 * tanh((V(A, VSS) - 1.65) * 500))
R1 n1 Y 1k
.ends over
*
* under: Y switches between -0.4 V and VDDH as A passes 0.6 V, through 1 kohm. With hu_lsup_1's
* pins its low lies 0.4 V below VSS, 12.1 % of VDDH.
.subckt under A Y VDDL VDDH VSS
B1 n1 VSS V = -0.4 + (V(VDDH, VSS) + 0.4) * (0.5 + 0.5 * tanh((V(A, VSS) - 0.6) * 500))
R1 n1 Y 1k
.ends under
*
* early_rise: Y switches to VDDH as A passes 0.06 V (5 % of VDDL), so its rise crosses half of
* VDDH about 70 ps before A's rise crosses half of VDDL.
.subckt early_rise A Y VDDL VDDH VSS
B1 Y VSS V = V(VDDH, VSS) * (0.5 + 0.5 * tanh((V(A, VSS) - 0.06) * 500))
.ends early_rise
*
* early_fall: Y switches as A passes 1.14 V (95 % of VDDL), so its fall comes before A's.
.subckt early_fall A Y VDDL VDDH VSS
B1 Y VSS V = V(VDDH, VSS) * (0.5 + 0.5 * tanh((V(A, VSS) - 1.14) * 500))
.ends early_fall
*
* pulse: Y follows A at 0.6 V, and also goes to VDDH from 0.2 to 0.5 ns; the test that runs it
* reads A's source in the deck and stops unless A holds 0 V until after 0.5 ns.
.subckt pulse A Y VDDL VDDH VSS
B1 Y VSS V = V(VDDH, VSS) * max(0.5 + 0.5 * tanh((V(A, VSS) - 0.6) * 500), u(time - 0.2e-9) - u(time - 0.5e-9))
.ends pulse
*
* open_output: Y is tied to nothing inside, so only the bench's load holds it: a node with no DC
* path, as a three-state output with both drivers off would be.
.subckt open_output A Y VDDL VDDH VSS
R1 A VSS 1meg
R2 VDDH VSS 1meg
.ends open_output
