Jamsa porsweep: QFG state against the time por falls in the period
*----------------------------------------------------------------------
* porsweep.sp  QFG preset release against por timing
*----------------------------------------------------------------------
.include cells/jamsa.spice
.include benches/parts/drivers.spice
.include benches/parts/clocks.spice
.include benches/parts/sarload.spice
.include benches/parts/stagebench.spice
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* supply, reference, power-on reset
*----------------------------------------------------------------------
* por falls at tpor; the stage releases its preset at the next ph1e fall
.param tpor=2.5u
VSUP   vsrc  0     pwl(0 0 100n {vdd})
RSUP   vsrc  vdd   1
CDEC   vdd   0     100p      ; on-chip supply decoupling: 1 Ohm x 100 pF = 0.1 ns, ripple passes whole
VREF   vref  0     {vcm}
XRREF  vref  vcm   0     rppd w=2u l=3.8u b=0             ; 500 Ohm filtered reference
XCREF  vcm   0     cap_cmim w=80u l=80u                    ; 10 pF
VPOR   spor  0     pwl(0 0 1n {vdd} {tpor} {vdd} {tpor+2n} 0)

*----------------------------------------------------------------------
* inputs: 0.4 V differential throughout, so the OTA slews every ph2
*----------------------------------------------------------------------
VINP   sinp  0     {vcm+0.2}
VINN   sinn  0     {vcm-0.2}
Xs     vdd vcm sinp sinn spor voutp voutn stagebench

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* por falls in period 1 (2 to 4 us): mid-ph1, at the ph1e fall, 30 ns
* after ph2 rises, mid-ph2, in the non-overlap after ph2. The preset
* releases at the next ph1e fall (period 1 or 2); QFG charge (gate less
* load node) read at the ends of ph1 3 and 4 periods after the release
* period, output-branch current (XMQP, XMQN) at the later; spread of
* the QFG charge over the cases.
.control
set num_threads=1
set k = 0
set pmin = 1e3
set pmax = -1e3
set nmin = 1e3
set nmax = -1e3
foreach tp 2.5u 2.96u 3.03u 3.5u 3.985u
  alterparam tpor=$tp
  reset
  save v(xs.xdut.porq) v(voutp) v(voutn) v(vcm)
  + v(xs.xdut.xota.qp) v(xs.xdut.xota.x) v(xs.xdut.xota.qn) v(xs.xdut.xota.y)
  + @n.xs.xdut.xota.xmqp.nsg13_lv_nmos[ids] @n.xs.xdut.xota.xmqn.nsg13_lv_nmos[ids]
  tran 1n 13.005u 0 2n
  let k = $k + 1
  set k = "$&k"
  let tp_us = $tp*1e6
  echo "por_fall_{$k}_us = $&tp_us"

  let trel = 1
  meas tran trel when v(xs.xdut.porq)=0.5 fall=1
  let trel_us = trel*1e6
  echo "t_release_{$k}_us = $&trel_us"
  let t0 = 2u*floor(trel/2u)

  let qp = v(xs.xdut.xota.qp) - v(xs.xdut.xota.x)
  let qn = v(xs.xdut.xota.qn) - v(xs.xdut.xota.y)
  let qpa = 1
  let qpb = 1
  let qna = 1
  let qnb = 1
  let ip = -1
  let iq = -1
  let ta = t0 + 6.95u
  let tb = t0 + 8.95u
  meas tran qpa find qp at=$&ta
  meas tran qpb find qp at=$&tb
  meas tran qna find qn at=$&ta
  meas tran qnb find qn at=$&tb
  meas tran ip find @n.xs.xdut.xota.xmqp.nsg13_lv_nmos[ids] at=$&tb
  meas tran iq find @n.xs.xdut.xota.xmqn.nsg13_lv_nmos[ids] at=$&tb
  let qp_mv = 1000*qpb
  let qn_mv = 1000*qnb
  let dp_uv = 1e6*(qpb - qpa)
  let dn_uv = 1e6*(qnb - qna)
  let ip_ua = 1e6*ip
  let in_ua = 1e6*iq
  echo "qfg_p_{$k}_mv = $&qp_mv"
  echo "qfg_n_{$k}_mv = $&qn_mv"
  echo "qfg_drift_p_{$k}_uv_per_period = $&dp_uv"
  echo "qfg_drift_n_{$k}_uv_per_period = $&dn_uv"
  echo "iout_p_{$k}_ua = $&ip_ua"
  echo "iout_n_{$k}_ua = $&in_ua"

  * output common mode at the hold ends 3 and 4 periods after
  let vocm = (v(voutp) + v(voutn))/2 - v(vcm)
  let tc = t0 + 5.965u
  let td = t0 + 7.965u
  let c5 = 1
  let c6 = 1
  meas tran c5 find vocm at=$&tc
  meas tran c6 find vocm at=$&td
  let cmw_mv = 1000*c5
  if abs(c6) > abs(c5)
    let cmw_mv = 1000*c6
  end
  echo "vocm_err_{$k}_mv = $&cmw_mv"

  let pmin = $pmin
  let pmax = $pmax
  let nmin = $nmin
  let nmax = $nmax
  if qp_mv < pmin
    let pmin = qp_mv
  end
  if qp_mv > pmax
    let pmax = qp_mv
  end
  if qn_mv < nmin
    let nmin = qn_mv
  end
  if qn_mv > nmax
    let nmax = qn_mv
  end
  set pmin = "$&pmin"
  set pmax = "$&pmax"
  set nmin = "$&nmin"
  set nmax = "$&nmax"
end

* spread of the QFG charge over the por timings
let sp = $pmax - $pmin
let sn = $nmax - $nmin
echo "qfg_spread_p_mv = $&sp"
echo "qfg_spread_n_mv = $&sn"
let sw = sp
if sn > sp
  let sw = sn
end
echo "qfg_spread_mv = $&sw"
.endc
.end
