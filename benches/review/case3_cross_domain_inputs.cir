* huvox review case 3: inputs at the other domain's high level.
* tt, 25 C, VDDL 1.2 V, VDDH 3.3 V; DC operating points only.
* h: hu_hvinv_1 stand-in, thick inverter at VDDH (hv PMOS w=1.0u l=0.4u, hv NMOS w=0.56u
*    l=0.45u), its input A_H from VOUT in down mode: 1.2 V (the down-mode high), then 0 V.
* l: hu_inv_1 stand-in, thin inverter at VDDL (lv PMOS w=1.0u l=0.13u, lv NMOS w=0.6u
*    l=0.13u), its input A_L at 3.3 V (VOUT's up-mode high), then 0 V.
* Zero-volt sources vih / vil carry each inverter's supply current.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 25
.option seed=1

vddl vddl 0 1.2
vddh vddh 0 3.3
vah  a_h  0 1.2
val  a_l  0 3.3

vih vddh vh_h 0
xph y_h a_h vh_h vh_h sg13_hv_pmos w=1.0u l=0.4u ng=1 m=1
xnh y_h a_h 0    0    sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1

vil vddl vl_l 0
xpl y_l a_l vl_l vl_l sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
xnl y_l a_l 0    0    sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

.control
set num_threads=1
op
let i1 = i(vih)*1e6
let y1 = v(y_h)
* thin inverter with 3.3 V input: PMOS d=Y g=A s=b=VDDL; NMOS d=Y g=A s=b=VSS
let p_vgs = abs(v(a_l)-v(vddl))
let p_vgd = abs(v(a_l)-v(y_l))
let p_vgb = abs(v(a_l)-v(vddl))
let p_vds = abs(v(y_l)-v(vddl))
let n_vgs = abs(v(a_l))
let n_vgd = abs(v(a_l)-v(y_l))
let n_vgb = abs(v(a_l))
let n_vds = abs(v(y_l))
let lvmax = max(max(max(p_vgs, p_vgd), max(p_vgb, p_vds)), max(max(n_vgs, n_vgd), max(n_vgb, n_vds)))
let il1 = i(vil)*1e6
let ig1 = -i(val)*1e9
echo "case3_hvinv_in_1v2_iddq_ua = $&i1"
echo "case3_hvinv_in_1v2_out_v = $&y1"
echo "case3_lvinv_in_3v3_thin_pmos_vgs = $&p_vgs"
echo "case3_lvinv_in_3v3_thin_pmos_vgd = $&p_vgd"
echo "case3_lvinv_in_3v3_thin_pmos_vgb = $&p_vgb"
echo "case3_lvinv_in_3v3_thin_nmos_vgs = $&n_vgs"
echo "case3_lvinv_in_3v3_thin_nmos_vgd = $&n_vgd"
echo "case3_lvinv_in_3v3_thin_nmos_vgb = $&n_vgb"
echo "case3_lvinv_in_3v3_lv_max_v = $&lvmax"
echo "case3_lvinv_in_3v3_iddq_ua = $&il1"
echo "case3_lvinv_in_3v3_input_current_na = $&ig1"
* the same inverters with their inputs at 0 V
alter vah dc = 0
alter val dc = 0
op
let i0 = i(vih)*1e6
let y0 = v(y_h)
let il0 = i(vil)*1e6
echo "case3_hvinv_in_0v_iddq_ua = $&i0"
echo "case3_hvinv_in_0v_out_v = $&y0"
echo "case3_lvinv_in_0v_iddq_ua = $&il0"
* the hv inverter at its own high level, 3.3 V, for reference
alter vah dc = 3.3
op
let i3 = i(vih)*1e6
echo "case3_hvinv_in_3v3_iddq_ua = $&i3"
.endc
.end
