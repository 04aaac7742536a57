* huvox review case 2: VDDH up before VDDL, enable level shifter (CCLC) power-up state.
* tt, 25 C. VDDL = 0 (the thin EN inverter unpowered: EN = 0, ENB = 0) while VDDH ramps
* 0 -> 3.3 V in 10 us; the state is read at 20 us. Then VDDL ramps 0 -> 1.2 V (20-21 us),
* EN rises at 26 us and falls at 34 us, to show the shifter still works and to read its
* static current with VDDL present (25 us EN = 0, 32 us EN = 1, 40 us EN = 0).
* CCLC: MN1 (d=OUTB g=EN) and MN2 (d=OUT g=ENB) thick NMOS, 0.56 um a finger, 4 fingers
* (w=2.24u ng=4: the kit's w is the total width); MP1 (d=OUTB g=OUT) and MP2 (d=OUT g=OUTB)
* thick PMOS w=0.5u l=0.4u at VDDH. OUT follows EN: OUT = 0 is the off state.
* ENB comes two ways: "inv" copies have their own thin inverter at VDDL (PMOS w=1.0u
* l=0.13u, NMOS w=0.6u l=0.13u), unpowered while VDDL = 0, so ENB floats near 0; "ideal"
* copies have EN and ENB from ideal sources, both held at 0 while VDDL = 0 (ENB = VDDL
* and the complement of EN afterwards), which leaves the latch exactly symmetric.
* For each: five copies of the plain CCLC (base) and five with the candidate fix (fix):
*   matched, pout_wide (MP2 +5 %), poutb_wide (MP1 +5 %), nout_wide (MN2 +5 %),
*   noutb_wide (MN1 +5 %). Copy names: <inv|ideal>_<base|fix>_<mismatch>.
* Candidate fix: a "VDDL absent" detector at VDDH, DET = NOT(VDDL): hv PMOS w=0.3u l=10u
* (s=VDDH g=VDDL) over hv NMOS w=0.56u l=0.45u (g=VDDL); a thick NMOS clamp w=0.56u l=0.45u
* from OUT to VSS with its gate at DET. Three extra devices, all thick.
* Each copy's VDDH comes through a zero-volt source vi_<copy>, so i(vi_<copy>) is the
* current that copy draws from VDDH.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25
.option seed=1
.option method=gear

vddh vddh 0 pwl(0 0 10u 3.3)
vddl vddl 0 pwl(0 0 20u 0 21u 1.2)
ven  en   0 pwl(0 0 26u 0 26.001u 1.2 34u 1.2 34.001u 0)
* the ideal copies' ENB: 0 while VDDL = 0, then the complement of EN at VDDL
venb enbi 0 pwl(0 0 20u 0 21u 1.2 26u 1.2 26.001u 0 34u 0 34.001u 1.2)

* thin inverter at VDDL: EN -> ENB
.subckt thininv a y vl
xip y a vl vl sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
xin y a 0  0  sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends

.subckt cclc en enb out outb vh wp1=0.5u wp2=0.5u wn1=2.24u wn2=2.24u
xmn1 outb en  0  0  sg13_hv_nmos w={wn1} l=0.45u ng=4 m=1
xmn2 out  enb 0  0  sg13_hv_nmos w={wn2} l=0.45u ng=4 m=1
xmp1 outb out vh vh sg13_hv_pmos w={wp1} l=0.4u ng=1 m=1
xmp2 out outb vh vh sg13_hv_pmos w={wp2} l=0.4u ng=1 m=1
.ends

* the candidate fix's extra devices: detector and clamp on OUT
.subckt vddl_absent_clamp out vh vl
xdp det vl vh vh sg13_hv_pmos w=0.3u l=10u ng=1 m=1
xdn det vl 0  0  sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
xcl out det 0 0  sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
.ends

xi_inv_base_matched en enb_inv_base_matched vddl thininv
vi_inv_base_matched vddh vh_inv_base_matched 0
x_inv_base_matched en enb_inv_base_matched out_inv_base_matched outb_inv_base_matched vh_inv_base_matched cclc
xi_inv_base_pout_wide en enb_inv_base_pout_wide vddl thininv
vi_inv_base_pout_wide vddh vh_inv_base_pout_wide 0
x_inv_base_pout_wide en enb_inv_base_pout_wide out_inv_base_pout_wide outb_inv_base_pout_wide vh_inv_base_pout_wide cclc wp2=0.525u
xi_inv_base_poutb_wide en enb_inv_base_poutb_wide vddl thininv
vi_inv_base_poutb_wide vddh vh_inv_base_poutb_wide 0
x_inv_base_poutb_wide en enb_inv_base_poutb_wide out_inv_base_poutb_wide outb_inv_base_poutb_wide vh_inv_base_poutb_wide cclc wp1=0.525u
xi_inv_base_nout_wide en enb_inv_base_nout_wide vddl thininv
vi_inv_base_nout_wide vddh vh_inv_base_nout_wide 0
x_inv_base_nout_wide en enb_inv_base_nout_wide out_inv_base_nout_wide outb_inv_base_nout_wide vh_inv_base_nout_wide cclc wn2=2.352u
xi_inv_base_noutb_wide en enb_inv_base_noutb_wide vddl thininv
vi_inv_base_noutb_wide vddh vh_inv_base_noutb_wide 0
x_inv_base_noutb_wide en enb_inv_base_noutb_wide out_inv_base_noutb_wide outb_inv_base_noutb_wide vh_inv_base_noutb_wide cclc wn1=2.352u

xi_inv_fix_matched en enb_inv_fix_matched vddl thininv
vi_inv_fix_matched vddh vh_inv_fix_matched 0
x_inv_fix_matched en enb_inv_fix_matched out_inv_fix_matched outb_inv_fix_matched vh_inv_fix_matched cclc
xc_inv_fix_matched out_inv_fix_matched vh_inv_fix_matched vddl vddl_absent_clamp
xi_inv_fix_pout_wide en enb_inv_fix_pout_wide vddl thininv
vi_inv_fix_pout_wide vddh vh_inv_fix_pout_wide 0
x_inv_fix_pout_wide en enb_inv_fix_pout_wide out_inv_fix_pout_wide outb_inv_fix_pout_wide vh_inv_fix_pout_wide cclc wp2=0.525u
xc_inv_fix_pout_wide out_inv_fix_pout_wide vh_inv_fix_pout_wide vddl vddl_absent_clamp
xi_inv_fix_poutb_wide en enb_inv_fix_poutb_wide vddl thininv
vi_inv_fix_poutb_wide vddh vh_inv_fix_poutb_wide 0
x_inv_fix_poutb_wide en enb_inv_fix_poutb_wide out_inv_fix_poutb_wide outb_inv_fix_poutb_wide vh_inv_fix_poutb_wide cclc wp1=0.525u
xc_inv_fix_poutb_wide out_inv_fix_poutb_wide vh_inv_fix_poutb_wide vddl vddl_absent_clamp
xi_inv_fix_nout_wide en enb_inv_fix_nout_wide vddl thininv
vi_inv_fix_nout_wide vddh vh_inv_fix_nout_wide 0
x_inv_fix_nout_wide en enb_inv_fix_nout_wide out_inv_fix_nout_wide outb_inv_fix_nout_wide vh_inv_fix_nout_wide cclc wn2=2.352u
xc_inv_fix_nout_wide out_inv_fix_nout_wide vh_inv_fix_nout_wide vddl vddl_absent_clamp
xi_inv_fix_noutb_wide en enb_inv_fix_noutb_wide vddl thininv
vi_inv_fix_noutb_wide vddh vh_inv_fix_noutb_wide 0
x_inv_fix_noutb_wide en enb_inv_fix_noutb_wide out_inv_fix_noutb_wide outb_inv_fix_noutb_wide vh_inv_fix_noutb_wide cclc wn1=2.352u
xc_inv_fix_noutb_wide out_inv_fix_noutb_wide vh_inv_fix_noutb_wide vddl vddl_absent_clamp

vi_ideal_base_matched vddh vh_ideal_base_matched 0
x_ideal_base_matched en enbi out_ideal_base_matched outb_ideal_base_matched vh_ideal_base_matched cclc
vi_ideal_base_pout_wide vddh vh_ideal_base_pout_wide 0
x_ideal_base_pout_wide en enbi out_ideal_base_pout_wide outb_ideal_base_pout_wide vh_ideal_base_pout_wide cclc wp2=0.525u
vi_ideal_base_poutb_wide vddh vh_ideal_base_poutb_wide 0
x_ideal_base_poutb_wide en enbi out_ideal_base_poutb_wide outb_ideal_base_poutb_wide vh_ideal_base_poutb_wide cclc wp1=0.525u
vi_ideal_base_nout_wide vddh vh_ideal_base_nout_wide 0
x_ideal_base_nout_wide en enbi out_ideal_base_nout_wide outb_ideal_base_nout_wide vh_ideal_base_nout_wide cclc wn2=2.352u
vi_ideal_base_noutb_wide vddh vh_ideal_base_noutb_wide 0
x_ideal_base_noutb_wide en enbi out_ideal_base_noutb_wide outb_ideal_base_noutb_wide vh_ideal_base_noutb_wide cclc wn1=2.352u

vi_ideal_fix_matched vddh vh_ideal_fix_matched 0
x_ideal_fix_matched en enbi out_ideal_fix_matched outb_ideal_fix_matched vh_ideal_fix_matched cclc
xc_ideal_fix_matched out_ideal_fix_matched vh_ideal_fix_matched vddl vddl_absent_clamp
vi_ideal_fix_pout_wide vddh vh_ideal_fix_pout_wide 0
x_ideal_fix_pout_wide en enbi out_ideal_fix_pout_wide outb_ideal_fix_pout_wide vh_ideal_fix_pout_wide cclc wp2=0.525u
xc_ideal_fix_pout_wide out_ideal_fix_pout_wide vh_ideal_fix_pout_wide vddl vddl_absent_clamp
vi_ideal_fix_poutb_wide vddh vh_ideal_fix_poutb_wide 0
x_ideal_fix_poutb_wide en enbi out_ideal_fix_poutb_wide outb_ideal_fix_poutb_wide vh_ideal_fix_poutb_wide cclc wp1=0.525u
xc_ideal_fix_poutb_wide out_ideal_fix_poutb_wide vh_ideal_fix_poutb_wide vddl vddl_absent_clamp
vi_ideal_fix_nout_wide vddh vh_ideal_fix_nout_wide 0
x_ideal_fix_nout_wide en enbi out_ideal_fix_nout_wide outb_ideal_fix_nout_wide vh_ideal_fix_nout_wide cclc wn2=2.352u
xc_ideal_fix_nout_wide out_ideal_fix_nout_wide vh_ideal_fix_nout_wide vddl vddl_absent_clamp
vi_ideal_fix_noutb_wide vddh vh_ideal_fix_noutb_wide 0
x_ideal_fix_noutb_wide en enbi out_ideal_fix_noutb_wide outb_ideal_fix_noutb_wide vh_ideal_fix_noutb_wide cclc wn1=2.352u
xc_ideal_fix_noutb_wide out_ideal_fix_noutb_wide vh_ideal_fix_noutb_wide vddl vddl_absent_clamp

.control
set num_threads=1
* 40 us at a fixed 10 ns step: 4000 steps
tran 10n 40u 0 10n
foreach k inv_base_matched inv_base_pout_wide inv_base_poutb_wide inv_base_nout_wide inv_base_noutb_wide inv_fix_matched inv_fix_pout_wide inv_fix_poutb_wide inv_fix_nout_wide inv_fix_noutb_wide ideal_base_matched ideal_base_pout_wide ideal_base_poutb_wide ideal_base_nout_wide ideal_base_noutb_wide ideal_fix_matched ideal_fix_pout_wide ideal_fix_poutb_wide ideal_fix_nout_wide ideal_fix_noutb_wide
  meas tran vo find v(out_{$k}) at=20u
  meas tran vob find v(outb_{$k}) at=20u
  meas tran i20 find i(vi_{$k}) at=20u
  meas tran i25 find i(vi_{$k}) at=25u
  meas tran i32 find i(vi_{$k}) at=32u
  meas tran i40 find i(vi_{$k}) at=40u
  meas tran von find v(out_{$k}) at=32u
  meas tran voff find v(out_{$k}) at=40u
  let i20_ua = i20*1e6
  let i25_ua = i25*1e6
  let i32_ua = i32*1e6
  let i40_ua = i40*1e6
  echo "case2_{$k}_out_at_20us_v = $&vo"
  echo "case2_{$k}_outb_at_20us_v = $&vob"
  * on: OUT is the high node; off: OUTB is; the low node floats (both pull-downs are off)
  let dvo = vo - vob
  if dvo > 0.5
    echo "case2_{$k}_state_vddl_absent = on"
  else
    if dvo < -0.5
      echo "case2_{$k}_state_vddl_absent = off"
    else
      echo "case2_{$k}_state_vddl_absent = undecided"
    end
  end
  echo "case2_{$k}_iddh_vddl_absent_ua = $&i20_ua"
  echo "case2_{$k}_iddh_en0_ua = $&i25_ua"
  echo "case2_{$k}_iddh_en1_ua = $&i32_ua"
  echo "case2_{$k}_iddh_en0_after_ua = $&i40_ua"
  echo "case2_{$k}_out_en1_v = $&von"
  echo "case2_{$k}_out_en0_v = $&voff"
end
* the detector's output: VDDH while VDDL = 0, near 0 with VDDL present
meas tran det20 find v(xc_inv_fix_matched.det) at=20u
meas tran det25 find v(xc_inv_fix_matched.det) at=25u
echo "case2_fix_det_vddl_absent_v = $&det20"
echo "case2_fix_det_vddl_present_v = $&det25"
foreach k inv_base_matched inv_fix_matched
  let td = -1
  meas tran td trig v(en) val=0.6 rise=1 targ v(out_{$k}) val=1.65 rise=1 from=25u
  let td_ps = td*1e12
  echo "case2_{$k}_td_en_rise_ps = $&td_ps"
  let tdf = -1
  meas tran tdf trig v(en) val=0.6 fall=1 targ v(out_{$k}) val=1.65 fall=1 from=33u
  let tdf_ps = tdf*1e12
  echo "case2_{$k}_td_en_fall_ps = $&tdf_ps"
end
.endc
.end
