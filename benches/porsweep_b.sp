Jamsa porsweep_b: QFG state against the time por falls in the period, por in ph2 and after it
*----------------------------------------------------------------------
* porsweep_b.sp  QFG preset release against por timing, por in ph2 and after it
*----------------------------------------------------------------------
.include cells/jamsa.spice
.include benches/parts/drivers.spice
.include benches/parts/clocks.spice
.include benches/parts/sarload.spice
.include benches/parts/stagebench.spice
.include benches/parts/porfix.spice
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* por falls in period 1 (2 to 4 us); the five cases are mid-ph1 (the
* reference, 2.5 us), at the ph1e fall (2.96 us), 30 ns after ph2 rises
* (3.03 us), mid-ph2 (3.5 us) and in the non-overlap after ph2
* (3.985 us); this deck runs the reference and the cases mid-ph2 and in the non-overlap after ph2.
* The preset releases at the next ph1e fall (period 1 or 2); QFG charge
* (gate less its load node, q - x and q - y) read at the ends of ph1 3
* and 4 periods after the release period, output-branch current (XMQP,
* XMQN) at the later. Each run stops 50 ns after its later read.
* qfg_dev_mv: the largest distance of a case's QFG charge (4 periods)
* from the reference's, over both sides.
.control
set num_threads=1
set k = 0
set qpref = 0
set qnref = 0
set dev = 0
foreach tp 2.5u 3.5u 3.985u
  alterparam tpor=$tp
  reset
  save v(xs.xdut.porq) v(voutp) v(voutn) v(vcm)
  + v(xs.xdut.xota.qp) v(xs.xdut.xota.x) v(xs.xdut.xota.qn) v(xs.xdut.xota.y)
  + @n.xs.xdut.xota.xmqp.nsg13_hv_nmos[ids] @n.xs.xdut.xota.xmqn.nsg13_hv_nmos[ids]
  * release period from the por time: period 1 before the ph1e fall, else 2
  let t0 = 4u
  if $tp < 2.95u
    let t0 = 2u
  end
  let tstop = t0 + 9u
  set tstop = "$&tstop"
  * steps of at most 10 ns: each figure within a tenth of its margin of a 2 ns run
  tran 10n $tstop 0 10n
  let k = $k + 1
  set k = "$&k"
  let tp_us = $tp*1e6
  echo "por_fall_{$k}_us = $&tp_us"

  let trel = 1
  meas tran trel when v(xs.xdut.porq)=0.5 fall=1
  let trel_us = trel*1e6
  echo "t_release_{$k}_us = $&trel_us"
  * a release in another period than assumed voids the case
  if abs(2u*floor(trel/2u) - t0) > 0.1u
    echo "release period not as assumed: case $k void"
    let t0 = -20u
  end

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
  meas tran ip find @n.xs.xdut.xota.xmqp.nsg13_hv_nmos[ids] at=$&tb
  meas tran iq find @n.xs.xdut.xota.xmqn.nsg13_hv_nmos[ids] at=$&tb
  let qp_mv = 1000*qpb
  let qn_mv = 1000*qnb
  let dp_uv = 1e6*(qpb - qpa)
  let dn_uv = 1e6*(qnb - qna)
  let ip_ua = 1e6*abs(ip)
  let in_ua = 1e6*abs(iq)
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

  * distance from the reference case
  if $k = 1
    set qpref = "$&qp_mv"
    set qnref = "$&qn_mv"
  else
    let dev = $dev
    if abs(qp_mv - ($qpref)) > dev
      let dev = abs(qp_mv - ($qpref))
    end
    if abs(qn_mv - ($qnref)) > dev
      let dev = abs(qn_mv - ($qnref))
    end
    set dev = "$&dev"
  end
end
echo "qfg_dev_mv = $dev"
.endc
.end
