Jamsa settle: settling error 800 ns into the hold phase with supply ripple
*----------------------------------------------------------------------
* settle.sp  Step settling beside 1.1 MHz supply ripple
*----------------------------------------------------------------------
.include cells/jamsa.spice
.include benches/parts/drivers.spice
.include benches/parts/clocks.spice
.include benches/parts/sarload.spice
.include benches/parts/stagebench.spice
* gmin 1e-15: with mismatch at slow the supply ramp stopped on 'timestep
* too small' at the default 1e-12 (sample 2); the nominal reads did not move
.options method=gear reltol=1e-4 gmin=1e-15

*----------------------------------------------------------------------
* supply, reference, power-on reset
*----------------------------------------------------------------------
* 10 mV peak 1.1 MHz in series with the supply: 2.2 ripple cycles a
* period, so the five reads of each sign see five ripple phases. From
* 30 us (33 whole cycles) VRIPX cancels it, so the stretched holds that
* give the final values run without ripple.
VSUP   vsrc  0     pwl(0 0 100n {vdd})
VRIP   vrip  vsrc  sin(0 10m 1.1meg)
VRIPX  vrx   vrip  sin(0 10m 1.1meg 30u 0 180)
RSUP   vrx   vdd   1
CDEC   vdd   0     100p      ; on-chip supply decoupling: 1 Ohm x 100 pF = 0.1 ns, ripple passes whole
VREF   vref  0     {vcm}
XRREF  vref  vcm   0     rppd w=2u l=3.8u b=0            ; 500 Ohm filtered reference
XCREF  vcm   0     cap_cmim w=80u l=80u                   ; 10 pF
VPOR   spor  0     pwl(0 0 1n {vdd} 2.5u {vdd} 2.502u 0)

*----------------------------------------------------------------------
* stage: full-scale steps of alternating sign, two holds stretched
*----------------------------------------------------------------------
* +0.4 V sampled in even periods, -0.4 V in odd ones (changed in ph2),
* so each hold phase steps the output from the ph1 clamp to +-0.8 V.
* Reads in periods 5 to 14; the holds of periods 15 (negative) and 18
* (positive) last 4 us longer, and their ends are the final values. The
* same circuit gives the reads and the finals, so a mismatch sample
* is judged against its own settled output.
VINP   sinp  0     pulse({vcm+0.2} {vcm-0.2} 1.5u 2n 2n 1.996u 4u)
VINN   sinn  0     pulse({vcm-0.2} {vcm+0.2} 1.5u 2n 2n 1.996u 4u)
VHALF  half  0     {vdd/2}
Xs     vdd vcm sinp sinn spor voutp voutn stagebench tst1=31.5u tst2=37.5u tslen=4u

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* reads 800 ns after ph2 rises at the stage's pin (half the supply) in
* periods 5 to 14, against the final value of the same sign: the
* stretched holds' outputs 20 ns before ph2 falls; the largest error of
* each sign and of all ten; output devices' Vds - Vdsat at each read
.control
set num_threads=1
save v(voutp) v(voutn) v(vdd) v(half) v(xs.ph2)
save v(xs.xdut.xota.qp) v(xs.xdut.xota.hp) v(xs.xdut.xota.href) v(xs.xdut.xota.tp)
save @n.xs.xdut.xota.xmpup.nsg13_hv_pmos[ids] @n.xs.xdut.xota.xmpup.nsg13_hv_pmos[ijd] @n.xs.xdut.xota.xmpup.nsg13_hv_pmos[ijs] @n.xs.xdut.xota.xmpup.nsg13_hv_pmos[igidl] @n.xs.xdut.xota.xmpup.nsg13_hv_pmos[igisl]
save @n.xs.xdut.xota.xmgbp.nsg13_hv_nmos[ids] @n.xs.xdut.xota.xmgbp.nsg13_hv_nmos[ijd] @n.xs.xdut.xota.xmgbp.nsg13_hv_nmos[ijs] @n.xs.xdut.xota.xmgbp.nsg13_hv_nmos[igidl] @n.xs.xdut.xota.xmgbp.nsg13_hv_nmos[igisl]
save @n.xs.xdut.xota.xmswp.nsg13_lv_pmos[ids] @n.xs.xdut.xota.xmswp.nsg13_lv_pmos[ijd] @n.xs.xdut.xota.xmswp.nsg13_lv_pmos[ijs] @n.xs.xdut.xota.xmswp.nsg13_lv_pmos[igidl] @n.xs.xdut.xota.xmswp.nsg13_lv_pmos[igisl]
save @n.xs.xdut.xota.xmppp.nsg13_lv_pmos[ids] @n.xs.xdut.xota.xmppp.nsg13_lv_pmos[ijd] @n.xs.xdut.xota.xmppp.nsg13_lv_pmos[ijs] @n.xs.xdut.xota.xmppp.nsg13_lv_pmos[igidl] @n.xs.xdut.xota.xmppp.nsg13_lv_pmos[igisl]
save @n.xs.xdut.xota.xmpnp.nsg13_lv_nmos[ids] @n.xs.xdut.xota.xmpnp.nsg13_lv_nmos[ijd] @n.xs.xdut.xota.xmpnp.nsg13_lv_nmos[ijs] @n.xs.xdut.xota.xmpnp.nsg13_lv_nmos[igidl] @n.xs.xdut.xota.xmpnp.nsg13_lv_nmos[igisl]
save @n.xs.xdut.xota.xmrpp.nsg13_lv_pmos[ids] @n.xs.xdut.xota.xmrpp.nsg13_lv_pmos[ijd] @n.xs.xdut.xota.xmrpp.nsg13_lv_pmos[ijs] @n.xs.xdut.xota.xmrpp.nsg13_lv_pmos[igidl] @n.xs.xdut.xota.xmrpp.nsg13_lv_pmos[igisl]
save @n.xs.xdut.xota.xmrnp.nsg13_lv_nmos[ids] @n.xs.xdut.xota.xmrnp.nsg13_lv_nmos[ijd] @n.xs.xdut.xota.xmrnp.nsg13_lv_nmos[ijs] @n.xs.xdut.xota.xmrnp.nsg13_lv_nmos[igidl] @n.xs.xdut.xota.xmrnp.nsg13_lv_nmos[igisl]
save @n.xs.xdut.xota.xmgbp.nsg13_hv_nmos[gm]
save @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[ijd] @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[ijs] @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[igd] @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[igs] @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[igcs] @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[igcd] @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[igidl] @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[igisl]
save v(xs.xdut.xota.qn) v(xs.xdut.xota.hn) v(xs.xdut.xota.href) v(xs.xdut.xota.tn)
save @n.xs.xdut.xota.xmpun.nsg13_hv_pmos[ids] @n.xs.xdut.xota.xmpun.nsg13_hv_pmos[ijd] @n.xs.xdut.xota.xmpun.nsg13_hv_pmos[ijs] @n.xs.xdut.xota.xmpun.nsg13_hv_pmos[igidl] @n.xs.xdut.xota.xmpun.nsg13_hv_pmos[igisl]
save @n.xs.xdut.xota.xmgbn.nsg13_hv_nmos[ids] @n.xs.xdut.xota.xmgbn.nsg13_hv_nmos[ijd] @n.xs.xdut.xota.xmgbn.nsg13_hv_nmos[ijs] @n.xs.xdut.xota.xmgbn.nsg13_hv_nmos[igidl] @n.xs.xdut.xota.xmgbn.nsg13_hv_nmos[igisl]
save @n.xs.xdut.xota.xmswn.nsg13_lv_pmos[ids] @n.xs.xdut.xota.xmswn.nsg13_lv_pmos[ijd] @n.xs.xdut.xota.xmswn.nsg13_lv_pmos[ijs] @n.xs.xdut.xota.xmswn.nsg13_lv_pmos[igidl] @n.xs.xdut.xota.xmswn.nsg13_lv_pmos[igisl]
save @n.xs.xdut.xota.xmppn.nsg13_lv_pmos[ids] @n.xs.xdut.xota.xmppn.nsg13_lv_pmos[ijd] @n.xs.xdut.xota.xmppn.nsg13_lv_pmos[ijs] @n.xs.xdut.xota.xmppn.nsg13_lv_pmos[igidl] @n.xs.xdut.xota.xmppn.nsg13_lv_pmos[igisl]
save @n.xs.xdut.xota.xmpnn.nsg13_lv_nmos[ids] @n.xs.xdut.xota.xmpnn.nsg13_lv_nmos[ijd] @n.xs.xdut.xota.xmpnn.nsg13_lv_nmos[ijs] @n.xs.xdut.xota.xmpnn.nsg13_lv_nmos[igidl] @n.xs.xdut.xota.xmpnn.nsg13_lv_nmos[igisl]
save @n.xs.xdut.xota.xmrpn.nsg13_lv_pmos[ids] @n.xs.xdut.xota.xmrpn.nsg13_lv_pmos[ijd] @n.xs.xdut.xota.xmrpn.nsg13_lv_pmos[ijs] @n.xs.xdut.xota.xmrpn.nsg13_lv_pmos[igidl] @n.xs.xdut.xota.xmrpn.nsg13_lv_pmos[igisl]
save @n.xs.xdut.xota.xmrnn.nsg13_lv_nmos[ids] @n.xs.xdut.xota.xmrnn.nsg13_lv_nmos[ijd] @n.xs.xdut.xota.xmrnn.nsg13_lv_nmos[ijs] @n.xs.xdut.xota.xmrnn.nsg13_lv_nmos[igidl] @n.xs.xdut.xota.xmrnn.nsg13_lv_nmos[igisl]
save @n.xs.xdut.xota.xmgbn.nsg13_hv_nmos[gm]
save @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[ijd] @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[ijs] @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[igd] @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[igs] @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[igcs] @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[igcd] @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[igidl] @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[igisl]
save @n.xs.xdut.xota.xm5.nsg13_lv_pmos[vsat] @n.xs.xdut.xota.xm8.nsg13_lv_pmos[vsat]
+    @n.xs.xdut.xota.xmqp.nsg13_hv_nmos[vsat] @n.xs.xdut.xota.xmqn.nsg13_hv_nmos[vsat]
* steps of at most 10 ns: the reads moved by 3 uV at most against 5 ns steps
* (design notes, settling at slow with device mismatch)
tran 10n 41.96u 0 10n

let vod = v(voutp) - v(voutn)
meas tran final_neg find vod at=35.95u
meas tran final_pos find vod at=41.95u
meas tran final_neg_early find vod at=34.95u
meas tran final_pos_early find vod at=40.95u
let final_neg_v = final_neg
let final_pos_v = final_pos
let final_drift_uv = 1e6*max(abs(final_neg - final_neg_early), abs(final_pos - final_pos_early))
echo "final_neg_v = $&final_neg_v"
echo "final_pos_v = $&final_pos_v"
echo "final_drift_uv = $&final_drift_uv"

let err_mv     = 0
let err_pos_mv = 0
let err_neg_mv = 0
let m_p_hi   = 1e3
let m_p_lo   = 1e3
let m_n_hi   = 1e3
let m_n_lo   = 1e3
let errs = vector(10)
let k = 0
foreach period 5 6 7 8 9 10 11 12 13 14
  let td = 2e-6*$period + 0.9e-6
  meas tran trise when v(xs.ph2)=v(half) rise=1 td=$&td
  let tread = trise + 800e-9
  meas tran vread find vod at=$&tread
  meas tran mp5 find @n.xs.xdut.xota.xm5.nsg13_lv_pmos[vsat] at=$&tread
  meas tran mp8 find @n.xs.xdut.xota.xm8.nsg13_lv_pmos[vsat] at=$&tread
  meas tran mqp find @n.xs.xdut.xota.xmqp.nsg13_hv_nmos[vsat] at=$&tread
  meas tran mqn find @n.xs.xdut.xota.xmqn.nsg13_hv_nmos[vsat] at=$&tread
  let sg = 1 - 2*($period - 2*floor($period/2))
  if sg > 0
    let e = 1000*(vread - final_pos)
    let err_pos_mv = max(err_pos_mv, abs(e))
  else
    let e = 1000*(vread - final_neg)
    let err_neg_mv = max(err_neg_mv, abs(e))
  end
  let errs[k] = e
  let k = k + 1
  let err_mv = max(err_mv, abs(e))
  let m_p_hi = min(m_p_hi, 1000*mp5)
  let m_n_hi = min(m_n_hi, 1000*mqp)
  let m_p_lo = min(m_p_lo, 1000*mp8)
  let m_n_lo = min(m_n_lo, 1000*mqn)
end
echo "err_reads_mv = $&errs"
echo "err_pos_mv = $&err_pos_mv"
echo "err_neg_mv = $&err_neg_mv"
echo "err_mv = $&err_mv"
echo "margin_pmos_outp_mv = $&m_p_hi"
echo "margin_nmos_outp_mv = $&m_n_hi"
echo "margin_pmos_outn_mv = $&m_p_lo"
echo "margin_nmos_outn_mv = $&m_n_lo"

* net charge into each QFG island over periods 13 and 14 (26 to 30 us): with
* alternating steps the charge alternates from period to period, so the
* projected distance divides two periods' charge by G 2T
* side p: net conduction current into the island qp + hp: the push
* (PMOS) and the pull (the follower's NMOS, gate and drain on h), the preset
* switches from h to href,
* and the q-h switches' junctions and GIDL (their channel currents stay
* inside the island). The model
* reports ids, junction and GIDL currents in its own frame, which swaps
* drain and source when a terminal passes the other.
let fup = v(xs.xdut.xota.hp) lt v(vdd)
let flp = v(xs.xdut.xota.hp) gt v(xs.xdut.xota.tp)
let iup = fup*(@n.xs.xdut.xota.xmpup.nsg13_hv_pmos[ids] - @n.xs.xdut.xota.xmpup.nsg13_hv_pmos[ijd] + @n.xs.xdut.xota.xmpup.nsg13_hv_pmos[igidl]) + (1-fup)*(-@n.xs.xdut.xota.xmpup.nsg13_hv_pmos[ids] - @n.xs.xdut.xota.xmpup.nsg13_hv_pmos[ijs] - @n.xs.xdut.xota.xmpup.nsg13_hv_pmos[igisl])
let ilp = flp*(-@n.xs.xdut.xota.xmgbp.nsg13_hv_nmos[ids] + @n.xs.xdut.xota.xmgbp.nsg13_hv_nmos[ijd] - @n.xs.xdut.xota.xmgbp.nsg13_hv_nmos[igidl]) + (1-flp)*(@n.xs.xdut.xota.xmgbp.nsg13_hv_nmos[ids] + @n.xs.xdut.xota.xmgbp.nsg13_hv_nmos[ijs] - @n.xs.xdut.xota.xmgbp.nsg13_hv_nmos[igisl])
let iwp = -@n.xs.xdut.xota.xmswp.nsg13_lv_pmos[ijd] - @n.xs.xdut.xota.xmswp.nsg13_lv_pmos[ijs] + @n.xs.xdut.xota.xmswp.nsg13_lv_pmos[igidl] + @n.xs.xdut.xota.xmswp.nsg13_lv_pmos[igisl]
let iwp = iwp - @n.xs.xdut.xota.xmppp.nsg13_lv_pmos[ijd] - @n.xs.xdut.xota.xmppp.nsg13_lv_pmos[ijs] + @n.xs.xdut.xota.xmppp.nsg13_lv_pmos[igidl] + @n.xs.xdut.xota.xmppp.nsg13_lv_pmos[igisl] + @n.xs.xdut.xota.xmpnp.nsg13_lv_nmos[ijd] + @n.xs.xdut.xota.xmpnp.nsg13_lv_nmos[ijs] - @n.xs.xdut.xota.xmpnp.nsg13_lv_nmos[igidl] - @n.xs.xdut.xota.xmpnp.nsg13_lv_nmos[igisl]
* the preset switches from h to href (off after the preset)
let frp = v(xs.xdut.xota.hp) gt v(xs.xdut.xota.href)
let irp = frp*(-@n.xs.xdut.xota.xmrnp.nsg13_lv_nmos[ids] + @n.xs.xdut.xota.xmrnp.nsg13_lv_nmos[ijd] - @n.xs.xdut.xota.xmrnp.nsg13_lv_nmos[igidl]) + (1-frp)*(@n.xs.xdut.xota.xmrnp.nsg13_lv_nmos[ids] + @n.xs.xdut.xota.xmrnp.nsg13_lv_nmos[ijs] - @n.xs.xdut.xota.xmrnp.nsg13_lv_nmos[igisl])
let irp = irp + (1-frp)*(@n.xs.xdut.xota.xmrpp.nsg13_lv_pmos[ids] - @n.xs.xdut.xota.xmrpp.nsg13_lv_pmos[ijd] + @n.xs.xdut.xota.xmrpp.nsg13_lv_pmos[igidl]) + frp*(-@n.xs.xdut.xota.xmrpp.nsg13_lv_pmos[ids] - @n.xs.xdut.xota.xmrpp.nsg13_lv_pmos[ijs] - @n.xs.xdut.xota.xmrpp.nsg13_lv_pmos[igisl])
let iwp = iwp + irp
* the balance NMOS on h (source and drain there: junctions, gate overlaps
* and channel tunnelling)
let iwp = iwp + @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[ijd] + @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[ijs] + @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[igd] + @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[igs] + @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[igcs] + @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[igcd] - @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[igidl] - @n.xs.xdut.xota.xmdp.nsg13_lv_nmos[igisl]
let iqp = iup + ilp + iwp
meas tran qnet_p integ iqp from=26u to=30u
meas tran qlk_p integ iwp from=26u to=30u
meas tran g_p find @n.xs.xdut.xota.xmgbp.nsg13_hv_nmos[gm] at=28.95u
meas tran qp_min min v(xs.xdut.xota.qp) from=26u to=30u
meas tran qp_max max v(xs.xdut.xota.qp) from=26u to=30u
meas tran iup_max max iup from=26u to=30u
meas tran ilp_min min ilp from=26u to=30u
meas tran qp_read find v(xs.xdut.xota.qp) at=28.95u
meas tran hp_read find v(xs.xdut.xota.hp) at=28.95u
let qfg_dist_p_mv = 1000*qnet_p/(g_p*4u)
let qfg_qnet_p_ac = 1e18*qnet_p
let qfg_leak_p_ac = 1e18*qlk_p
let g_restore_p_ns = 1e9*g_p
let qp_min_v = qp_min
let qp_max_v = qp_max
let qp_read_v = qp_read
let hp_read_v = hp_read
let i_pushp_peak_pa = 1e12*iup_max
let i_pullp_peak_pa = -1e12*ilp_min
echo "qfg_qnet_p_ac = $&qfg_qnet_p_ac"
echo "qfg_leak_p_ac = $&qfg_leak_p_ac"
echo "g_restore_p_ns = $&g_restore_p_ns"
echo "qfg_dist_p_mv = $&qfg_dist_p_mv"
echo "qp_min_v = $&qp_min_v"
echo "qp_max_v = $&qp_max_v"
echo "qp_read_v = $&qp_read_v"
echo "hp_read_v = $&hp_read_v"
echo "i_pushp_peak_pa = $&i_pushp_peak_pa"
echo "i_pullp_peak_pa = $&i_pullp_peak_pa"
* side n: net conduction current into the island qn + hn: the push
* (PMOS) and the pull (the follower's NMOS, gate and drain on h), the preset
* switches from h to href,
* and the q-h switches' junctions and GIDL (their channel currents stay
* inside the island). The model
* reports ids, junction and GIDL currents in its own frame, which swaps
* drain and source when a terminal passes the other.
let fun = v(xs.xdut.xota.hn) lt v(vdd)
let fln = v(xs.xdut.xota.hn) gt v(xs.xdut.xota.tn)
let iun = fun*(@n.xs.xdut.xota.xmpun.nsg13_hv_pmos[ids] - @n.xs.xdut.xota.xmpun.nsg13_hv_pmos[ijd] + @n.xs.xdut.xota.xmpun.nsg13_hv_pmos[igidl]) + (1-fun)*(-@n.xs.xdut.xota.xmpun.nsg13_hv_pmos[ids] - @n.xs.xdut.xota.xmpun.nsg13_hv_pmos[ijs] - @n.xs.xdut.xota.xmpun.nsg13_hv_pmos[igisl])
let iln = fln*(-@n.xs.xdut.xota.xmgbn.nsg13_hv_nmos[ids] + @n.xs.xdut.xota.xmgbn.nsg13_hv_nmos[ijd] - @n.xs.xdut.xota.xmgbn.nsg13_hv_nmos[igidl]) + (1-fln)*(@n.xs.xdut.xota.xmgbn.nsg13_hv_nmos[ids] + @n.xs.xdut.xota.xmgbn.nsg13_hv_nmos[ijs] - @n.xs.xdut.xota.xmgbn.nsg13_hv_nmos[igisl])
let iwn = -@n.xs.xdut.xota.xmswn.nsg13_lv_pmos[ijd] - @n.xs.xdut.xota.xmswn.nsg13_lv_pmos[ijs] + @n.xs.xdut.xota.xmswn.nsg13_lv_pmos[igidl] + @n.xs.xdut.xota.xmswn.nsg13_lv_pmos[igisl]
let iwn = iwn - @n.xs.xdut.xota.xmppn.nsg13_lv_pmos[ijd] - @n.xs.xdut.xota.xmppn.nsg13_lv_pmos[ijs] + @n.xs.xdut.xota.xmppn.nsg13_lv_pmos[igidl] + @n.xs.xdut.xota.xmppn.nsg13_lv_pmos[igisl] + @n.xs.xdut.xota.xmpnn.nsg13_lv_nmos[ijd] + @n.xs.xdut.xota.xmpnn.nsg13_lv_nmos[ijs] - @n.xs.xdut.xota.xmpnn.nsg13_lv_nmos[igidl] - @n.xs.xdut.xota.xmpnn.nsg13_lv_nmos[igisl]
* the preset switches from h to href (off after the preset)
let frn = v(xs.xdut.xota.hn) gt v(xs.xdut.xota.href)
let irn = frn*(-@n.xs.xdut.xota.xmrnn.nsg13_lv_nmos[ids] + @n.xs.xdut.xota.xmrnn.nsg13_lv_nmos[ijd] - @n.xs.xdut.xota.xmrnn.nsg13_lv_nmos[igidl]) + (1-frn)*(@n.xs.xdut.xota.xmrnn.nsg13_lv_nmos[ids] + @n.xs.xdut.xota.xmrnn.nsg13_lv_nmos[ijs] - @n.xs.xdut.xota.xmrnn.nsg13_lv_nmos[igisl])
let irn = irn + (1-frn)*(@n.xs.xdut.xota.xmrpn.nsg13_lv_pmos[ids] - @n.xs.xdut.xota.xmrpn.nsg13_lv_pmos[ijd] + @n.xs.xdut.xota.xmrpn.nsg13_lv_pmos[igidl]) + frn*(-@n.xs.xdut.xota.xmrpn.nsg13_lv_pmos[ids] - @n.xs.xdut.xota.xmrpn.nsg13_lv_pmos[ijs] - @n.xs.xdut.xota.xmrpn.nsg13_lv_pmos[igisl])
let iwn = iwn + irn
* the balance NMOS on h (source and drain there: junctions, gate overlaps
* and channel tunnelling)
let iwn = iwn + @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[ijd] + @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[ijs] + @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[igd] + @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[igs] + @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[igcs] + @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[igcd] - @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[igidl] - @n.xs.xdut.xota.xmdn.nsg13_lv_nmos[igisl]
let iqn = iun + iln + iwn
meas tran qnet_n integ iqn from=26u to=30u
meas tran qlk_n integ iwn from=26u to=30u
meas tran g_n find @n.xs.xdut.xota.xmgbn.nsg13_hv_nmos[gm] at=28.95u
meas tran qn_min min v(xs.xdut.xota.qn) from=26u to=30u
meas tran qn_max max v(xs.xdut.xota.qn) from=26u to=30u
meas tran iun_max max iun from=26u to=30u
meas tran iln_min min iln from=26u to=30u
meas tran qn_read find v(xs.xdut.xota.qn) at=28.95u
meas tran hn_read find v(xs.xdut.xota.hn) at=28.95u
let qfg_dist_n_mv = 1000*qnet_n/(g_n*4u)
let qfg_qnet_n_ac = 1e18*qnet_n
let qfg_leak_n_ac = 1e18*qlk_n
let g_restore_n_ns = 1e9*g_n
let qn_min_v = qn_min
let qn_max_v = qn_max
let qn_read_v = qn_read
let hn_read_v = hn_read
let i_pushn_peak_pa = 1e12*iun_max
let i_pulln_peak_pa = -1e12*iln_min
echo "qfg_qnet_n_ac = $&qfg_qnet_n_ac"
echo "qfg_leak_n_ac = $&qfg_leak_n_ac"
echo "g_restore_n_ns = $&g_restore_n_ns"
echo "qfg_dist_n_mv = $&qfg_dist_n_mv"
echo "qn_min_v = $&qn_min_v"
echo "qn_max_v = $&qn_max_v"
echo "qn_read_v = $&qn_read_v"
echo "hn_read_v = $&hn_read_v"
echo "i_pushn_peak_pa = $&i_pushn_peak_pa"
echo "i_pulln_peak_pa = $&i_pulln_peak_pa"
let qfg_dist_mv = qfg_dist_p_mv
if abs(qfg_dist_n_mv) > abs(qfg_dist_p_mv)
  let qfg_dist_mv = qfg_dist_n_mv
end
echo "qfg_dist_mv = $&qfg_dist_mv"

* waveform for the datasheet: the differential output and its distance
* from the final value from the sampling phase of period 6 (positive) to
* its read, on a 5 ns grid, in a plot of its own
set tranplot = $curplot
setplot new
let time = 12u + 5n*vector(600)
let vod = interpolate({$tranplot}.vod)
let err_mv = 1000*(vod - {$tranplot}.final_pos)
set wr_singlescale
wrdata settle_wave.txt vod err_mv
.endc
.end
