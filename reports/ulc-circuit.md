# hu_ulc_1 on its schematic and extracted netlists

hu_ulc_1 is the baseline universal level converter: every device that the oxide rule allows
is thin. The select decode is folded into the two enable shifters. Each shifter is a
cross-coupled pair at VDDH whose set side is three NMOS in series (the two selects and the
other driver's inverted enable), so an enable rises only after the other driver's inverted
enable is high. A detector (DET) clamps both shifters off while VDDL is absent. The up path
is a CCLC followed by a three-state inverter at VDDH, whose four devices are each drawn as
two in series (MPU3A/B, MPU4A/B, MNU3A/B, MNU4A/B) so that the row's height holds them. The
down path is hu_lsdn_1's differential converter, a thin inverter, a thick driver at VDDL
(its PMOS in an NWell at VDDL) and a thick NMOS pass switch onto VOUT. No PMOS joins VOUT to
VDDL.

The cell holds 58 devices: 8 thin and 50 thick. Its schematic's docstring gives each
device's oxide and the terminals that decide it. The layout is 231 sites, 110.88 × 6.30 µm
(698.54 µm²); doc/cells.md gives its arrangement and pins.

## What was run

- Schematic: `make ulc-circuit` runs benches/ulc_circuit.sh, which runs
  `python -m huvox.benches BENCH --cell hu_ulc_1 --corner C --netlist N` for every bench at
  tt and ss, six jobs at once, each with one ngspice thread. The schematic column is its run
  on netlist/hu_ulc_1.spice at commit 43ef8b5 (the series split); no parasitics.
- Extracted: the same script on build/extracted/hu_ulc_1.spice (`signoff extract`, Magic's
  flat netlist with junction and wiring capacitance) of the layout at commit dae35b6. The
  drawer's net labels (commit after 9c707b7) add text only: the extracted netlist is the same
  bytes.
- `signoff run signoff/huvox.toml --only spec` at f0ed7c1 printed the same extracted figures
  for every row (ulc_td45 2.20896 ns at ss, ulc_stress 1.3036 V at tt).
- Where Td_up goes: `make ulc-stages` (`python -m huvox.stages`) on the same extracted netlist.
- ss_m40: `make ulc-circuit` at d979436, now at every corner of the specification, on the
  schematic netlist and on the extraction of the same layout (dae35b6). Its tt and ss figures
  equal the tables below. Every ULC run there gives the latch nodes their state as a
  `.nodeset`; without it the extraction has no DC operating point at ss_m40 (section
  "ss_m40").

Td_up is measured from VIN's 50 % of VDDL to VOUT's 50 % of VDDH, and Td_down from VIN's
50 % of VDDH to VOUT's 50 % of VDDL. td_ns is the larger of the two. Power is what VDDL and
VDDH deliver while VIN is a 50 MHz square wave (period 20 ns), leakage and the load's
C·V²·f included.

## Figures against the specification

### tt (VDDL 1.2 V, VDDH 3.3 V, 25 °C)

| row | figure | limit | schematic | extracted | met (extracted) |
|-----|--------|-------|-----------|-----------|-----------------|
| ulc_levels | loads level_err_pct, 10 / 45 / 90 / 200 fF | ≤ 10 % | 0.00041 / 0.00043 / 0.00047 / 0.00103 % | 0.00020 / 0.00021 / 0.00023 / 0.00111 % | yes |
| ulc_td45 | loads td_ns at 45 fF | ≤ 2.0 ns | 1.175 ns (Td_up 1.041, Td_down 1.175) | 1.253 ns (Td_up 1.253, Td_down 1.242) | yes |
| ulc_td45_stretch | the same | ≤ 0.5 ns | 1.175 ns | 1.253 ns | no (stretch) |
| ulc_vin_levels | vin level_err_pct | ≤ 10 % | 0.00055 % | 0.0017 % | yes |
| ulc_vin_convert | vin min_convert_v | ≤ 1.0 V | 0.9 V (up 0.9, down 0.8) | 0.9 V (up 0.9, down 0.8) | yes |
| ulc_vin_convert_stretch | the same | ≤ 0.6 V | 0.9 V | 0.9 V | no (stretch) |
| ulc_static | static iddq_ua | ≤ 1 µA | 0.223 µA | 0.229 µA | yes |
| ulc_stress | stress lv_max_v | ≤ 1.32 V | 1.284 V (MPS0, Vds) | 1.304 V (MNDC, Vgs) | yes |
| ulc_overlap | modes overlap_ps | ≤ 0 ps | 0 ps | 0 ps | yes |
| ulc_power45 | power p45_uw at 45 fF | printed | 51.7 µW (up 51.7, down 23.9, block 19.6) | 61.6 µW (up 61.6, down 29.7, block 23.8) | printed |

Td at the other loads, schematic / extracted: 0.952 / 1.086 ns at 10 fF, 1.450 / 1.508 ns
at 90 fF, 2.473 / 2.571 ns at 200 fF.

### ss (VDDL 1.08 V, VDDH 3.0 V, 125 °C)

| row | figure | limit | schematic | extracted | met (extracted) |
|-----|--------|-------|-----------|-----------|-----------------|
| ulc_levels | loads level_err_pct, 10 / 45 / 90 / 200 fF | ≤ 10 % | 0.00106 / 0.00117 / 0.00134 / 0.111 % | 0.00052 / 0.00057 / 0.00070 / 0.161 % | yes |
| ulc_td45 | loads td_ns at 45 fF | ≤ 2.0 ns | 1.896 ns (Td_up 1.804, Td_down 1.896) | 2.209 ns (Td_up 2.209, Td_down 2.027) | **no** |
| ulc_td45_stretch | the same | ≤ 0.5 ns | 1.896 ns | 2.209 ns | no (stretch) |
| ulc_vin_levels | vin level_err_pct | ≤ 10 % | 0.0197 % | 0.0186 % | yes |
| ulc_vin_convert | vin min_convert_v | ≤ 1.0 V | 0.9 V (up 0.9, down 0.8) | 0.9 V (up 0.9, down 0.8) | yes |
| ulc_vin_convert_stretch | the same | ≤ 0.6 V | 0.9 V | 0.9 V | no (stretch) |
| ulc_static | static iddq_ua | ≤ 1 µA | 0.131 µA | 0.139 µA | yes |
| ulc_stress | stress lv_max_v | ≤ 1.32 V | 1.170 V (MPS0, Vds) | 1.206 V (MNDC, Vgs) | yes |
| ulc_overlap | modes overlap_ps | ≤ 0 ps | 0 ps | 0 ps | yes |
| ulc_power45 | power p45_uw at 45 fF | printed | 43.0 µW (up 43.0, down 19.9, block 16.5) | 51.8 µW (up 51.8, down 25.2, block 20.4) | printed |

Td at the other loads, schematic / extracted: 1.536 / 1.947 ns at 10 fF, 2.355 / 2.519 ns
at 90 fF, 4.071 / 4.266 ns at 200 fF.

ulc_td45 is the one row that the extracted netlist misses: 2.209 ns at ss against 2.0 ns,
10 % over. It stays on the pending list with these figures; the ULC study sizes the cell
against it at ss. Extraction adds 0.41 ns to Td_up at ss and 0.13 ns to Td_down, so Td_up,
which had the margin on the schematic, is now the worse edge.

### ss_m40 (VDDL 1.08 V, VDDH 3.0 V, −40 °C)

| row | figure | limit | schematic | extracted | met (extracted) |
|-----|--------|-------|-----------|-----------|-----------------|
| ulc_levels | loads level_err_pct, 10 / 45 / 90 / 200 fF | ≤ 10 % | 0.00047 / 0.00049 / 0.00054 / 0.0052 % | 0.00023 / 0.00024 / 0.00026 / 0.0081 % | yes |
| ulc_td45 | loads td_ns at 45 fF | ≤ 2.0 ns | 2.431 ns (Td_up 1.683, Td_down 2.431) | 2.625 ns (Td_up 2.065, Td_down 2.625) | **no** |
| ulc_td45_stretch | the same | ≤ 0.5 ns | 2.431 ns | 2.625 ns | no (stretch) |
| ulc_vin_levels | vin level_err_pct | ≤ 10 % | 0.00038 % | 0.0019 % | yes |
| ulc_vin_convert | vin min_convert_v | ≤ 1.0 V | 1.0 V (up 1.0, down 0.9) | 1.0 V (up 1.0, down 0.9) | yes, at the limit |
| ulc_vin_convert_stretch | the same | ≤ 0.6 V | 1.0 V | 1.0 V | no (stretch) |
| ulc_static | static iddq_ua | ≤ 1 µA | 0.033 µA | 0.037 µA | yes |
| ulc_stress | stress lv_max_v | ≤ 1.32 V | 1.176 V (MPS1, Vds) | 1.181 V (MNDC, Vgs) | yes |
| ulc_overlap | modes overlap_ps | ≤ 0 ps | 6.46 µs | 6.90 µs | **no** |
| ulc_power45 | power p45_uw at 45 fF | printed | 42.9 µW (up 42.9, down 20.3, block 16.9) | 52.3 µW (up 52.3, down 25.7, block 20.8) | printed |

Td at the other loads, schematic / extracted: 1.940 / 2.139 ns at 10 fF, 3.046 / 3.237 ns
at 90 fF, 4.533 / 4.699 ns at 200 fF.

At ss_m40 the down path is the slow one. Td_down rising is 2.625 ns on the extraction
against 2.027 ns at ss, and Td_up falling 2.065 ns against 2.209 ns. MPD2 and MPD4, thick
PMOS sourced from VDDL, have 1.08 V of gate drive and a threshold that rises as they cool.
The stage split of the down path comes with the issue that re-lays the cell.

ulc_overlap is missed at ss_m40, all of it `ramp_on`: 1.15 µs in each of the six VDDH-first
ramp runs, with 0 ps in the select walks and no time with both drivers on. While VDDH ramps
from about 0.7 to 0.9 V with VDDL at 0, UPENB lags VDDH by up to 0.43 V, past the benches'
0.3 V conduction margin, so the up driver counts as conducting. No device is on there. A
thick PMOS at ss and −40 °C passes 2.7 pA per µm of width with 0.4 V of gate drive (an
operating-point sweep of sg13_hv_pmos, W/L 1/0.45 µm, Vds 0.77 V, outside the benches), and
in a probe of the same run VOUT stayed under 40 mV on its 45 fF. At tt and ss the enable
latches resolve before the lag reaches 0.3 V, and at −40 °C they resolve only near 1 V,
since every thick device is further below its threshold. The detector's DET reaches MNKU's
threshold at about 1.7 V and clamps the up shifter at 1.77 V. In one-off probe decks on
copies of the extraction (not kept), 5 fF from UPENB to VDDH with 5 fF from UPEN to VSS
brought the largest lag to 0.23 V, and 10 fF each to 0.16 V. The row stays missed here; it
needs either such coupling drawn into the cell or a conduction measure that holds at the
cold corner, which the specification's owners decide.

## Where Td_up goes

`make ulc-stages` on the extracted netlist at ss: the loads bench's up-mode run at 45 fF,
measured on VIN's falling edge (the slower edge of Td_up, and the one on which the path runs
through every stage in turn). Each figure is the time from VIN's 50 % of VDDL to the node's 50 % (VINU
at half VDDL, the others at half VDDH), with the stage's own share in brackets, in ns:

| netlist | VINU | U2 | U1 | VOUT |
|---------|------|----|----|------|
| as extracted | 0.374 (+0.374) | 0.979 (+0.605) | 1.637 (+0.658) | 2.209 (+0.572) |
| every wiring capacitor dropped | 0.267 (+0.267) | 0.667 (+0.400) | 1.074 (+0.407) | 1.521 (+0.447) |
| U1's wiring capacitors dropped | 0.373 (+0.373) | 0.974 (+0.601) | 1.424 (+0.449) | 1.946 (+0.523) |

The first row's 2.209 ns is the loads bench's Td_up at ss, as it must be, since the run is
the loads bench's own. A deck written apart from the benches (its own sources, supplies and
`meas` statements; a shell script at ca985ad, since replaced by huvox.stages) gave every time
in the table to the picosecond, so the stage times are not an artefact of the benches'
schedule or crossing code. Of the 0.69 ns that wiring adds, U1's node
takes 0.26 ns; with junctions alone (1.521 ns) the row would be met. Magic's wiring
capacitance to all other nets, summed per node: U1 4.0 fF, VOUT 11.8 fF, DRV 3.4 fF,
DNB 6.3 fF. U1 joins the CCLC (MNU1, MPU1, MPU2's gate) to the gates of the three-state
driver's four series pairs; VOUT carries the up driver's drains, the down path's pass switch
and the pin.

Tried on copies of the extracted netlist, none kept: a wider MPU1 (the CCLC's PMOS on U1)
met Td but raised min_convert_v in up mode to 1.0 V; a third NMOS stack on U2 gave
2.109 ns; two more fingers on MNU2 gave 2.26 ns. These were one-off runs of the loads deck on
edited netlists, not kept in the repository. The sizing is left to the ULC study, which has Td at ss as its objective.

## Block states and S1 = S0 = 1

In both block states (00 and 11), with VIN settled low and high at either supply, the
static bench reads every enable node within 2.5 µV of its off level (block_drive_v, extracted:
1.02 µV at tt, 2.49 µV at ss), against the 0.3 V at which the modes bench counts a driver as
conducting. The current in 11 is the same as in 00, which is the detector's. The modes
bench's select walk enters 11 from every other state and leaves it to every other state,
with VIN low and at VDDH, and both drivers never conduct at once. VOUT is left floating in
11, as in 00.

Block mode still draws power while VIN toggles (23.8 µW at tt, extracted), because both
converters follow VIN in every mode and only their outputs are disabled.

## Stress, by run

| run (200 fF on VOUT) | tt schematic | tt extracted | ss schematic | ss extracted |
|----------------------|--------------|--------------|--------------|--------------|
| every mode held, VIN low and high | 1.269 V | 1.304 V | 1.151 V | 1.206 V |
| the 12 ordered select changes, VIN low | 1.284 V | 1.304 V | 1.170 V | 1.206 V |
| the 12 ordered select changes, VIN at VDDH | 1.284 V | 1.304 V | 1.170 V | 1.206 V |
| down mode entered with VOUT at VDDH, directly and through 00 and 11 (second review, case 1) | 1.270 V | 1.293 V | 1.151 V | 1.187 V |
| VDDH ramped first (10 µs), then VDDL, selects up then down and down then up, plain and leaning | 1.205 V at most | 1.205 V at most | 1.083 V at most | 1.084 V at most |

On the extracted netlist the worst device is MNDC (the down shifter's thin select NMOS, gate
S1B): |Vgs| 1.304 V at tt at a select edge, with its source on DNX2. That is 16 mV
inside the row. The settled figure is VDDL itself (1.200
V at tt, 1.080 V at ss).

## Layout findings from the runs

- The first arrangement ran UPENB beside DNEN for most of the cell (2.4 fF between them).
  In the modes bench's tt power-up, UPENB lagged VDDH by more than 0.3 V while VDDH was
  below 0.62 V, so the up driver counted as conducting with VDDL at 0, and ulc_overlap, which
  adds that time to the select changes' overlap, read 3.1 µs over the six ramp runs. UPENB now
  runs over the VDDH well (Metal1 track 5), away from DNEN and UPEN, and overlap is 0 at both
  corners.
- The first arrangement gave U1 10.25 fF and DRV 11 fF of wiring, and Td_up 2.458 ns at
  ss; the arrangement of dae35b6 gives U1 4.0 fF, DRV 3.4 fF and 2.209 ns.

## Second calculation of p45

The power bench at tt in up mode gave 51.145 µW with 45 fF and 27.013 µW with no load, on
the schematic netlist at 016c22f. The difference, 24.13 µW, stands against C·VDDH²·f =
45 fF × 3.3² V² × 50 MHz = 24.50 µW, 1.5 % apart. A factor of 2 in the load's share, or
power taken from one edge only, would be off by 50 % or more.
`tests/test_second_calculations.py` repeats the comparison with a 15 % tolerance.

## Design notes from the schematic runs

- A thin NAND3 and then a thin NOR3 decoder at VDDL were tried first. Their stack nodes,
  kicked by the bench's 31 ps select edges, put 1.50 V and then 1.54 V across thin devices
  at tt. An inverter that sensed a VDDH enable at VDDL undershot to −0.25 V. Folding the
  decode into the thick pull-down networks removed both.
- The detector's diode MPK1 holds the current from VDDH at 0.22 µA at tt. The stand-in of
  the second review drew 0.997 µA.
- With VDDH ramped in 10 ns the enables lag VDDH by up to 0.5 V while VDDH is below about
  1.3 V, because no thick device conducts there. With the second review's 10 µs ramp they
  stay within 0.3 V of off. The benches use 10 µs.
