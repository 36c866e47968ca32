Jamsa ota_ac: OTA differential gain and FVF margins, QFG gates held at href
*----------------------------------------------------------------------
* ota_ac.sp  OTA gain in the hold state, FVF margins
*----------------------------------------------------------------------
.include benches/parts/holdfix.spice
.include benches/parts/sarload.spice
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* hold phase with the loop opened (the hold-phase fixture of loopfix.spice)
*----------------------------------------------------------------------
* No clocked stage: the restoring elements and the preset hold each QFG
* gate at href (steady_alt and steady_one print the fixed points within a
* few millivolts of it), so the fixture holds q and its sampled copy h at
* href. The clocked stage's own operating point at t = 0, unpowered, also
* stopped the DC solution of the fixture.
VDDF   vddf  0     {vdd}
VCMF   vcmf  0     {vcm}
Xh     ha hb hsp hsn hop hon hci hco vcmf vcmf vcmf 0 vddf 0 vddf vddf 0 vddf 0 holdfix

* voltage injection at the OTA inputs (differential) and at its cmfb pin;
* the two loops are orthogonal in the symmetric stage
VIHA   ha    hsn   dc 0 ac 0.5
VIHB   hb    hsp   dc 0 ac 0.5 180
VHC    hci   hco   dc 0 ac 1

*----------------------------------------------------------------------
* DC operating point only (open above 1 mHz)
*----------------------------------------------------------------------
* summing nodes at vcm plus the differential output; common mode held as
* the SC CMFB holds it; QFG gates and their sampled copies at href
EDHP   dhp   0     vol='v(vcmf) + (v(hop)-v(hon))/2'
EDHN   dhn   0     vol='v(vcmf) - (v(hop)-v(hon))/2'
LDHP   dhp   hsp   1e12
LDHN   dhn   hsn   1e12
ECMH   cmh   0     vol='v(xh.vbcm) + (v(hop)+v(hon))/2 - v(vcmf)'
LCMH   cmh   hco   1e12
EQH    qh    0     vol='v(xh.xota.href)'
LQHP   qh    xh.xota.qp 1e12
LQHN   qh    xh.xota.qn 1e12
LHHP   qh    xh.xota.hp 1e12
LHHN   qh    xh.xota.hn 1e12
.nodeset v(hop)={vcm} v(hon)={vcm} v(hsp)={vcm} v(hsn)={vcm} v(ha)={vcm} v(hb)={vcm}
.nodeset v(xh.xota.sa)={vcm/2} v(xh.xota.sb)={vcm/2} v(xh.xota.x)={vdd-0.45} v(xh.xota.y)={vdd-0.45}
.nodeset v(xh.xota.z)={vdd-0.45} v(hco)=0.3 v(hci)=0.3

* the fixture's constant-gm core at its intended state, not the
* zero-current one
.nodeset v(xh.xbias.vn)=0.35 v(xh.xbias.vc)=0.7 v(xh.xbias.vp)={vdd-0.55}
.nodeset v(xh.xbias.sense)={vdd} v(xh.xbias.start)=0 v(xh.ib)=0.35 v(xh.vbcm)=0.35

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* gain: differential output over the differential voltage at the OTA
* inputs in the hold-phase fixture, its real load; a0_db at 1 mHz, below
* the QFG corner (the sinks carry no signal there), and the plateau beside it;
* margins: Vds - Vdsat of the FVF followers, shunts, input pair, sources
.control
set num_threads=1
save all
save @n.xh.xota.xm1a.nsg13_lv_nmos[vsat] @n.xh.xota.xm1b.nsg13_lv_nmos[vsat]
save @n.xh.xota.xm2a.nsg13_lv_nmos[vsat] @n.xh.xota.xm2b.nsg13_lv_nmos[vsat]
save @n.xh.xota.xm1.nsg13_lv_nmos[vsat]  @n.xh.xota.xm2.nsg13_lv_nmos[vsat]
save @n.xh.xota.xmpa.nsg13_lv_pmos[vsat] @n.xh.xota.xmpb.nsg13_lv_pmos[vsat]
op
let qfg_held_p_mv = 1000*(v(xh.xota.qp) - v(xh.xota.x))
let qfg_held_n_mv = 1000*(v(xh.xota.qn) - v(xh.xota.y))
let href_v = v(xh.xota.href)
echo "href_v = $&href_v"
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

ac dec 10 1m 1g
let adiff = (v(hop) - v(hon))/(v(ha) - v(hb))
let adb = db(adiff)
let aph = 180/pi*cph(adiff)
meas ac a0_db find adb at=1m
meas ac a10_db find adb at=10
meas ac a1k_db find adb at=1k
meas ac aplat_db max adb from=10 to=100k
meas ac ugf_hz when adb=0
meas ac ph_u find aph when adb=0
let ugf_mhz = ugf_hz/1e6
echo "a0_db = $&a0_db"
echo "a10_db = $&a10_db"
echo "a1k_db = $&a1k_db"
echo "a_plateau_db = $&aplat_db"
echo "ota_ugf_mhz = $&ugf_mhz"
echo "ota_phase_at_ugf_deg = $&ph_u"

* gain and phase for the datasheet's Bode plot
set wr_singlescale
wrdata ota_ac_bode.txt adb aph

* FVF local loop, an estimate: with only inn driven, the follower's gain
* A = v(sa)/v(inn) equals T/(1 + T) for its loop gain T, so T = A/(1 - A);
* phase margin where |T| = 1
alter viha ac = 0
ac dec 20 1k 10g
let af = v(xh.xota.sa)/v(hb)
let tf = af/(1 - af)
let tfdb = db(tf)
let tfph = 180/pi*cph(tf)
meas ac fvf_t0_db find tfdb at=1k
meas ac fvf_ugf_hz when tfdb=0
meas ac fvf_ph find tfph when tfdb=0
let fvf_pm_deg = 180 + fvf_ph
let fvf_ugf_mhz = fvf_ugf_hz/1e6
echo "fvf_t0_db = $&fvf_t0_db"
echo "fvf_ugf_mhz = $&fvf_ugf_mhz"
echo "fvf_pm_deg = $&fvf_pm_deg"
.endc
.end
