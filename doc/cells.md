# huvox cells: descriptions and the rules each must keep

What each cell is and the rules that its design must keep, beyond the plan's cell table
(huvox architecture, section 2). A rule written here for a cell that is not built yet stands in
the reason of the cell's row in `signoff/pending` until a bench shows it kept.

## Corners

Every cell is benched, characterised and signed off at the specification's three corners
(huvox architecture, section 1), each with its own Liberty file:

| corner | process | VDDL | VDDH | temperature | Liberty |
|--------|---------|------|------|-------------|---------|
| tt | tt | 1.20 V | 3.30 V | 25 °C | lib/huvox_tt.lib |
| ss | ss | 1.08 V | 3.00 V | 125 °C | lib/huvox_ss.lib |
| ss_m40 | ss | 1.08 V | 3.00 V | −40 °C | lib/huvox_ss_m40.lib |

ss_m40 is the slow corner cold: a thick device driven at VDDL levels has the least overdrive
there, so the ULC's down path is slower at −40 °C than at 125 °C. The models, benches and
characteriser take each corner's process, supplies and temperature from the specification's
`[[corner]]` entries, and the kit's model sections by process, so ss_m40 takes the same
sections as ss. At ss_m40 the ULC's enable shifters and converters can leave ngspice's DC
stepping without an operating point, so every ULC run gives their latch nodes the state that
the select inputs and VIN set as a `.nodeset`, solves again from the opposite guess, and fails
unless both operating points agree (huvox.ulc_benches says why).

## hu_tap (built)

The block's tap cell, 4 sites (1.92 um) wide. It carries the template's ties: ntap1 strips
under the VDDL rail and the VDDH track, and the ptap1 columns at both side edges of the p band.
VSS reaches the p band on a Metal2 jumper on Metal2 track 0 that lands on a Metal1 strap on
track 7, which joins both ptap1 columns. Metal2 tracks 1 to 3 hold no metal, so the block's
power straps (Metal3 and above) can land their via stacks on the VDDL rail, the VDDH track and
the VSS rail there (review R4). Ports VDDL, VDDH, VSS; no device.

## hu_lsup_1 (drawn and characterised)

The cross-coupled level up-converter (CCLC), A (VDDL domain) to Y (VDDH domain), Y = A: a thin
input inverter MP0/MN0 at VDDL makes AB; thick pull-downs MN1 (gate A) and MN2 (gate AB), four
fingers of 0.56 um each, pull N1 and N2 against the thick cross-coupled PMOS MP1 and MP2
(0.3 um, L 0.6 um, sources at VDDH); a thick inverter MP3/MN3 at VDDH turns N1 into Y. The
schematic's docstring gives the oxide of each device by the oxide rule. 29 sites
(13.92 um), 87.7 um^2 (signoff's `hu_lsup_1.area_um2`). Ports A, Y, VDDL, VDDH, VSS; pins A
on Metal1 track 7 (Metal2 tracks 1 and 3) and Y on track 9 (Metal2 tracks 26 and 27).

Rules of its layout, found while drawing it (the tech README, section "What hu_lsup_1 showed"):
- The cross-coupled pair sits in the hv band under an empty stretch of the p band, so one
  PMOS gate can rise to a contact on track 7 while the other net runs over it on track 5:
  the crossing is made in poly.
- The pull-downs' sources go down to VSS straps on track 6 (fed by Metal2 jumpers from the
  VSS rail), their drains up to straps on track 10, and a poly bar on track 9 joins each
  group's gates under the drains.
- A reaches MN1 past AB on one Metal2 link (Metal2 track 2): a thin gate holds no poly
  contact beside a contacted diffusion whose metal goes on at that height.
- The cell's Metal2: the link on track 2 (tracks 7 to 13) and VSS jumpers on tracks 0, 8, 20
  and 28 (from the VSS rail up to tracks 6 to 8). The LEF puts the jumpers in VSS's pin,
  which carries all of its net's Metal1 and Metal2, and the link in OBS, since a signal pin is
  its drawn pin shape alone.

Its models (issue 4): Liberty `is_level_shifter : true`, `level_shifter_type : LH`; A's
`related_power_pin` is VDDL, Y's is VDDH; `input_voltage_range` and `output_voltage_range`
are the locked corners' VDDL and VDDH spans (1.08 to 1.2 V, 3.0 to 3.3 V), since no other
supply is characterised; VDDL is the `std_cell_main_rail`. Internal energy is given per supply
(`related_pg_pin` VDDL and VDDH); VDDL's share of the rising edge is negative (about -2.5 fJ at
tt): A's rise pushes charge into VDDL through A's wiring capacitance to it (1.8 fF in the
extraction). Its benches and what they measured are in the closing note of issue 4 and in
`reports/review.md`; its kit comparison in `reports/kit-comparison.md`. What the lsup rows
hold, measured at the commit of issue 4: `lsup_td45` 1.50 ns at ss (the stretch row's 0.5 ns
is missed), `lsup_vin_convert` 0.9 V at tt and ss (the stretch row's 0.6 V is missed).

## hu_lsdn_1 (drawn and characterised)

The differential-input level down-converter of the ported paper's section 5.2, A (VDDH domain)
to Y (VDDL domain), Y = A. A thick inverter MP0/MN0 at VDDL makes AB (as the kit's
sg13g2_LevelDown does, so that a 1.2 V-level A still turns MP0 off); the thick pair MN1 (gate
A, three fingers) and MN2 (gate AB, four fingers) pulls N1 and N2 against the thick
cross-coupled PMOS MP1 and MP2 (sources at VDDL, in the lv band); two thin inverters,
MP3/MN3 on N2 and MP4/MN4 on their output NB, drive Y. 10 devices, 31 sites (14.88 um),
93.7 um^2. Ports A, Y, VDDL, VDDH, VSS (VDDH feeds no device); pins A on Metal1 track 9
(Metal2 tracks 1 to 3) and Y on track 7 (Metal2 tracks 26, 27 and 29).

Rules of its design, found while sizing it on the stress bench (the schematic's docstring):
- No thin device may touch N1, AB or any node whose pull-down is gated by A itself: an edge of
  A (3.3 V in 31 ps) couples through MN1 onto N1 and MN1's channel charge is dumped there as it
  turns off, so N1 swings from about -0.6 V to 1.5 V. The buffer therefore reads N2, whose
  pull-down is gated by AB, and a second inverter restores Y = A; the paper's single output
  inverter on N1 would put a thin gate on those swings.
- MN0 is narrow and long (0.3 um, L 1.2 um) so that AB falls slowly when A rises: MN2 lets go
  of N2 slowly and dumps less charge into it, which keeps N2 within about -0.05 and 1.25 V.
- With thick devices at VDDL everywhere before N2, each of them is about ten times weaker than
  a thin one at 1.08 V and 125 C; the thin inverters carry the load.

Rules of its layout:
- The hv band holds no device (no PMOS here has its source at VDDH) and carries two routing
  tracks, AB on track 4 and N1 on track 5; MN2's gates join in a poly bar on track 4.
- N2 reaches the first thin inverter's gate by a poly bar on track 10 from MP1's gate: a thin
  gate has no room for a poly contact beside a contacted diffusion whose metal crosses that
  track. For the same reason Y's PMOS and NMOS drains join by a Metal2 link (Metal2 track 29,
  Metal1 tracks 9 to 11), beside MP4/MN4's gate contact.
- VSS: jumpers on Metal2 tracks 0, 6, 15, 28 and 30; the one on track 28 lands its Metal1 on
  the thin inverters' source contacts at track 8, since a strap on track 6 there would cross
  the Y pin. The other Metal2: AB's link on track 9 (Metal1 tracks 4 to 10). The LEF puts the
  jumpers in VSS's pin, and lists Y's and AB's links as OBS.

Its models: Liberty `is_level_shifter : true`, `level_shifter_type : HL`; A's
`related_power_pin` is VDDH, Y's is VDDL; `input_voltage_range` (3.0, 3.3) and
`output_voltage_range` (1.08, 1.2) are the characterised spans. The lsdn_vin bench shows
that every A amplitude from 0.8 V up converts, 1.2 V included, but the Liberty tables time A
only at VDDH levels, so the range states no more than that. What the lsdn rows hold is in
`reports/review.md` and the closing note of issue 8; its kit comparison in
`reports/kit-comparison.md`.

## hu_ulc_1 and hu_ulcx_1

hu_ulc_1 is drawn, extracted and characterised (`cells/hu_ulc_1/schematic.py`, whose docstring
gives each device's oxide, and `layout.stick`); hu_ulcx_1 is not built. The select decode sits in the two enable shifters' thick pull-down
networks, so a driver's enable is set only while the other driver's inverted enable is high.
A detector at VDDH clamps both shifters off while VDDL is absent. The down path ends in a
thick driver at VDDL and a thick NMOS pass switch, so no PMOS joins VOUT to VDDL. MND6, a
thick NMOS from VDDL gated by VIN, lifts the driver's output as soon as VIN rises to VDDH
levels in down mode, where the driver's PMOS has only VDDL's gate drive. The up
driver's three-state inverter is drawn as four series pairs a side (MPU3A-MPU4A to MPU3D-MPU4D,
MNU3A-MNU4A to MNU3D-MNU4D), each joined on an uncontacted diffusion, and the schematic says the
same. Two thick PMOS, MPUE and MPUF, hold UPENB and UPN1 towards VDDH by their gate
capacitance while VDDH ramps with VDDL at 0. 310 sites (148.80 um), 937.4 um^2, 4 inner ptap1
columns; the cell was to keep within 231 sites (`reports/ulc-circuit.md`, section "Area"). Its
figures on the schematic
and the extracted netlist are in `reports/ulc-circuit.md`. The benches' Td at 45 fF is the worst
over three drives of VIN: a 0.0966 ns ramp (20-80 %), the VOUT of a second hu_ulc_1 in the other
mode, and in down mode the Y of hu_lsup_1, each carrying nothing but this VIN; at 10, 90 and
200 fF the ramp alone drives VIN.

Rules of its layout, found while drawing it (the tech README, section "What hu_ulc_1 showed"):
- The up path's Td at ss follows U1's capacitance (about 0.06 ns a fF on the extracted
  netlist), so U1 is kept short: MNU1's drains, MPU1 and MPU2, and the driver's U1 gates sit
  side by side, and VOUT and VIN take the long runs instead.
- An enable that floats while VDDH ramps with VDDL at 0 follows the net it couples to. UPENB
  (off at VDDH) runs over the VDDH well; DNEN and UPEN (off at 0) run clear of it. With UPENB
  beside DNEN over 12 um, UPENB lagged VDDH by more than the modes bench's 0.3 V for 0.5 us a
  ramp at tt.
- A thin gate is contacted only where neither neighbouring diffusion has Metal1 at the
  contact's height; MPD3/MND3's D2 contact sits beside the diffusion whose DNB joins on a
  Metal2 link.
- DNB, the thin inverter's output, is kept short beside VIN, since MPD3 and MND3 see a kick on
  DNB across drain and source. DNB joins the down driver's gates at their east end, and MND6,
  whose gates are on VIN, sits west of the driver, so DNB runs 5.4 um beside VIN's track 3 and
  crosses none of VIN's gates. The extraction holds 0.35 fF between them (`signoff extract` on
  the tree of the change that placed MND6 there, parent 57a228a).

| pin | Metal1 | Metal2 tracks that reach it |
|-----|--------|-----------------------------|
| S1 | track 9, over MNDE's gates | 19 and 20 |
| S0 | track 9, over MNUE's gates | 29 and 30 |
| VIN | track 6, over MNU1 | 160, 161, 163 to 165, 167, 168, 170 and 171 |
| VOUT | track 6, over the pass switch | 222 to 225 |

| pin | direction | domain |
|-----|-----------|--------|
| VIN | input | VDDL levels in up mode, VDDH levels in down mode; every gate on it is thick |
| S1, S0 | input | VDDL |
| VOUT | output, three-state | VDDH levels in up mode (S1 = 1, S0 = 0), VDDL levels in down mode (S1 = 0, S0 = 1), high impedance for S1 = S0 |

Its models: Liberty `is_level_shifter : true`, `level_shifter_type : HL_LH`, and on VOUT
`function : "VIN"` and `three_state : "!(S1 ^ S0)"`. Liberty gives VOUT one related supply,
VDDL, so every VOUT delay runs to 50 % of VDDL and every transition is 20-80 % of VDDL, in up
mode too, where the benches time Td_up to 50 % of VDDH. VIN is timed at VDDL levels in both
modes; the down mode with VIN at VDDH levels is held by the ULC benches. With VIN at VDDL
levels MND6 has little gate drive, so the down-mode rise in the tables is slower than the
benches' Td_down (2.15 ns at tt at the least slew and 45 fF, against 0.07 ns on the extraction
with VIN at VDDH levels and the benches' 0.0966 ns slew). OpenSTA's arrival through hu_ulc_1
is therefore no bound. In up mode a path into a VDDH-level input is longer than it reports:
at tt and 45 fF the benches' Td_up rising is 0.649 ns, against 0.395 ns that the tables give
at the same slew, 0.25 ns short. A VDDL-level VOUT into hu_lsdn_1's A is timed at thresholds
it never reaches, and in down mode with VIN at VDDH levels the cell is faster than the tables.
Such paths are timed from the benches' Td_up and Td_down. (Bench figures: `python -m
huvox.benches loads --corner tt --cload 45f` on the extraction, through `benches/ulc_circuit.sh`
as `make ulc-circuit` runs it, on the tree of the change that placed MND6 west of the down
driver (parent 57a228a), tdr_up_ns and tdr_down_ns; the table's figure is lib/huvox_tt.lib's up-mode cell_rise at 45 fF, linear
between its slews 0.0186 and 0.3294 ns.) `input_voltage_range`
and `output_voltage_range` are (1.08, 3.3), covering both modes. The tables are 3 slews (0.0186,
0.3294 and 1.263 ns) by the 4 specified loads, and one transient per grid point walks the
select table through every arc (huvox.characterise_ulc).

| arc | when | starts at | ends at |
|-----|------|-----------|---------|
| VIN to VOUT, combinational | S1&!S0 (up), !S1&S0 (down) | VIN's 50 % | VOUT's 50 % of VDDL |
| three_state_enable from S1 or S0 | the other select's level | the select's 50 %, VOUT held at 0 (rise) or VDDL (fall) until 0.5 ns before the select moves | VOUT's 50 % of VDDL |
| three_state_disable from S1 or S0 | the other select's level | the select's 50 % | the mode's driver off: UPEN and DNEN within 0.3 V of VSS, UPENB within 0.3 V of VDDH |

A disable's transition is the slowest 20-80 % of VDDH among those driver nodes. signoff's arcs
check does not simulate three_state_disable, so `tests/test_characterise_ulc.py` runs one disable
(S1 falling with S0 low, VOUT high and low) in the benches' own deck at tt and holds the table to
it within 3 %. VIN, S1 and S0 each have one capacitance, the geometric mean of the least and
greatest charge over swing among their changes. VOUT's capacitance is measured with both drivers
off (14.3 fF at tt), and `tests/test_characterise_ulc_cap.py` holds it within 3 % of the wiring
capacitors on VOUT plus the junction and overlap capacitance of its 12 drain terminals, from the
kit's hv model cards. Leakage is given for each select state and VIN level. It lies between 0.727
and 0.757 uW at tt in every state.

Note that a disable leaves VOUT undriven and kicked by the pass switch's gate (DNEN couples
2.75 fF to VOUT) and by VIN (5.3 fF). At 10 fF of load a down-mode disable moves VOUT by
-0.45 V from VDDL and by -0.23 V from 0 at tt; at 200 fF by -0.08 V (each disable's `drift` in
huvox.characterise_ulc, read from the tt runs of `make lib` for issue 17 at 0.0186 ns). A bus that a ULC leaves in block mode must be
held by another driver or a keeper.


The ULC of the plan (huvox architecture, section 2.1), with these rules from the second review ("huvox design review: cases of the second review"):
- Every device on the node between the down-path driver and the thick NMOS pass switch is
  thick, and the driver's pull-up sits in an NWell tied to VDDL: turning the switch on with
  VOUT at VDDH hands VDDH to that node (case 1).
- The stress benches (`ulc_stress`, `ulcx_stress`) run with 200 fF on VOUT, charged to VDDH
  by up mode before each entry into down mode, directly and through block (case 1).
- Each VDDH-level enable is forced off while VDDL is absent; the modes and stress benches add
  a supply ramp with VDDH first and VDDL at 0, in both mismatch orders, and both output
  drivers must stay off (case 2).

`ulc_stress` also runs down mode with 10 fF on VOUT and VIN toggling at the Liberty's fastest
slew, since with the least load on VOUT a VIN edge moves the inner nodes furthest.

## huvox_demo (not built yet)

The routed block (section 10). A ULC output that is used in both modes feeds only receivers
that take both levels (hu_lsdn_1, a ULC's VIN) or a port of the block; one used in a single
mode feeds only that mode's domain: no hu_inv_1, hu_buf_4, hu_iso_1 or hu_hvinv_1 reads a
VOUT whose mode changes (case 3).
