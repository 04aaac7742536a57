huvox design review: cases of the second review
===============================================

A second review of the plan named three cases (issue 6), found by reading the plan and the
specification. Each was shown by the shortest simulation that serves: one small ngspice deck
at one corner (tt, 25 C, VDDL 1.2 V, VDDH 3.3 V) with stand-in sizes, since neither hu_ulc_1
nor the block is built yet. The decks are in ``benches/review/``; every figure below was
printed by ``benches/review/run.sh`` at commit ddf826a, and "huvox review cases" lists
all figures, the stand-in sizes and the set-ups. All three cases held. For each, the rule
that the design takes is written into the part's description ("huvox cells: descriptions and the rules each must keep") and the case
stands in the reason of its row in ``signoff/pending`` until the part is built and a bench
shows the rule kept.

Case 1. Entering down mode with VOUT charged to VDDH
----------------------------------------------------
Up mode leaves VOUT at VDDH; block keeps that charge. When down mode turns the thick pass
switch on, the switch hands VOUT's level to the node behind it, DRV, the output of the thin
down-path driver. With 200 fF on VOUT, DRV rose to 1.586 V, so the driver's thin NMOS saw
1.586 V across drain and source and the thin PMOS 1.586 V from gate to drain (over the
1.32 V limit for 2.19 ns); 250 uA at the peak and 431 fC in all went back into VDDL. Unloaded,
the peak was the same but lasted 67 ps, which is why a stress bench without a load misses it.
A driver whose output devices are thick, with its pull-up in an NWell of its own at VDDL,
leaves no thin device on DRV and still pulls VOUT to within 10 % of either VDDL rail; the
same pull-up in the VDDH NWell never brought VOUT back up (review R1's back bias).

Rule: every device on the node between the down-path driver and the pass switch is thick;
the driver's pull-up sits in an NWell at VDDL. ``ulc_stress`` and ``ulcx_stress`` run with
200 fF on VOUT, charged to VDDH by up mode before each entry into down mode, directly and
through block.

Case 2. VDDH up before VDDL
---------------------------
With VDDL at 0 the decoder and the thin inverters ahead of the enable shifters have no
supply, so both pull-downs of each enable CCLC see 0 V and the cross-coupled pair decides the
state by itself. In an exactly symmetric latch the state followed a 5 % width difference,
in opposite directions for opposite orders; with a real unpowered thin inverter making the
complement, every copy came up enabled with its output at 3.3 V. Even the off results left
the output at 1.76 to 2.44 V, enough to turn a thick pass switch on. A clamp on each enable,
driven by a VDDH-level "VDDL absent" detector, settled every copy off in both orders; it
costs three thick devices and 0.997 uA from VDDH while VDDL is present, which is at the
1 uA line of the ``*_static`` rows, so the detector must be made weaker than the stand-in.

Rule: each VDDH-level enable is forced off while VDDL is absent, not left to its latch.
``ulc_modes`` and ``ulc_stress`` (and the ulcx rows) add a supply ramp with VDDH first and
VDDL at 0, checked in both mismatch orders, and both drivers must stay off.

Case 3. VOUT read by a receiver of one domain
---------------------------------------------
Liberty relates VOUT to VDDL, so a thin-gate cell looks like a legal load. A thin inverter at
VDDL fed with 3.3 V had 3.3 V across its NMOS gate; a thick inverter at VDDH fed with a 1.2 V
high level drew 34.9 uA from VDDH and did not even read it as a 1 (its output stayed at
3.06 V). Neither is a legal receiver of a VOUT whose mode changes at run time.

Rule: a VOUT that is used in both modes feeds only receivers that take both levels (hu_lsdn_1,
a ULC's VIN) or a port of the block; a VOUT used in one mode only feeds that mode's domain.
``huvox_demo`` is wired that way, and the rule stands in the block's description until the
block is built.
