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
VDDL. Two thick PMOS, MPUE and MPUF, hold UPENB and UPN1 towards VDDH by their gate
capacitance while VDDH ramps before VDDL (section "The up enables while VDDH ramps").

The cell holds 60 devices: 8 thin and 52 thick. Its schematic's docstring gives each
device's oxide and the terminals that decide it. The layout is 251 sites, 120.48 × 6.30 µm
(759.02 µm²); doc/cells.md gives its arrangement and pins.

## What was run

`make ulc-circuit` runs benches/ulc_circuit.sh, which runs
`python -m huvox.benches BENCH --cell hu_ulc_1 --corner C --netlist N` for every bench at
every corner of the specification, one job per core, each with one ngspice thread. It runs
once on netlist/hu_ulc_1.spice (the schematic, no parasitics) and once on
build/extracted/hu_ulc_1.spice (`signoff extract`, Magic's flat netlist with junction and
wiring capacitance). Every ULC run gives the latch nodes their state as a `.nodeset`, and
solves the operating point again from the opposite guess; without it the extraction has no
DC operating point at ss_m40.

The tables below are its run at b202291, the cell with MPUE and MPUF (section "The up
enables while VDDH ramps"). Its Td at 45 fF and stress figures are those of the run at
d979436 on the layout of dae35b6, before the holds, to within 1 ps and 1 mV at every corner,
and ulc_overlap at ss_m40 went from 6.90 µs to 0. Where Td goes (below) is
`make ulc-stages` on the same extraction.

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
| ulc_vin_levels | vin level_err_pct | ≤ 10 % | 0.00054 % | 0.0017 % | yes |
| ulc_vin_convert | vin min_convert_v | ≤ 1.0 V | 0.9 V (up 0.9, down 0.8) | 0.9 V (up 0.9, down 0.8) | yes |
| ulc_vin_convert_stretch | the same | ≤ 0.6 V | 0.9 V | 0.9 V | no (stretch) |
| ulc_static | static iddq_ua | ≤ 1 µA | 0.223 µA | 0.229 µA | yes |
| ulc_stress | stress lv_max_v | ≤ 1.32 V | 1.284 V (MPS0, Vds) | 1.3035 V (MNDC, Vgs) | yes |
| ulc_overlap | modes overlap_ps | ≤ 0 ps | 0 ps | 0 ps | yes |
| ulc_power45 | power p45_uw at 45 fF | printed | 51.7 µW (up 51.7, down 23.9, block 19.6) | 61.6 µW (up 61.6, down 29.7, block 23.7) | printed |

Td at the other loads, schematic / extracted: 0.952 / 1.086 ns at 10 fF, 1.450 / 1.508 ns
at 90 fF, 2.473 / 2.571 ns at 200 fF.

### ss (VDDL 1.08 V, VDDH 3.0 V, 125 °C)

| row | figure | limit | schematic | extracted | met (extracted) |
|-----|--------|-------|-----------|-----------|-----------------|
| ulc_levels | loads level_err_pct, 10 / 45 / 90 / 200 fF | ≤ 10 % | 0.00106 / 0.00117 / 0.00134 / 0.111 % | 0.00052 / 0.00057 / 0.00070 / 0.161 % | yes |
| ulc_td45 | loads td_ns at 45 fF | ≤ 2.0 ns | 1.896 ns (Td_up 1.804, Td_down 1.896) | 2.208 ns (Td_up 2.208, Td_down 2.027) | **no** |
| ulc_td45_stretch | the same | ≤ 0.5 ns | 1.896 ns | 2.208 ns | no (stretch) |
| ulc_vin_levels | vin level_err_pct | ≤ 10 % | 0.0197 % | 0.0186 % | yes |
| ulc_vin_convert | vin min_convert_v | ≤ 1.0 V | 0.9 V (up 0.9, down 0.8) | 0.9 V (up 0.9, down 0.8) | yes |
| ulc_vin_convert_stretch | the same | ≤ 0.6 V | 0.9 V | 0.9 V | no (stretch) |
| ulc_static | static iddq_ua | ≤ 1 µA | 0.131 µA | 0.139 µA | yes |
| ulc_stress | stress lv_max_v | ≤ 1.32 V | 1.170 V (MPS0, Vds) | 1.206 V (MNDC, Vgs) | yes |
| ulc_overlap | modes overlap_ps | ≤ 0 ps | 0 ps | 0 ps | yes |
| ulc_power45 | power p45_uw at 45 fF | printed | 43.0 µW (up 43.0, down 19.9, block 16.5) | 51.8 µW (up 51.8, down 25.2, block 20.3) | printed |

Td at the other loads, schematic / extracted: 1.536 / 1.946 ns at 10 fF, 2.355 / 2.518 ns
at 90 fF, 4.071 / 4.266 ns at 200 fF.

ulc_td45 is the one row that the extracted netlist misses at ss: 2.208 ns against 2.0 ns,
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
| ulc_stress | stress lv_max_v | ≤ 1.32 V | 1.176 V (MPS0, Vds) | 1.181 V (MNDC, Vgs) | yes |
| ulc_overlap | modes overlap_ps | ≤ 0 ps | 0 ps | 0 ps | yes |
| ulc_power45 | power p45_uw at 45 fF | printed | 42.9 µW (up 42.9, down 20.3, block 16.9) | 52.3 µW (up 52.3, down 25.7, block 20.8) | printed |

Td at the other loads, schematic / extracted: 1.940 / 2.139 ns at 10 fF, 3.046 / 3.237 ns
at 90 fF, 4.533 / 4.699 ns at 200 fF.

At ss_m40 the down path is the slow one. Td_down rising is 2.625 ns on the extraction
against 2.027 ns at ss, and Td_up falling 2.065 ns against 2.209 ns. MPD2 and MPD4, thick
PMOS sourced from VDDL, have 1.08 V of gate drive and a threshold that rises as they cool.
The stage split of the down path comes with the issue that re-lays the cell.

## The up enables while VDDH ramps

The modes bench ramps VDDH to 3.0 V over 10 µs with VDDL at 0, and counts a driver as
conducting while its enable is more than 0.3 V from its off level. Below about 0.9 V at
ss_m40 no thick device conducts, and DET clamps the up shifter only once VDDH passes about
1.7 V. UPENB and UPN1 then follow VDDH through capacitance alone. On the layout of dae35b6,
UPENB lagged VDDH by up to 0.43 V near 0.8 V at ss_m40, and ulc_overlap read 6.90 µs, all
of it `ramp_on` (1.15 µs in each of the six VDDH-first ramp runs). No device was on there,
and VOUT stayed under 40 mV in a probe of the same run.

MPUE (0.69/5.34 µm) and MPUF (0.69/1.48 µm) add 3.7 and 1.0 µm² of thick gate from UPENB and
UPN1 to the VDDH NWell. Their source and drain sit at VSS, so the channel stays off while the
enable is high and the gate adds only its overlap and fringe when UPENB falls or rises in a
mode change. With source and drain at VDDH, the inverted channel slowed UPENB's rise out of
up mode, and in a schematic run of the modes bench at tt the down driver turned on 53 to
89 ps before the up driver was off (overlap 142 ps, a one-off run not kept).

The modes bench writes VDDH, UPEN, UPENB and DNEN in each ramp run. Their largest excursion
while VDDH ramps with VDDL at 0 (12 to 24 µs of each run, read from the wrdata files of
`make ulc-circuit` at b202291), the same in all six ramp runs to within 2 mV:

| netlist | corner | UPENB below VDDH | at VDDH | UPEN | DNEN |
|---------|--------|------------------|---------|------|------|
| extracted | tt | 0.173 V | 0.54 V | 0.199 V | 0.175 V |
| extracted | ss | 0.115 V | 0.40 V | 0.199 V | 0.147 V |
| extracted | ss_m40 | 0.253 V | 0.74 V | 0.243 V | 0.221 V |
| schematic | ss_m40 | 0.172 V | 0.78 V | 0.197 V | 0.136 V |

Every enable stays inside the benches' 0.3 V, and ulc_overlap is 0 at every corner. The
margin at ss_m40 on the extraction is 47 mV on UPENB, against 128 mV on the schematic. The
extraction adds 2.3 fF of wiring from UPENB to VSS (MPUE's long poly over field), which works
against the hold.

## Where Td goes

`make ulc-stages` (`python -m huvox.stages`) runs the loads bench's own up-mode and down-mode
runs at 45 fF on the extracted netlist and times each stage of both of VIN's edges, from VIN's
50 % to the node's 50 % of its own supply. It repeats each run with every wiring capacitor
dropped (the junctions stay in the devices' ad, as, pd and ps) and with one critical net's
wiring dropped at a time. Its VOUT figures equal the loads bench's Td of each edge exactly. The
figures below are its run at b202291 at ss and ss_m40 (196 s, two jobs), in ns, with each
stage's own share in brackets.

The slow edge of the up path is VIN falling (VINU rises through MPU0, U2 falls through MNU2, U1
rises through MPU1):

| corner, netlist | VINU | U2 | U1 | VOUT |
|-----------------|------|----|----|------|
| ss, as extracted | 0.374 (+0.374) | 0.979 (+0.605) | 1.636 (+0.657) | 2.208 (+0.572) |
| ss, no wiring | 0.267 (+0.267) | 0.667 (+0.400) | 1.074 (+0.407) | 1.521 (+0.447) |
| ss_m40, as extracted | 0.471 (+0.471) | 1.185 (+0.714) | 1.682 (+0.497) | 2.065 (+0.383) |
| ss_m40, no wiring | 0.326 (+0.326) | 0.800 (+0.474) | 1.106 (+0.306) | 1.405 (+0.299) |

The slow edge of the down path is VIN rising (D1 falls through MND1, D2 rises through MPD2, DNB
falls through MND3, DRV rises through MPD4, VOUT follows through MND5):

| corner, netlist | D1 | D2 | DNB | DRV | VOUT |
|-----------------|----|----|-----|-----|------|
| ss, as extracted | 0.024 | 0.734 (+0.709) | 1.070 (+0.337) | 1.987 (+0.917) | 2.027 (+0.040) |
| ss, no wiring | 0.002 | 0.578 (+0.576) | 0.831 (+0.253) | 1.575 (+0.744) | 1.608 (+0.033) |
| ss_m40, as extracted | 0.012 | 0.878 (+0.866) | 1.338 (+0.460) | 2.604 (+1.265) | 2.625 (+0.022) |
| ss_m40, no wiring | −0.006 | 0.678 (+0.684) | 1.020 (+0.343) | 2.042 (+1.022) | 2.060 (+0.018) |

D1 crosses within a few ps of VIN, since MND1's gate is VIN itself. DNB to DRV is the slowest
stage of the down path at both corners: MPD4, a thick PMOS sourced from VDDL, has 1.08 V of
gate drive, and it loses most of it when cold. Even with no wiring, Td_down at ss_m40 is
2.06 ns, so the down path cannot meet the row by floorplan alone. The other edges are faster:
Td_up rising 1.593 ns at ss and 1.217 ns at ss_m40, Td_down falling 1.798 ns and 1.655 ns.

Td of the slow edge with one net's wiring dropped, and that net's extracted capacitance
(`python -m huvox.stages --netlist build/extracted/hu_ulc_1.spice --net-caps NET ...`, the sum of
the extraction's capacitors on the net, to VSS and to other nets):

| net | Td, ss | Td, ss_m40 | capacitance | to VSS | to other nets |
|-----|--------|------------|-------------|--------|---------------|
| as extracted | 2.208 (up) | 2.625 (down) | | | |
| VINU | 1.919 | 1.687 (up) | 2.34 fF | 1.01 fF | 1.33 fF |
| U2 | 1.974 | 1.831 (up) | 2.24 fF | 0.65 fF | 1.58 fF |
| U1 | 1.946 | 1.876 (up) | 4.01 fF | 1.41 fF | 2.60 fF |
| VIND | 1.977 (down) | 2.571 | 1.95 fF | 0.72 fF | 1.23 fF |
| D1 | 2.006 (down) | 2.592 | 3.12 fF | 0.95 fF | 2.17 fF |
| D2 | 1.811 (down) | 2.329 | 1.91 fF | 0.50 fF | 1.41 fF |
| DNB | 1.912 (down) | 2.482 | 6.30 fF | 2.54 fF | 3.75 fF |
| DRV | 1.973 (down) | 2.554 | 3.38 fF | 0.69 fF | 2.69 fF |
| VOUT | | | 11.79 fF | 0.77 fF | 11.02 fF |

A figure marked (up) or (down) is that path's own slow edge, at a corner where the other path
is the slower one, because each net is dropped only in its own path's run. VINU,
driven by the thick inverter MPU0/MNU0 at VDDL, is the most sensitive node of the up path
(0.29 ns at ss for 2.3 fF), and D2 of the down path (0.30 ns at ss_m40 for 1.9 fF). U1 joins
the CCLC (MNU1, MPU1, MPU2's gate) to the gates of the three-state driver's four series
pairs. VOUT carries the up driver's drains, the down path's pass switch and the pin.

On the layout of dae35b6, `make ulc-stages` at ss gave the same up-path figures to within
1 ps, and a deck written apart from the benches (its own sources, supplies and `meas`
statements; a shell script at ca985ad, since replaced by huvox.stages) gave every up-path
time to the picosecond. Tried then on copies of the extracted netlist, none kept: a wider MPU1
(the CCLC's PMOS on U1) met Td but raised min_convert_v in up mode to 1.0 V; a third NMOS
stack on U2 gave 2.109 ns; two more fingers on MNU2 gave 2.26 ns.

## Block states and S1 = S0 = 1

In both block states (00 and 11), with VIN settled low and high at either supply, the
static bench reads every enable node within 2.5 µV of its off level (block_drive_v, extracted:
1.02 µV at tt, 2.48 µV at ss, 0.69 µV at ss_m40), against the 0.3 V at which the modes bench counts a driver as
conducting. The current in 11 is the same as in 00, which is the detector's. The modes
bench's select walk enters 11 from every other state and leaves it to every other state,
with VIN low and at VDDH, and both drivers never conduct at once. VOUT is left floating in
11, as in 00.

Block mode still draws power while VIN toggles (23.7 µW at tt, extracted), because both
converters follow VIN in every mode and only their outputs are disabled.

## Stress, by run

| run (200 fF on VOUT) | tt schematic | tt extracted | ss schematic | ss extracted | ss_m40 schematic | ss_m40 extracted |
|----------------------|--------------|--------------|--------------|--------------|------------------|------------------|
| every mode held, VIN low and high | 1.269 V | 1.304 V | 1.151 V | 1.206 V | 1.148 V | 1.181 V |
| the 12 ordered select changes, VIN low | 1.284 V | 1.304 V | 1.170 V | 1.206 V | 1.176 V | 1.181 V |
| the 12 ordered select changes, VIN at VDDH | 1.284 V | 1.304 V | 1.170 V | 1.206 V | 1.176 V | 1.181 V |
| down mode entered with VOUT at VDDH, directly and through 00 and 11 (second review, case 1) | 1.270 V | 1.293 V | 1.151 V | 1.187 V | 1.148 V | 1.169 V |
| VDDH ramped first (10 µs), then VDDL, selects up then down and down then up, plain and leaning | 1.205 V at most | 1.206 V at most | 1.084 V at most | 1.084 V at most | 1.087 V at most | 1.087 V at most |

On the extracted netlist the worst device is MNDC (the down shifter's thin select NMOS, gate
S1B): |Vgs| 1.3035 V at tt at a select edge, with its source on DNX2. That is 16 mV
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
