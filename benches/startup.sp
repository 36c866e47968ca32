Jamsa startup: whole stage after 10 ns and 10 us supply ramps
*----------------------------------------------------------------------
* startup.sp  stage start-up after 10 ns and 10 us ramps
*----------------------------------------------------------------------
.include cells/jamsa.spice
.include benches/parts/drivers.spice
.include benches/parts/clocks.spice
.include benches/parts/sarload.spice
.include benches/parts/stagebench.spice
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* stage (s): supply, reference and inputs ramp together from zero
*----------------------------------------------------------------------
* vcm is vdd/2 from the chip's reference, so it ramps with the supply;
* zero differential input; por high during the ramp and 2 us after
.param tramp=10n
VSUP   vsrc  0     pwl(0 0 {tramp} {vdd})
RSUP   vsrc  vdd   1
CDEC   vdd   0     100p      ; on-chip supply decoupling: 1 Ohm x 100 pF = 0.1 ns, ripple passes whole
VREF   vref  0     pwl(0 0 {tramp} {vcm})
XRREF  vref  vcm   0     rppd w=2u l=3.8u b=0             ; 500 Ohm filtered reference
XCREF  vcm   0     cap_cmim w=80u l=80u                    ; 10 pF
VIN    sin   0     pwl(0 0 {tramp} {vcm})
VPOR   spor  0     pwl(0 {vdd} {tramp+2u} {vdd} {tramp+2.002u} 0)
Xs     vdd vcm sin sin spor voutp voutn stagebench

*----------------------------------------------------------------------
* reference (r): bias block alone at its intended state
*----------------------------------------------------------------------
* own dc supply; load is the OTA's reference diode (as XMREF)
VSUPR  vddr  0     {vdd}
Xbr    ibr   vbcmr vddr  0     bias
VIBR   ibr   iblr  0
XMRR   iblr  iblr  0     0     sg13_lv_nmos w=8u l=4u      ; as XMREF
XCRR   vbcmr 0     cap_cmim w=8u l=8u                      ; CMFB refresh load
.nodeset v(xbr.vn)=0.3 v(xbr.vc)=0.65 v(xbr.vp)={vdd-0.55}
+        v(xbr.sense)={vdd} v(xbr.start)=0 v(iblr)=0.3 v(vbcmr)=0.3

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* iref_ratio: the stage's bias current (its ib source XM5, which feeds the
* OTA's reference diode XMREF alone; the drawn XMREF has two fingers) at
* tramp + 20 us, over the reference's.
* The preset releases (porq falls) at the first ph1e fall after por;
* QFG charge (gate less load node) at the ends of ph1 8 and 6 periods
* after the release period (the last before the ratio read), drift per
* period between them; output-branch current (XMQP) at the later one;
* output common mode against vcm at the next two ph1 ends and three
* hold ends after the release.
.control
set num_threads=1
set startoff = -1
foreach ramp 10n 10u
  alterparam tramp=$ramp
  reset
  save @n.xs.xdut.xbias.xm5.nsg13_lv_pmos[ids] i(vibr) v(xbr.start) v(xbr.sense) v(vddr)
  + v(xs.xdut.porq) v(voutp) v(voutn) v(vcm)
  + v(xs.xdut.xota.qp) v(xs.xdut.xota.x) v(xs.xdut.xota.qn) v(xs.xdut.xota.y)
  + @n.xs.xdut.xota.xmqp.nsg13_hv_nmos[ids]
  + @n.xs.xdut.xbias.xms1.nsg13_lv_nmos[ids] @n.xs.xdut.xbias.xms2.nsg13_lv_pmos[ids]
  + @n.xs.xdut.xbias.xms4.nsg13_lv_pmos[ids]
  let tend = $ramp + 20u
  set tend = "$&tend"
  let tstop = $ramp + 20.005u
  set tstop = "$&tstop"
  * steps of at most 5 ns: at 10 ns the slow corner's 10 us ramp stopped with
  * "timestep too small" where por falls (each figure within a tenth of its
  * margin of a 2 ns run at 10 ns)
  tran 5n $tstop 0 5n
  if $ramp < 1u
    set sfx = "10ns"
  else
    set sfx = "10us"
  end

  * reference: valid only at its intended state
  let iref = -1
  let rst = 1
  let rse = 0
  let rvd = 0
  let iri = 0
  meas tran rst find v(xbr.start) at=$tend
  meas tran rse find v(xbr.sense) at=$tend
  meas tran rvd find v(vddr) at=$tend
  meas tran iri find i(vibr) at=$tend
  if rst < 0.1 & rse > 0.9*rvd & iri > 0.2u
    let iref = iri
  end
  let iref_ua = iref*1e6
  echo "iref_{$sfx}_ua = $&iref_ua"

  * stage bias current, settling and start-up leakage
  let ibs = abs(@n.xs.xdut.xbias.xm5.nsg13_lv_pmos[ids])
  let iend = -1
  meas tran iend find ibs at=$tend
  let ratio = -1
  if iref > 0 & iend > 0
    let ratio = iend/iref
  end
  echo "iref_ratio_{$sfx} = $&ratio"
  let ithr = 0.95*iref
  let tset = -1
  meas tran tset when ibs=$&ithr rise=1
  let tset_us = -1
  if tset > 0
    let tset_us = tset*1e6
  end
  echo "t_settle_{$sfx}_us = $&tset_us"
  let istart = abs(@n.xs.xdut.xbias.xms1.nsg13_lv_nmos[ids]) + abs(@n.xs.xdut.xbias.xms2.nsg13_lv_pmos[ids]) + abs(@n.xs.xdut.xbias.xms4.nsg13_lv_pmos[ids])
  let ioff = -1
  meas tran ioff find istart at=$tend
  let startoff = $startoff
  if ioff*1e6 > startoff
    let startoff = ioff*1e6
  end
  set startoff = "$&startoff"

  * preset release
  let trel = 1
  meas tran trel when v(xs.xdut.porq)=0.5 fall=1
  let trel_us = trel*1e6
  echo "t_release_{$sfx}_us = $&trel_us"
  let t0 = 2u*floor(trel/2u)

  * QFG charge and drift, output-branch current
  let qp = v(xs.xdut.xota.qp) - v(xs.xdut.xota.x)
  let qn = v(xs.xdut.xota.qn) - v(xs.xdut.xota.y)
  let ta = t0 + 12.95u
  let tb = t0 + 16.95u
  let qpa = 1
  let qpb = 1
  let qna = 1
  let qnb = 1
  let iout = -1
  meas tran qpa find qp at=$&ta
  meas tran qpb find qp at=$&tb
  meas tran qna find qn at=$&ta
  meas tran qnb find qn at=$&tb
  meas tran iout find @n.xs.xdut.xota.xmqp.nsg13_hv_nmos[ids] at=$&tb
  let qp_mv = 1000*qpb
  let qn_mv = 1000*qnb
  let dp_uv = 1e6*(qpb - qpa)/2
  let dn_uv = 1e6*(qnb - qna)/2
  let iout_ua = 1e6*abs(iout)
  echo "qfg_p_{$sfx}_mv = $&qp_mv"
  echo "qfg_n_{$sfx}_mv = $&qn_mv"
  echo "qfg_drift_p_{$sfx}_uv_per_period = $&dp_uv"
  echo "qfg_drift_n_{$sfx}_uv_per_period = $&dn_uv"
  echo "iout_{$sfx}_ua = $&iout_ua"
  if $ramp < 1u
    set pl1 = $curplot
  else
    set pl2 = $curplot
  end

  * output common mode in the first periods after the release
  let vocm = (v(voutp) + v(voutn))/2 - v(vcm)
  let cmw = 0
  foreach toff 1.965u 2.95u 3.965u 4.95u 5.965u
    let tr = t0 + $toff
    let cme = 1
    meas tran cme find vocm at=$&tr
    if abs(cme) > abs(cmw)
      let cmw = cme
    end
  end
  let cmw_mv = 1000*cmw
  echo "vocm_err_{$sfx}_mv = $&cmw_mv"
  let tr = t0 + 15.965u
  let cme = 1
  meas tran cme find vocm at=$&tr
  let cml_mv = 1000*cme
  echo "vocm_late_{$sfx}_mv = $&cml_mv"
end
echo "start_off_ua = $startoff"

* QFG state after the two ramps, same delay after the release
let dqp = 1000*abs({$pl1}.qpb - {$pl2}.qpb)
let dqn = 1000*abs({$pl1}.qnb - {$pl2}.qnb)
let dq_mv = dqp
if dqn > dqp
  let dq_mv = dqn
end
echo "qfg_ramp_diff_mv = $&dq_mv"
.endc
.end
