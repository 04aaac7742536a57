* huvox review case 1: entering down mode with VOUT charged to VDDH.
* tt, 25 C, VDDL 1.2 V, VDDH 3.3 V.
* VOUT was left at VDDH by up mode, then block. The down path's driver at VDDL holds
* DRV at VDDL (its input IN low). At t = 1 ns the thick NMOS pass switch's VDDH-level gate
* GP ramps 0 -> 3.3 V in 100 ps and joins VOUT to DRV.
* Four copies share the sources and differ only in the driver and the load:
*   a: thin driver, VOUT 200 fF      (the plan as drawn)
*   b: thin driver, VOUT 1 fF        (unloaded, for comparison)
*   c: candidate fix: driver output devices thick (sg13_hv_pmos/nmos at VDDL, PMOS bulk
*      at VDDL, i.e. its own hv NWell at VDDL), fed by a thin predriver at VDDL; 200 fF
*   d: as c but the thick PMOS's bulk at VDDH (if it sat in the hv band's VDDH NWell)
* After 20 ns the driver toggles: IN high at 20 ns (VOUT falls), low at 60 ns (VOUT rises).
* Stand-in sizes: thin PMOS w=1.0u l=0.13u, thin NMOS w=0.6u l=0.13u; thick driver PMOS
* w=1.0u l=0.4u, thick driver NMOS w=0.6u l=0.45u; pass NMOS w=2.0u l=0.45u.
* Zero-volt sources vp_*/vn_* sit between DRV and the driver's PMOS/NMOS drain: i(vp_*) is
* the current from DRV into the PMOS (on to VDDL through channel and drain junction).

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25
.option seed=1
* gear integration: trapezoidal rings in the zero-volt ammeters' currents
.option method=gear

vddl vddl 0 1.2
vddh vddh 0 3.3
vgp  gp   0 pwl(0 0 1n 0 1.1n 3.3)
vin  in   0 pwl(0 0 20n 0 20.05n 1.2 60n 1.2 60.05n 0)
* complement of IN for copies c and d, whose thin predriver inverts once more
vinb inb  0 pwl(0 1.2 20n 1.2 20.05n 0 60n 0 60.05n 1.2)

* a: thin driver, 200 fF
xpa  dpa in vddl vddl sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
xna  dna in 0    0    sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
vp_a drv_a dpa 0
vn_a drv_a dna 0
xsa  vout_a gp drv_a 0 sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
ca   vout_a 0 200f

* b: thin driver, 1 fF
xpb  dpb in vddl vddl sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
xnb  dnb in 0    0    sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
vp_b drv_b dpb 0
vn_b drv_b dnb 0
xsb  vout_b gp drv_b 0 sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
cb   vout_b 0 1f

* c: thin predriver -> thick driver at VDDL (PMOS bulk VDDL), 200 fF
xqpc in_c inb vddl vddl sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
xqnc in_c inb 0    0    sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xpc  dpc in_c vddl vddl sg13_hv_pmos w=1.0u l=0.4u ng=1 m=1
xnc  dnc in_c 0    0    sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
vp_c drv_c dpc 0
vn_c drv_c dnc 0
xsc  vout_c gp drv_c 0 sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
cc   vout_c 0 200f

* d: as c, thick PMOS bulk at VDDH
xqpd in_d inb vddl vddl sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
xqnd in_d inb 0    0    sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xpd  dpd in_d vddl vddh sg13_hv_pmos w=1.0u l=0.4u ng=1 m=1
xnd  dnd in_d 0    0    sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
vp_d drv_d dpd 0
vn_d drv_d dnd 0
xsd  vout_d gp drv_d 0 sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
cd   vout_d 0 200f

.ic v(vout_a)=3.3 v(vout_b)=3.3 v(vout_c)=3.3 v(vout_d)=3.3

.control
set num_threads=1
* 100 ns at a fixed 5 ps step: 20000 steps
tran 5p 100n 0 5p
* --- stress of the thin inverter's devices (copies a, b), 0 to 20 ns ---
* PMOS: d=DRV g=IN s=VDDL b=VDDL; NMOS: d=DRV g=IN s=VSS b=VSS
foreach k a b
  let p_vds = abs(v(drv_{$k})-v(vddl))
  let p_vgd = abs(v(in)-v(drv_{$k}))
  let p_vgs = abs(v(in)-v(vddl))
  let p_vgb = abs(v(in)-v(vddl))
  let n_vds = abs(v(drv_{$k}))
  let n_vgd = abs(v(in)-v(drv_{$k}))
  let n_vgs = abs(v(in))
  let n_vgb = abs(v(in))
  meas tran m_p_vds max p_vds from=0 to=20n
  meas tran m_p_vgd max p_vgd from=0 to=20n
  meas tran m_p_vgs max p_vgs from=0 to=20n
  meas tran m_p_vgb max p_vgb from=0 to=20n
  meas tran m_n_vds max n_vds from=0 to=20n
  meas tran m_n_vgd max n_vgd from=0 to=20n
  meas tran m_n_vgs max n_vgs from=0 to=20n
  meas tran m_n_vgb max n_vgb from=0 to=20n
  echo "case1_{$k}_thin_pmos_vds_max = $&m_p_vds"
  echo "case1_{$k}_thin_pmos_vgd_max = $&m_p_vgd"
  echo "case1_{$k}_thin_pmos_vgs_max = $&m_p_vgs"
  echo "case1_{$k}_thin_pmos_vgb_max = $&m_p_vgb"
  echo "case1_{$k}_thin_nmos_vds_max = $&m_n_vds"
  echo "case1_{$k}_thin_nmos_vgd_max = $&m_n_vgd"
  echo "case1_{$k}_thin_nmos_vgs_max = $&m_n_vgs"
  echo "case1_{$k}_thin_nmos_vgb_max = $&m_n_vgb"
  let lvmax = max(max(max(m_p_vds, m_p_vgd), max(m_p_vgs, m_p_vgb)), max(max(m_n_vds, m_n_vgd), max(m_n_vgs, m_n_vgb)))
  echo "case1_{$k}_lv_max_v = $&lvmax"
end
* --- DRV overshoot, current and charge into VDDL, VOUT at 20 ns: every copy ---
foreach k a b c d
  meas tran drvpk max v(drv_{$k}) from=0 to=20n
  meas tran ipk max i(vp_{$k}) from=0 to=20n
  meas tran qv integ i(vp_{$k}) from=0 to=20n
  meas tran qn integ i(vn_{$k}) from=0 to=20n
  meas tran vo20 find v(vout_{$k}) at=20n
  let tover = -1
  meas tran tover trig v(drv_{$k}) val=1.32 rise=1 targ v(drv_{$k}) val=1.32 fall=1
  let ipk_ua = ipk*1e6
  let qv_fc = qv*1e15
  let qn_fc = qn*1e15
  let tover_ps = tover*1e12
  echo "case1_{$k}_drv_peak_v = $&drvpk"
  echo "case1_{$k}_drv_above_1v32_ps = $&tover_ps"
  echo "case1_{$k}_i_drv_to_vddl_peak_ua = $&ipk_ua"
  echo "case1_{$k}_q_drv_to_vddl_fc = $&qv_fc"
  echo "case1_{$k}_q_drv_to_vss_fc = $&qn_fc"
  echo "case1_{$k}_vout_at_20ns_v = $&vo20"
end
* --- the thin devices left in the fix: the predriver (d=IN_x g=INB s,b=VDDL or VSS) ---
* 0-20 ns (the switch event) and 20-100 ns (the toggles, ordinary edge overshoot)
foreach k c d
  let t1 = abs(v(in_{$k})-v(vddl))
  let t2 = abs(v(inb)-v(in_{$k}))
  let t3 = abs(v(in_{$k}))
  let t4 = abs(v(inb)-v(vddl))
  let t5 = abs(v(inb))
  let tmax = max(max(max(t1, t2), max(t3, t4)), t5)
  meas tran m1 max tmax from=0 to=20n
  meas tran m2 max tmax from=20n to=100n
  echo "case1_{$k}_thin_devices_in_driver = 0"
  echo "case1_{$k}_predriver_lv_max_v = $&m1"
  echo "case1_{$k}_predriver_lv_max_toggle_v = $&m2"
end
* the same toggle-window figure for the thin driver of copies a, b
foreach k a b
  let t1 = abs(v(drv_{$k})-v(vddl))
  let t2 = abs(v(in)-v(drv_{$k}))
  let t3 = abs(v(drv_{$k}))
  let t4 = abs(v(in)-v(vddl))
  let t5 = abs(v(in))
  let tmax = max(max(max(t1, t2), max(t3, t4)), t5)
  meas tran m2 max tmax from=20n to=100n
  echo "case1_{$k}_lv_max_toggle_v = $&m2"
end
* --- toggle after the switch: VOUT falls (IN high at 20 ns), rises (IN low at 60 ns) ---
* -1 means not reached within the 40 ns window
foreach k a b c d
  meas tran vmin min v(vout_{$k}) from=20n to=60n
  meas tran vend find v(vout_{$k}) at=100n
  let tf = -1
  let tr = -1
  meas tran tf when v(vout_{$k})=0.12 fall=1 from=20n to=60n
  meas tran tr when v(vout_{$k})=1.08 rise=1 from=60n to=100n
  let tf_ns = -1
  let tr_ns = -1
  if tf > 0
    let tf_ns = (tf-20n)*1e9
  end
  if tr > 0
    let tr_ns = (tr-60n)*1e9
  end
  echo "case1_{$k}_vout_min_20_60ns_v = $&vmin"
  echo "case1_{$k}_vout_at_100ns_v = $&vend"
  echo "case1_{$k}_t_vout_to_10pc_vss_ns = $&tf_ns"
  echo "case1_{$k}_t_vout_to_90pc_vddl_ns = $&tr_ns"
end
.endc
.end
