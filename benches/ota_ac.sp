Jamsa ota_ac: OTA differential gain and FVF margins, QFG held from a transient
*----------------------------------------------------------------------
* ota_ac.sp  OTA gain in the hold state, FVF margins
*----------------------------------------------------------------------
.include benches/parts/loopfix.spice
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* gain: differential output over the differential voltage at the OTA
* inputs in the hold-phase fixture, its real load, loop opened above 1 Hz;
* margins: Vds - Vdsat of the FVF followers, shunts, input pair, sources
.control
set num_threads=1
save v(xs.xdut.xota.qp) v(xs.xdut.xota.x) v(xs.xdut.xota.qn) v(xs.xdut.xota.y) v(vdd)
tran 1n 10u 0 2n uic
let dp = v(xs.xdut.xota.qp) - v(xs.xdut.xota.x)
let dn = v(xs.xdut.xota.qn) - v(xs.xdut.xota.y)
meas tran qfg_tran_p find dp at=8.95u
meas tran qfg_tran_n find dn at=8.95u
meas tran vdd_run find v(vdd) at=8.95u
let qfg_tran_p_mv = 1000*qfg_tran_p
let qfg_tran_n_mv = 1000*qfg_tran_n
echo "qfg_tran_p_mv = $&qfg_tran_p_mv"
echo "qfg_tran_n_mv = $&qfg_tran_n_mv"
alter vdqp dc = $&qfg_tran_p
alter vdqn dc = $&qfg_tran_n
alter vddf dc = $&vdd_run

save all
save @n.xh.xota.xm1a.nsg13_lv_nmos[vsat] @n.xh.xota.xm1b.nsg13_lv_nmos[vsat]
save @n.xh.xota.xm2a.nsg13_lv_nmos[vsat] @n.xh.xota.xm2b.nsg13_lv_nmos[vsat]
save @n.xh.xota.xm1.nsg13_lv_nmos[vsat]  @n.xh.xota.xm2.nsg13_lv_nmos[vsat]
save @n.xh.xota.xmpa.nsg13_lv_pmos[vsat] @n.xh.xota.xmpb.nsg13_lv_pmos[vsat]
op
let qfg_held_p_mv = 1000*(v(xh.xota.qp) - v(xh.xota.x))
let qfg_held_n_mv = 1000*(v(xh.xota.qn) - v(xh.xota.y))
echo "qfg_held_p_mv = $&qfg_held_p_mv"
echo "qfg_held_n_mv = $&qfg_held_n_mv"

* FVF window
let m_fol_a   = 1000*@n.xh.xota.xm1a.nsg13_lv_nmos[vsat]
let m_fol_b   = 1000*@n.xh.xota.xm1b.nsg13_lv_nmos[vsat]
let m_shunt_a = 1000*@n.xh.xota.xm2a.nsg13_lv_nmos[vsat]
let m_shunt_b = 1000*@n.xh.xota.xm2b.nsg13_lv_nmos[vsat]
let m_pair_p  = 1000*@n.xh.xota.xm1.nsg13_lv_nmos[vsat]
let m_pair_n  = 1000*@n.xh.xota.xm2.nsg13_lv_nmos[vsat]
let m_src_a   = 1000*@n.xh.xota.xmpa.nsg13_lv_pmos[vsat]
let m_src_b   = 1000*@n.xh.xota.xmpb.nsg13_lv_pmos[vsat]
let fvf_margin_mv = min(m_fol_a, m_fol_b)
let fvf_margin_mv = min(fvf_margin_mv, min(m_shunt_a, m_shunt_b))
let fvf_margin_mv = min(fvf_margin_mv, min(m_pair_p, m_pair_n))
let fvf_margin_mv = min(fvf_margin_mv, min(m_src_a, m_src_b))
echo "fvf_follower_margin_mv = $&m_fol_a $&m_fol_b"
echo "fvf_shunt_margin_mv = $&m_shunt_a $&m_shunt_b"
echo "pair_margin_mv = $&m_pair_p $&m_pair_n"
echo "fvf_source_margin_mv = $&m_src_a $&m_src_b"
echo "fvf_margin_min_mv = $&fvf_margin_mv"
let vin_cm = v(ha)
let vsrc_a = v(xh.xota.sa)
echo "in_cm_v = $&vin_cm"
echo "pair_source_v = $&vsrc_a"

ac dec 20 1 1g
let adiff = (v(hop) - v(hon))/(v(ha) - v(hb))
let adb = db(adiff)
let aph = 180/pi*cph(adiff)
meas ac a0_db find adb at=10
meas ac a1k_db find adb at=1k
meas ac ugf_hz when adb=0
meas ac ph_u find aph when adb=0
let ugf_mhz = ugf_hz/1e6
echo "a0_db = $&a0_db"
echo "a1k_db = $&a1k_db"
echo "ota_ugf_mhz = $&ugf_mhz"
echo "ota_phase_at_ugf_deg = $&ph_u"
.endc
.end
