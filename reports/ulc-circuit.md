# hu_ulc_1 on its schematic and extracted netlists

hu_ulc_1 is the baseline universal level converter: every device that the oxide rule allows
is thin. The select decode is folded into the two enable shifters. Each shifter is a
cross-coupled pair at VDDH whose set side is three NMOS in series (the two selects and the
other driver's inverted enable), so an enable rises only after the other driver's inverted
enable is high. A detector (DET) clamps both shifters off while VDDL is absent. The up path
is a CCLC followed by a three-state inverter at VDDH, drawn as four series stacks a side
(MPU3A-D with MPU4A-D, MNU3A-D with MNU4A-D) so that the row's height holds them. The
down path is a differential converter (hu_lsdn_1's), a thin inverter, a thick driver at VDDL
(its PMOS in an NWell at VDDL) and a thick NMOS pass switch onto VOUT. MND6, a thick NMOS
from VDDL with its gate on VIN, takes DRV's rise when VIN swings to VDDH, and the converter
sets the falling edge and the held levels. No PMOS joins VOUT to VDDL. Two thick PMOS, MPUE
and MPUF, hold UPENB and UPN1 towards VDDH by their gate capacitance while VDDH ramps before
VDDL (section "The up enables while VDDH ramps").

The cell holds 69 devices: 8 thin and 61 thick. Its schematic's docstring gives each
device's oxide and the terminals that decide it. The layout is 310 sites, 148.80 × 6.30 µm
(937.44 µm²), 79 sites over the 231 that the cell was to keep to (section "Area");
doc/cells.md gives its arrangement and pins.

## What was run

`make ulc-circuit` runs benches/ulc_circuit.sh, which runs
`python -m huvox.benches BENCH --cell hu_ulc_1 --corner C --netlist N` for every bench at
every corner of the specification, one job per core, each with one ngspice thread. It runs
once on netlist/hu_ulc_1.spice (the schematic, no parasitics) and once on
build/extracted/hu_ulc_1.spice (`signoff extract`, Magic's flat netlist with junction and
wiring capacitance). Every ULC run gives the latch nodes their state as a `.nodeset`, and
solves the operating point again from the opposite guess; without it the extraction has no
DC operating point at ss_m40.

The extracted columns below are its run on the tree of the change that placed MND6 west of the
down driver (parent 57a228a): `benches/ulc_circuit.sh` on the extraction alone, 27 jobs, JOBS=4,
every job exit 0. That change left the schematic netlist as it was, so the schematic columns are
the run on the tree of the change that sized the cell for VIN from the library's cells (parent
d8e5589), except ulc_stress, whose bench gained a down-mode run with 10 fF on VOUT: on the
schematic it was run again at this tree (`python -m huvox.benches stress` at each corner). Every
schematic job exited 0 but the stress run at ss_m40, in which ngspice stopped on a time step too
small in both runs (node vout, 56.6 µs into ramp_down_up_lean_off, a 10 µs select ramp out of
down mode with the down latch leaned off); the extraction's same run completes, and it is what
signoff measures. Td_up is measured from VIN's 50 % of VDDL to VOUT's 50 % of VDDH, and
Td_down from VIN's 50 % of VDDH to VOUT's 50 % of VDDL. td_ns is the larger of the two, and at
45 fF the worst over VIN's three drives (section "VIN from the library's cells").
Power is what VDDL and VDDH deliver while VIN is a 50 MHz square wave (period 20 ns),
leakage and the load's C·V²·f included.

## Figures against the specification

### tt (VDDL 1.2 V, VDDH 3.3 V, 25 °C)

| row | figure | limit | schematic | extracted | met (extracted) |
|-----|--------|-------|-----------|-----------|-----------------|
| ulc_levels | loads level_err_pct, 10 / 45 / 90 / 200 fF | ≤ 10 % | 0.0004 / 0.00041 / 0.00043 / 0.00047 % | 0.00019 / 0.0002 / 0.00021 / 0.00023 % | yes |
| ulc_td45 | loads td_ns at 45 fF, VIN from the ramp and the library's cells | ≤ 2.0 ns | 0.846 ns (Td_up 0.846, Td_down 0.799) | 1.018 ns (Td_up 0.991, Td_down 1.018) | yes |
| ulc_td45_stretch | the same | ≤ 0.5 ns | 0.846 ns | 1.018 ns | no (stretch) |
| ulc_vin_levels | vin level_err_pct | ≤ 10 % | 0.643 % | 0.643 % | yes |
| ulc_vin_convert | vin min_convert_v | ≤ 1.0 V | 0.9 V (up 0.9, down 0.8) | 0.9 V (up 0.9, down 0.8) | yes |
| ulc_vin_convert_stretch | the same | ≤ 0.6 V | 0.9 V | 0.9 V | no (stretch) |
| ulc_static | static iddq_ua | ≤ 1 µA | 0.223 µA | 0.229 µA | yes |
| ulc_stress | stress lv_max_v | ≤ 1.32 V | 1.2843 V (MPS0, Vds) | 1.3034 V (MNDC, Vgs) | yes |
| ulc_overlap | modes overlap_ps | ≤ 0 ps | 4.13 ps | 0 ps | yes |
| ulc_power45 | power p45_uw at 45 fF | printed | 77.1 µW (up 77.1, down 40.7, block 36.8) | 91.6 µW (up 91.6, down 47.0, block 42.0) | printed |

Td at the other loads (VIN from the ramp), schematic / extracted: 0.596 / 0.740 ns at 10 fF, 0.803 / 0.939 ns
at 90 fF, 1.394 / 1.480 ns at 200 fF. At 45 fF, by drive, extracted (ns, rise / fall):
Td_up 0.649 / 0.833 from the ramp and 0.991 / 0.990 from hu_ulc_1 in down mode; Td_down
0.067 / 0.606 from the ramp, 0.204 / 0.863 from hu_ulc_1 in up mode and 0.264 / 1.018 from hu_lsup_1.

### ss (VDDL 1.08 V, VDDH 3.0 V, 125 °C)

| row | figure | limit | schematic | extracted | met (extracted) |
|-----|--------|-------|-----------|-----------|-----------------|
| ulc_levels | loads level_err_pct, 10 / 45 / 90 / 200 fF | ≤ 10 % | 0.001 / 0.0011 / 0.0012 / 0.0014 % | 0.00049 / 0.00052 / 0.00055 / 0.0008 % | yes |
| ulc_td45 | loads td_ns at 45 fF, VIN from the ramp and the library's cells | ≤ 2.0 ns | 1.684 ns (Td_up 1.684, Td_down 1.464) | 1.925 ns (Td_up 1.925, Td_down 1.821) | yes |
| ulc_td45_stretch | the same | ≤ 0.5 ns | 1.684 ns | 1.925 ns | no (stretch) |
| ulc_vin_levels | vin level_err_pct | ≤ 10 % | 1.031 % | 1.031 % | yes |
| ulc_vin_convert | vin min_convert_v | ≤ 1.0 V | 0.9 V (up 0.9, down 0.8) | 0.9 V (up 0.9, down 0.8) | yes |
| ulc_vin_convert_stretch | the same | ≤ 0.6 V | 0.9 V | 0.9 V | no (stretch) |
| ulc_static | static iddq_ua | ≤ 1 µA | 0.132 µA | 0.139 µA | yes |
| ulc_stress | stress lv_max_v | ≤ 1.32 V | 1.1719 V (MND3, Vgs) | 1.2061 V (MNDC, Vgs) | yes |
| ulc_overlap | modes overlap_ps | ≤ 0 ps | 0 ps | 0 ps | yes |
| ulc_power45 | power p45_uw at 45 fF | printed | 62.1 µW (up 62.1, down 30.2, block 26.9) | 74.9 µW (up 74.9, down 36.0, block 32.0) | printed |

Td at the other loads (VIN from the ramp), schematic / extracted: 0.995 / 1.257 ns at 10 fF, 1.396 / 1.587 ns
at 90 fF, 2.356 / 2.534 ns at 200 fF. At 45 fF, by drive, extracted (ns, rise / fall):
Td_up 1.202 / 1.403 from the ramp and 1.925 / 1.770 from hu_ulc_1 in down mode; Td_down
0.081 / 1.194 from the ramp, 0.329 / 1.610 from hu_ulc_1 in up mode and 0.415 / 1.821 from hu_lsup_1.

### ss_m40 (VDDL 1.08 V, VDDH 3.0 V, −40 °C)

| row | figure | limit | schematic | extracted | met (extracted) |
|-----|--------|-------|-----------|-----------|-----------------|
| ulc_levels | loads level_err_pct, 10 / 45 / 90 / 200 fF | ≤ 10 % | 0.00043 / 0.00046 / 0.00048 / 0.00055 % | 0.0002 / 0.00022 / 0.00023 / 0.00026 % | yes |
| ulc_td45 | loads td_ns at 45 fF, VIN from the ramp and the library's cells | ≤ 2.0 ns | 1.316 ns (Td_up 1.316, Td_down 1.205) | 1.578 ns (Td_up 1.578, Td_down 1.499) | yes |
| ulc_td45_stretch | the same | ≤ 0.5 ns | 1.316 ns | 1.578 ns | no (stretch) |
| ulc_vin_levels | vin level_err_pct | ≤ 10 % | 0.823 % | 0.823 % | yes |
| ulc_vin_convert | vin min_convert_v | ≤ 1.0 V | 1 V (up 1, down 0.9) | 1 V (up 1, down 0.9) | yes, at the limit |
| ulc_vin_convert_stretch | the same | ≤ 0.6 V | 1 V | 1 V | no (stretch) |
| ulc_static | static iddq_ua | ≤ 1 µA | 0.033 µA | 0.037 µA | yes |
| ulc_stress | stress lv_max_v | ≤ 1.32 V | none: ngspice stopped (section "What was run") | 1.1813 V (MNDC, Vgs) | yes |
| ulc_overlap | modes overlap_ps | ≤ 0 ps | 0 ps | 0 ps | yes |
| ulc_power45 | power p45_uw at 45 fF | printed | 61.0 µW (up 61.0, down 32.7, block 29.4) | 73.7 µW (up 73.7, down 38.2, block 34.2) | printed |

Td at the other loads (VIN from the ramp), schematic / extracted: 0.899 / 1.122 ns at 10 fF, 1.126 / 1.336 ns
at 90 fF, 1.748 / 1.885 ns at 200 fF. At 45 fF, by drive, extracted (ns, rise / fall):
Td_up 0.906 / 1.223 from the ramp and 1.578 / 1.549 from hu_ulc_1 in down mode; Td_down
0.065 / 1.039 from the ramp, 0.209 / 1.317 from hu_ulc_1 in up mode and 0.266 / 1.499 from hu_lsup_1.

ulc_stress's down-mode run with 10 fF on VOUT (down_light) gives, alone, 1.2768 V at tt (MPD3,
|Vds|, as VIN falls), 1.1684 V at ss and 1.1594 V at ss_m40 on the extraction, and 1.2596 V at tt
(MND3, |Vds|) and 1.1461 V at ss on the schematic, whose ss_m40 stress bench stopped before it
printed the run's figure. The extraction's worst, MNDC in the tables, is the thin island's NMOS
gated by S1B, at a select edge with 200 fF on VOUT, 16.6 mV inside the row at tt.

Every row is met on the extracted netlist at every corner. The worst Td at 45 fF is Td_up rising at
ss with VIN from hu_ulc_1 in down mode (1.925 ns), 0.075 ns inside the row. On the schematic
netlist two figures miss: the modes bench at tt reads 4.13 ps of overlap, all in the select
changes with VIN at VDDH, and the stress run at ss_m40 stopped (section "What was run"); signoff
measures the extraction, where both hold.

## VIN from the library's cells

At 45 fF the loads bench drives VIN three ways: from the bench's 0.0966 ns ramp (20-80 %),
from the VOUT of a second hu_ulc_1 in the other mode, and in down mode from the Y of
hu_lsup_1; each driver carries nothing but this VIN. td_ns at 45 fF is the worst over the
three, which is how huvox_demo drives its ULCs. The thick devices that VIN gates have little
overdrive at VDDL = 1.08 V: MPD0 and MPU0, PMOS from VDDL, conduct well only once VIN is near
0 V, and MNU1 only once VIN is near VDDL, so a real edge's tail enters Td. A down-mode VOUT,
in turn, reaches VDDL only as fast as MND6 can lift DRV against MND4 before the down latch
flips. With the sizes of d62a0b9 the extraction gave 2.659 ns at ss (up mode, VIN rising from
the other cell) against the 2.0 ns row.

| device | at d62a0b9 | now | on which edge |
|--------|------------|-----|---------------|
| MPD0 | 3 fingers | 9 | down mode, VIN falling: VIND rises earlier in VIN's tail |
| MPU0 | 4 fingers | 8 | up mode, VIN falling: VINU rises earlier |
| MNU1 | 7 fingers | 11 | up mode, VIN rising: U1 falls against MPU1 |
| MPU1 | 0.45 µm | 0.69 µm, its Activ apart from MPU2's | up mode, VIN falling: U1 rises once U2 falls |
| MPU3, MPU4, MNU3, MNU4 | stacks A and B | A to D | up mode, both edges: 45 fF at VDDH |
| MND4, MPD4 | 6 fingers each | 10 each | down mode, VIN falling: DRV falls from DNB |
| MND6 | 2 fingers | 8 | down mode, VIN rising: DRV near VDDL before the latch flips |

The sizes were chosen on copies of the extraction with widths scaled, and the drawn cell then
measured; the wiring of the new fingers added up to 0.3 ns at ss to the edited copies'
figures. Worst Td at 45 fF on the extraction: 1.018 ns at tt, 1.925 ns at ss (up mode, VIN
rising from hu_ulc_1 in down mode) and 1.578 ns at ss_m40 (the same edge), each drive's figure
in the tables above. What it costs: 310 sites against 249, VIN's capacitance in the tt Liberty
53.4 fF against 29.6 fF, and up-mode power at 45 fF 91.6 µW against 64.8 µW at tt.

## How the row was met

This section and the sections "The up enables while VDDH ramps" to "Area" record the cell of
d62a0b9 (249 sites, VIN from a ramp only), each with the runs it names. Section "VIN from the
library's cells" gives the sizes and figures of the cell now.

Before this change, the extraction gave Td at 45 fF of 2.208 ns at ss (Td_up, VIN falling)
and 2.625 ns at ss_m40 (Td_down, VIN rising), against the 2.0 ns row. `make ulc-stages`
(section "Where Td goes") named the stages: DRV's rise through MPD4 (1.27 ns at ss_m40), and
on the up path U2's fall under MNU2 and U1's rise through MPU1 (0.60 and 0.66 ns at ss).

### The down path

MPD4, a thick PMOS sourced from VDDL, has 1.08 V of gate drive at the slow corners and loses
most of it when cold, and widening it loads DNB. MND6 is a thick NMOS from VDDL whose gate is
VIN itself, which swings to VDDH in down mode. It lifts DRV as soon as VIN rises, with
gate drive that is still 1.9 V with DRV at VDDL at the slow corners, and the converter, the thin inverter and MPD4 finish the
level and hold it. MPD4 is cut to its six fingers over MND4, which also unloads DNB. Td_down
at 45 fF on the schematic netlist, `python -m huvox.benches loads` on edited copies of it:

| MND6 fingers | MPD4 fingers | Td_down at ss | Td_down at ss_m40 |
|--------------|--------------|---------------|-------------------|
| none | 12 | 1.896 ns | 2.431 ns |
| 2 | 12 | 1.630 ns | 1.472 ns |
| 4 | 12 | 1.633 ns | 1.475 ns |
| 2 | 6 | 1.554 ns | 1.420 ns |
| 4 | 6 | 1.555 ns | 1.421 ns |
| 2 | 4 | 1.525 ns | 1.400 ns |

With MND6 the rising edge takes 0.17 to 0.28 ns at the slow corners, so Td_down is the
falling edge, which runs through the converter and MND4 as before. MND6's own width hardly
matters. MPD4 at four fingers stopped the stress bench at tt (ngspice found no time step in
the VDDH-first ramp while the down latch flipped), and six fingers ran, so the cell has two
MND6 fingers and six MPD4 fingers. A thick NMOS pull-down gated by VIND, tried for the falling
edge, made it slower (1.437 against 1.400 ns at ss_m40, two fingers beside four of MPD4).

### The up path

The up path's sizes were moved on copies of the extraction of 4ccacc7 (the cell with MND6),
one device at a time, with the loads bench at 45 fF. Td_up rising / falling, in ns:

| change from the extraction of 4ccacc7 | ss | ss_m40 |
|----------------------------------------|----|--------|
| none | 1.593 / 2.208 | 1.217 / 2.065 |
| MPU2 0.45/1.0 µm (was 0.45/0.6) | 1.628 / 2.101 | 1.249 / 1.940 |
| MPU1 0.69/0.6 µm (was 0.45/0.6) | 1.809 / 2.016 | 1.418 / 1.941 |
| both | 1.921 / 1.912 | 1.543 / 1.824 |
| both, and a seventh MNU1 finger | 1.697 / 1.927 | 1.311 / 1.836 |
| both, and a fourth MPU0 finger | 1.920 / 1.751 | 1.536 / 1.609 |
| both, and both fingers | 1.698 / 1.766 | 1.310 / 1.621 |
| MPU1 0.45/0.45, MPU2 0.45/1.08 and both fingers | 1.622 / 1.776 | 1.228 / 1.626 |
| MPU1 0.45/0.45, MPU2 0.45/1.23 and both fingers | 1.635 / 1.773 | 1.239 / 1.617 |

A longer MPU2 lets MNU2, with its VDDL-level gate drive, pull U2 down sooner, and a stronger
MPU1 raises U1 sooner, but it then holds U1 up against MNU1 on the rising edge; the seventh
MNU1 finger wins that back. The fourth MPU0 finger raises VINU sooner. MPU1 and MPU2 share
one Activ in the hv band, so they must have one width: MPU1 became 0.45/0.45 µm and MPU2
0.45/1.17 µm, the length that keeps the columns east of it on their Metal2 tracks. None of
these moved min_convert_v at ss_m40 (1.0 V up, 0.9 V down). The edited copies carry no
wiring of the new fingers; the drawn cell's extraction gives 1.644 / 1.774 ns at ss and
1.245 / 1.618 ns at ss_m40.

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
`make ulc-circuit` at d62a0b9), the same in all six ramp runs to within 2 mV, and within 15 mV
of the run at b202291, the first with the holds:

| netlist | corner | UPENB below VDDH | at VDDH | UPEN | DNEN |
|---------|--------|------------------|---------|------|------|
| extracted | tt | 0.173 V | 0.54 V | 0.202 V | 0.178 V |
| extracted | ss | 0.115 V | 0.40 V | 0.213 V | 0.147 V |
| extracted | ss_m40 | 0.253 V | 0.74 V | 0.242 V | 0.223 V |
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
wiring dropped at a time. Its VOUT figures equal the loads bench's Td of each edge exactly.
The figures below are its runs at ss and ss_m40, in ns from VIN's crossing: before, on the
extraction of b202291 (196 s, two jobs), and after, on that of d62a0b9 (172 s).

Up path, VIN falling (VINU rises through MPU0, U2 falls through MNU2, U1 rises through MPU1,
VOUT falls through the driver's NMOS pairs):

| corner, netlist | VINU | U2 | U1 | VOUT |
|-----------------|------|----|----|------|
| ss, before | 0.374 | 0.979 | 1.636 | 2.208 |
| ss, after | 0.307 | 0.721 | 1.216 | 1.774 |
| ss, after, no wiring | 0.221 | 0.487 | 0.804 | 1.241 |
| ss_m40, before | 0.471 | 1.185 | 1.682 | 2.065 |
| ss_m40, after | 0.385 | 0.856 | 1.239 | 1.618 |
| ss_m40, after, no wiring | 0.268 | 0.573 | 0.818 | 1.114 |

Down path, VIN rising. Before, DRV rose only after the converter (D1, D2) and DNB had switched,
through MPD4. After, MND6 lifts DRV straight from VIN, and the converter follows:

| corner, netlist | D1 | D2 | DNB | DRV | VOUT |
|-----------------|----|----|-----|-----|------|
| ss, before | 0.024 | 0.734 | 1.070 | 1.987 | 2.027 |
| ss, after | 0.024 | 0.734 | 1.039 | 0.191 | 0.233 |
| ss_m40, before | 0.012 | 0.878 | 1.338 | 2.604 | 2.625 |
| ss_m40, after | 0.012 | 0.879 | 1.306 | 0.130 | 0.152 |

Down path, VIN falling (VIND rises through MPD0, D2 falls through MND2, DNB rises through
MPD3, DRV falls through MND4), now the slow edge of Td_down:

| corner, netlist | VIND | D2 | DNB | DRV | VOUT |
|-----------------|------|----|-----|-----|------|
| ss, before | 0.443 | 0.875 | 1.051 | 1.753 | 1.798 |
| ss, after | 0.442 | 0.876 | 1.023 | 1.655 | 1.700 |
| ss, after, no wiring | 0.313 | 0.642 | 0.763 | 1.311 | 1.347 |
| ss_m40, before | 0.525 | 0.944 | 1.104 | 1.631 | 1.655 |
| ss_m40, after | 0.525 | 0.944 | 1.086 | 1.567 | 1.590 |
| ss_m40, after, no wiring | 0.352 | 0.655 | 0.773 | 1.187 | 1.206 |

Td of the slow edge of each path with one net's wiring dropped, after, and each critical net's
extracted capacitance before and after (`python -m huvox.stages --netlist
build/extracted/hu_ulc_1.spice --net-caps NET ...`, the sum of the extraction's capacitors with
a terminal on the net):

| net | Td_up falling, ss / ss_m40 | Td_down falling, ss / ss_m40 | before | after | after, to VSS | after, to other nets |
|-----|----------------------------|------------------------------|--------|-------|---------------|----------------------|
| none dropped | 1.774 / 1.618 | 1.700 / 1.590 | | | | |
| VINU | 1.569 / 1.347 | | 2.34 fF | 2.46 fF | 1.02 fF | 1.44 fF |
| U2 | 1.606 / 1.454 | | 2.24 fF | 2.29 fF | 0.67 fF | 1.63 fF |
| U1 | 1.584 / 1.482 | | 4.01 fF | 4.28 fF | 1.53 fF | 2.74 fF |
| VIND | | 1.488 / 1.307 | 1.95 fF | 1.96 fF | 0.73 fF | 1.23 fF |
| D1 | | 1.692 / 1.571 | 3.12 fF | 3.12 fF | 0.97 fF | 2.15 fF |
| D2 | | 1.599 / 1.493 | 1.91 fF | 1.91 fF | 0.51 fF | 1.40 fF |
| DNB | | 1.644 / 1.549 | 6.30 fF | 4.45 fF | 1.56 fF | 2.89 fF |
| DRV | | 1.668 / 1.567 | 3.38 fF | 2.88 fF | 0.56 fF | 2.32 fF |
| VOUT | | | 11.79 fF | 12.51 fF | 0.81 fF | 11.70 fF |

The floorplan was not re-ordered, so the up path's nets kept their length; they gained a
little capacitance from the new fingers. DNB and DRV lost MPD4's six solo fingers and their
wiring. The wiring still costs about 0.5 ns of each slow edge. VINU, driven by the thick
inverter MPU0/MNU0 at VDDL, and VIND, driven by MPD0/MND0, remain the most sensitive nodes (0.2
to 0.3 ns each for about 2 fF).

## Area

The cell was to keep within 231 sites and aim for 200. It is 310 sites: the fingers added for VIN
from the library's cells, MPU1's Activ apart from MPU2's and a fourth inner ptap1 column, which
keeps MND6's new fingers within LU.b of a tap, took 61 (section "VIN from the library's
cells"). Before them it was 249 sites: MPUE and MPUF with
their tap column took 20 sites, MND6 in place of six MPD4 fingers gave back 7, and the up
path's two new fingers and MPU2's length took 5. The floorplan was not re-ordered. The layout
holds 7.4 µm of empty spacer columns, most of them pairs (0.36 µm) that keep two Activ runs of
one band apart, and two long gates: MPUE (5.34 µm, a hold needs about 3.7 µm² of thick gate
under the VDDH NWell, and the hv band is 0.69 µm high) and the detector's MPK2 (5.0 µm). What
would bring it under 231: merging neighbouring runs that share a supply diffusion, which saves a
spacer pair and a diffusion (about 0.7 µm) at each join, and placing MPUE's gate in the hv band
under MNDB's columns, whose gate is also UPENB, with longer fingers. Neither was drawn, so the
width row stays listed.

## Review of the down-driver change

Before MND6 was drawn, a reviewer read the change on the schematic netlist against the design
review (R1 to R12, S1 to S5, C1 to C4) and the second review's three cases, and ran the
benches and decks of its own (cases 1 and 2 at tt, crowbar charge, VIN at VDDL levels). Its
findings and what became of them:

| finding | figure | state |
|---------|--------|-------|
| MND6 and MND4 conduct together on every VIN rise, until DNB falls, in every mode | 91 fC a rising edge in down mode at tt (own deck); p45 at tt rose from 51.7 to 54.3 µW in up mode, 23.9 to 27.9 µW in down mode and 19.6 to 24.2 µW in block mode (schematic, power bench) | kept, and given here: ulc_power45 is printed, not bound. A series NMOS gated by VIND under MND4 cut it, but brought Td_down falling at ss_m40 to 2.397 ns |
| with VIN at VDDL levels in down mode, MND6 hardly conducts and MPD4 has half its width | rise 1.804 to 1.900 ns at tt (reviewer's deck); 1.99 ns in the Liberty tables at tt | given in doc/cells.md beside the Liberty note; no row binds VIN at VDDL levels in down mode |
| the four-finger MPD4 failure was ngspice's, in a stress ramp while the down latch flipped, not a static state | gear integration ran the same deck; five and seven fingers ran | the sizes note says so; the stress decks run without gear, as before |
| vin level_err_pct rose at the 0.7 V step, which does not convert | 0.288 % at tt, 0.469 % at ss (was below 0.002 %) | kept; the row's limit is 10 % |
| this report's description of the down path | | rewritten above |

The reviewer found case 1 (entry into down mode with VOUT at VDDH) unchanged in charge into
VDDL (447 fC), MND6's terminals within the thick oxide's range (|Vgb| 3.30 V at most), case 2
(VDDH first) with DRV under 38 mV and no back-drive of a floating VDDL, iddq, overlap and
stress as before, and R1 held (no PMOS added). It did not check the extraction, ss and ss_m40
for cases 1 and 2, or the characteriser.

## Block states and S1 = S0 = 1

In both block states (00 and 11), with VIN settled low and high at either supply, the
static bench reads every enable node within 2.5 µV of its off level (block_drive_v, extracted:
1.02 µV at tt, 2.51 µV at ss, 0.70 µV at ss_m40), against the 0.3 V at which the modes bench counts a driver as
conducting. The current in 11 is the same as in 00, which is the detector's. The modes
bench's select walk enters 11 from every other state and leaves it to every other state,
with VIN low and at VDDH, and both drivers never conduct at once. VOUT is left floating in
11, as in 00.

Block mode still draws power while VIN toggles (28.4 µW at tt, extracted), because both
converters follow VIN in every mode and only their outputs are disabled, and MND6 conducts
against MND4 on each rising edge of VIN.

## Stress, by run

| run (200 fF on VOUT) | tt schematic | tt extracted | ss schematic | ss extracted | ss_m40 schematic | ss_m40 extracted |
|----------------------|--------------|--------------|--------------|--------------|------------------|------------------|
| every mode held, VIN low and high | 1.269 V | 1.304 V | 1.151 V | 1.205 V | 1.148 V | 1.181 V |
| the 12 ordered select changes, VIN low | 1.284 V | 1.304 V | 1.170 V | 1.206 V | 1.176 V | 1.181 V |
| the 12 ordered select changes, VIN at VDDH | 1.284 V | 1.304 V | 1.170 V | 1.206 V | 1.176 V | 1.181 V |
| down mode entered with VOUT at VDDH, directly and through 00 and 11 (second review, case 1) | 1.269 V | 1.293 V | 1.151 V | 1.187 V | 1.148 V | 1.169 V |
| VDDH ramped first (10 µs), then VDDL, selects up then down and down then up, plain and leaning | 1.205 V at most | 1.206 V at most | 1.084 V at most | 1.084 V at most | 1.087 V at most | 1.087 V at most |

On the extraction of d62a0b9 the worst device was MNDC (the down shifter's thin select NMOS,
gate S1B): |Vgs| 1.3035 V at tt at a select edge, with its source on DNX2, 16 mV inside the
row. On the extraction now it is MND3 (|Vds| 1.3125 V at tt while every mode is held; section
"VIN from the library's cells"). The settled figure is VDDL itself (1.200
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
- Magic gives MPUE, whose source and drain are both VSS, as=62.2 µm² and ps=352 µm: the area
  and perimeter of VSS's diffusion that no other device took. In the simulation that is a p+
  junction from VSS to the VDDH NWell, a capacitance and leakage between two ideal supplies,
  which no bench figure reads; the static bench's iddq moved by less than 0.01 µA.
- MND6 takes MPD4's six solo columns: its VDDL diffusion in the p band reaches VDDL on a Metal2
  link from the top edge, and its gates join VIN's Metal1 on track 3.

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
