Jamsa loop: phase margin of the differential loop in the hold phase
*----------------------------------------------------------------------
* loop.sp  Hold-phase differential loop gain, QFG held from a transient
*----------------------------------------------------------------------
.include benches/parts/loopfix.spice
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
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
op
let qfg_held_p_mv = 1000*(v(xh.xota.qp) - v(xh.xota.x))
let qfg_held_n_mv = 1000*(v(xh.xota.qn) - v(xh.xota.y))
echo "qfg_held_p_mv = $&qfg_held_p_mv"
echo "qfg_held_n_mv = $&qfg_held_n_mv"
ac dec 20 1k 1g
let th = -(v(hsn) - v(hsp))/(v(ha) - v(hb))
let ts = -(v(ssn) - v(ssp))/(v(sa) - v(sb))
let thdb = db(th)
let tsdb = db(ts)
let thph = 180/pi*cph(th)
let tsph = 180/pi*cph(ts)
meas ac t0_db find thdb at=1k
meas ac ugf_hz when thdb=0
meas ac ph_u find thph when thdb=0
meas ac ugf_ph1_hz when tsdb=0
meas ac ph_ph1 find tsph when tsdb=0
let pm_deg = 180 + ph_u
let pm_ph1_deg = 180 + ph_ph1
let ugf_mhz = ugf_hz/1e6
let ugf_ph1_mhz = ugf_ph1_hz/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_ph1_deg = $&pm_ph1_deg"
echo "ugf_ph1_mhz = $&ugf_ph1_mhz"
.endc
.end
