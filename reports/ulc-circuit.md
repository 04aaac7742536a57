# hu_ulc_1 on its schematic netlist

hu_ulc_1 is the baseline universal level converter: every device that the oxide rule allows
is thin. The select decode is folded into the two enable shifters. Each shifter is a
cross-coupled pair at VDDH whose set side is three NMOS in series (the two selects and the
other driver's inverted enable), so an enable rises only after the other driver's inverted
enable is high. A detector (DET) clamps both shifters off while VDDL is absent. The up path
is a CCLC followed by a three-state inverter at VDDH. The down path is hu_lsdn_1's
differential converter, a thin inverter, a thick driver at VDDL (its PMOS in an NWell at
VDDL) and a thick NMOS pass switch onto VOUT. No PMOS joins VOUT to VDDL.

The cell holds 54 devices: 8 thin and 46 thick. Its schematic's docstring gives each
device's oxide and the terminals that decide it.

Every figure below was printed by `make ulc-circuit` (benches/ulc_circuit.sh, which runs
`python -m huvox.benches BENCH --cell hu_ulc_1 --corner C --netlist netlist/hu_ulc_1.spice`)
at commit 016c22f. The netlist is the schematic's, so no parasitics are included. The
extracted figures come with the layout.

## Figures against the specification

Td_up is measured from VIN's 50 % of VDDL to VOUT's 50 % of VDDH, and Td_down from VIN's
50 % of VDDH to VOUT's 50 % of VDDL. td_ns is the larger of the two. Power is what VDDL and
VDDH deliver while VIN is a 50 MHz square wave (period 20 ns), leakage and the load's
C·V²·f included.

### tt (VDDL 1.2 V, VDDH 3.3 V, 25 °C)

| row | figure | limit | value | met |
|-----|--------|-------|-------|-----|
| ulc_levels | loads level_err_pct, 10 / 45 / 90 / 200 fF | ≤ 10 % | 0.00033 / 0.00034 / 0.00037 / 0.00089 % | yes |
| ulc_td45 | loads td_ns at 45 fF | ≤ 2.0 ns | 1.173 ns (Td_up 1.031, Td_down 1.173) | yes |
| ulc_td45_stretch | the same | ≤ 0.5 ns | 1.173 ns | no (stretch) |
| ulc_vin_levels | vin level_err_pct | ≤ 10 % | 0.0011 % | yes |
| ulc_vin_convert | vin min_convert_v | ≤ 1.0 V | 0.9 V (up 0.9, down 0.8) | yes |
| ulc_vin_convert_stretch | the same | ≤ 0.6 V | 0.9 V | no (stretch) |
| ulc_static | static iddq_ua | ≤ 1 µA | 0.223 µA | yes |
| ulc_stress | stress lv_max_v | ≤ 1.32 V | 1.284 V (MPS1, Vds, at a select edge) | yes |
| ulc_overlap | modes overlap_ps | ≤ 0 ps | 0 ps | yes |
| ulc_power45 | power p45_uw at 45 fF | printed | 51.1 µW (up 51.1, down 23.8, block 19.5) | printed |

Td at the other loads: 0.949 ns at 10 fF, 1.448 ns at 90 fF and 2.461 ns at 200 fF.

### ss (VDDL 1.08 V, VDDH 3.0 V, 125 °C)

| row | figure | limit | value | met |
|-----|--------|-------|-------|-----|
| ulc_levels | loads level_err_pct, 10 / 45 / 90 / 200 fF | ≤ 10 % | 0.00084 / 0.00093 / 0.0011 / 0.108 % | yes |
| ulc_td45 | loads td_ns at 45 fF | ≤ 2.0 ns | 1.891 ns (Td_up 1.788, Td_down 1.891) | yes |
| ulc_td45_stretch | the same | ≤ 0.5 ns | 1.891 ns | no (stretch) |
| ulc_vin_levels | vin level_err_pct | ≤ 10 % | 0.020 % | yes |
| ulc_vin_convert | vin min_convert_v | ≤ 1.0 V | 0.9 V (up 0.9, down 0.8) | yes |
| ulc_vin_convert_stretch | the same | ≤ 0.6 V | 0.9 V | no (stretch) |
| ulc_static | static iddq_ua | ≤ 1 µA | 0.131 µA | yes |
| ulc_stress | stress lv_max_v | ≤ 1.32 V | 1.170 V (MPS0, Vds, at a select edge) | yes |
| ulc_overlap | modes overlap_ps | ≤ 0 ps | 0 ps | yes |
| ulc_power45 | power p45_uw at 45 fF | printed | 42.5 µW (up 42.5, down 19.8, block 16.4) | printed |

Td at the other loads: 1.520 ns at 10 fF, 2.350 ns at 90 fF and 4.048 ns at 200 fF.

Td_down at ss is the figure with the least margin, 5 % inside its row before parasitics.
DRV's rise through the thick PMOS MPD4, whose gate drive is only VDDL, takes most of it, so
the extracted netlist may miss the row.

## Block states and S1 = S0 = 1

In both block states (00 and 11), with VIN settled low and high at either supply, the
static bench reads every enable node within 1.1 µV of its off level at both corners
(block_drive_v 0.46 µV at tt, 1.03 µV at ss), against the 0.3 V at which the modes bench
counts a driver as conducting. The current in 11 is the same as in 00: 0.223 µA from VDDH
at tt, which is the detector's. The modes bench's select walk enters 11 from every other
state and leaves it to every other state, with VIN low and at VDDH, and both drivers never
conduct at once. VOUT is left floating in 11, as in 00.

Block mode still draws power while VIN toggles (19.5 µW at tt), because both converters
follow VIN in every mode and only their outputs are disabled.

## Stress, by run

| run (200 fF on VOUT) | tt lv_max_v | ss lv_max_v |
|----------------------|-------------|-------------|
| every mode held, VIN low and high | 1.269 V | 1.151 V |
| the 12 ordered select changes, VIN low | 1.284 V | 1.170 V |
| the 12 ordered select changes, VIN at VDDH | 1.284 V | 1.170 V |
| down mode entered with VOUT at VDDH, directly and through 00 and 11 (second review, case 1) | 1.269 V | 1.151 V |
| VDDH ramped first (10 µs), then VDDL, selects up then down and down then up, plain and leaning | 1.205 V at most | 1.083 V at most |

The settled figure is VDDL itself (1.200 V at tt, 1.080 V at ss).

## Second calculation of p45

The power bench at tt in up mode gave 51.145 µW with 45 fF and 27.013 µW with no load. The
difference, 24.13 µW, stands against C·VDDH²·f = 45 fF × 3.3² V² × 50 MHz = 24.50 µW, 1.5 %
apart. A factor of 2 in the load's share, or power taken from one edge only, would be off
by 50 % or more. `tests/test_second_calculations.py` repeats the comparison with a 15 %
tolerance.

## Design notes from the runs

- A thin NAND3 and then a thin NOR3 decoder at VDDL were tried first. Their stack nodes,
  kicked by the bench's 31 ps select edges, put 1.50 V and then 1.54 V across thin devices
  at tt. An inverter that sensed a VDDH enable at VDDL undershot to −0.25 V. Folding the
  decode into the thick pull-down networks removed both.
- The detector's diode MPK1 holds the current from VDDH at 0.22 µA at tt. The stand-in of
  the second review drew 0.997 µA.
- With VDDH ramped in 10 ns the enables lag VDDH by up to 0.5 V while VDDH is below about
  1.3 V, because no thick device conducts there. With the second review's 10 µs ramp they
  stay within 0.3 V of off. The benches use 10 µs.
