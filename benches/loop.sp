Jamsa loop: phase margin of the differential loop in the hold phase and the gap
*----------------------------------------------------------------------
* loop.sp  Hold-phase and gap differential loop gain, QFG held from a transient
*----------------------------------------------------------------------
* hold: Cs on vcm, SAR tracking (beta about 0.26). Gap between ph1 and
* ph2: Cs floating, SAR off, so only Ct, the OTA input and the wiring
* load the summing node (beta about 0.53) and the loop crosses far
* higher; the OTA is closed-loop there for 30 ns at every period.
* The injection sits between the summing node and the OTA gate, so its
* source drives the gate: beta_hold and beta_gap leave Cin out, and the
* crossovers read high by Cin over the rest of the summing node (with
* Cin = 0.15 pF about 8 % in hold, 19 % in the gap).
.include benches/parts/loopfix.spice
.include benches/parts/gapfix.spice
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
set vdd_set = "$&vdd_run"
let qfg_tran_p_mv = 1000*qfg_tran_p
let qfg_tran_n_mv = 1000*qfg_tran_n
echo "qfg_tran_p_mv = $&qfg_tran_p_mv"
echo "qfg_tran_n_mv = $&qfg_tran_n_mv"
set tp = "$&qfg_tran_p_mv"
set tn = "$&qfg_tran_n_mv"
alter vdqp dc = $&qfg_tran_p
alter vdqn dc = $&qfg_tran_n

* hold phase: its fixture alone
alter vddf dc = $vdd_set
save all
op
let qfg_held_p_mv = 1000*(v(xh.xota.qp) - v(xh.xota.x))
let qfg_held_n_mv = 1000*(v(xh.xota.qn) - v(xh.xota.y))
echo "qfg_held_p_mv = $&qfg_held_p_mv"
echo "qfg_held_n_mv = $&qfg_held_n_mv"
* a failed operating point falls back to a transient one, which ignores
* the holds: no margin is printed unless the QFG charge was held
let herr = abs(qfg_held_p_mv - $tp) + abs(qfg_held_n_mv - $tn)
set hold_ok = 0
if herr < 1
  set hold_ok = 1
end
echo "qfg_hold_err_mv = $&herr"
ac dec 20 1k 1g
let th = -(v(hsn) - v(hsp))/(v(ha) - v(hb))
let thdb = db(th)
let thph = 180/pi*cph(th)
meas ac t0_db find thdb at=1k
meas ac ugf_hz when thdb=0
meas ac ph_u find thph when thdb=0
* feedback factor: loop gain over the OTA's own gain, at 10 kHz
let aota = (v(hop) - v(hon))/(v(hb) - v(ha))
let bh = abs(th/aota)
meas ac beta_hold find bh at=10k
let pm_deg = 180 + ph_u
let ugf_mhz = ugf_hz/1e6
if $hold_ok > 0
  echo "t0_db = $&t0_db"
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
  echo "beta_hold = $&beta_hold"
else
  echo "hold fixture: QFG charge not held, operating point failed"
end

* gap: its fixture alone, the hold fixture unpowered
alter vddf dc = 0
alter vddg dc = $vdd_set
alter evcg gain = 1
op
let qfg_gap_p_mv = 1000*(v(xg.xota.qp) - v(xg.xota.x))
let qfg_gap_n_mv = 1000*(v(xg.xota.qn) - v(xg.xota.y))
echo "qfg_gap_p_mv = $&qfg_gap_p_mv"
echo "qfg_gap_n_mv = $&qfg_gap_n_mv"
let gerr = abs(qfg_gap_p_mv - $tp) + abs(qfg_gap_n_mv - $tn)
set gap_ok = 0
if gerr < 1
  set gap_ok = 1
end
echo "qfg_gap_err_mv = $&gerr"
ac dec 20 1k 1g
let tg = -(v(gsn) - v(gsp))/(v(ga) - v(gb))
let tgdb = db(tg)
let tgph = 180/pi*cph(tg)
meas ac ugf_gap_hz when tgdb=0
meas ac ph_gap find tgph when tgdb=0
let agap = (v(gop) - v(gon))/(v(gb) - v(ga))
let bg = abs(tg/agap)
meas ac beta_gap find bg at=10k
let pm_gap_deg = 180 + ph_gap
let ugf_gap_mhz = ugf_gap_hz/1e6
if $gap_ok > 0
  echo "pm_gap_deg = $&pm_gap_deg"
  echo "ugf_gap_mhz = $&ugf_gap_mhz"
  echo "beta_gap = $&beta_gap"
else
  echo "gap fixture: QFG charge not held, operating point failed"
end
.endc
.end
