Jamsa steady_alt: 20 full-scale periods of alternating sign from the preset
*----------------------------------------------------------------------
* steady_alt.sp  Gain, common mode and QFG charge after 20 periods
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
VSUP   vsrc  0     pwl(0 0 100n {vdd})
RSUP   vsrc  vdd   1
CDEC   vdd   0     100p      ; on-chip supply decoupling
VREF   vref  0     {vcm}
XRREF  vref  vcm   0     rppd w=2u l=3.8u b=0            ; 500 Ohm filtered reference
XCREF  vcm   0     cap_cmim w=80u l=80u                   ; 10 pF
VPOR   spor  0     pwl(0 0 1n {vdd} 2.4u {vdd} 2.402u 0)
* inputs: +0.4 V sampled in even periods, -0.4 V in odd ones (changed in ph2)
VINP   sinp  0     pulse({vcm+0.2} {vcm-0.2} 1.5u 2n 2n 1.996u 4u)
VINN   sinn  0     pulse({vcm-0.2} {vcm+0.2} 1.5u 2n 2n 1.996u 4u)
Xs     vdd vcm sinp sinn spor voutp voutn stagebench

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* reads 5 ns before the end of the hold phases of periods 17 to 21; gain
* of each read (differential output over the differential input, 0.4 V);
* common-mode error at each read; least Vds - Vdsat of the six output
* devices at the reads; QFG charge over period 21 (42 to 44 us)
.control
set num_threads=1
save v(voutp) v(voutn) v(vcm) v(vdd)
save v(xs.xdut.cmfb) v(xs.xdut.xota.ncm) v(xs.xdut.ib) v(xs.xdut.vbcm) v(xs.xdut.xota.href)
save @n.xs.xdut.xota.xm5.nsg13_lv_pmos[vsat] @n.xs.xdut.xota.xm8.nsg13_lv_pmos[vsat]
save @n.xs.xdut.xota.xmqp.nsg13_hv_nmos[vsat] @n.xs.xdut.xota.xmqn.nsg13_hv_nmos[vsat]
save @n.xs.xdut.xota.xmcp.nsg13_hv_nmos[vsat] @n.xs.xdut.xota.xmcn.nsg13_hv_nmos[vsat]
save @n.xs.xdut.xota.xmqp.nsg13_hv_nmos[ids] @n.xs.xdut.xota.xmcp.nsg13_hv_nmos[ids]
save @n.xs.xdut.xota.xm5.nsg13_lv_pmos[ids]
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
* steps of at most 10 ns: each figure within a tenth of its margin of a 2 ns run
tran 10n 44u 0 10n
let vod = v(voutp) - v(voutn)
let vocm = 1000*((v(voutp) + v(voutn))/2 - v(vcm))
let gain_worst = 2
let gain_min = 10
let gain_max = 0
let cm_err_mv = 0
let out_margin_mv = 1e3
foreach k 17 18 19 20 21
  let tr = 2e-6*$k + 1.965e-6
  let sg = 1 - 2*($k - 2*floor($k/2))
  meas tran vr find vod at=$&tr
  meas tran cr find vocm at=$&tr
  let gk = sg*vr/0.4
  let gain_min = min(gain_min, gk)
  let gain_max = max(gain_max, gk)
  if abs(gk - 2) > abs(gain_worst - 2)
    let gain_worst = gk
  end
  if abs(cr) > abs(cm_err_mv)
    let cm_err_mv = cr
  end
let m = 1e3*@n.xs.xdut.xota.xm5.nsg13_lv_pmos[vsat]
meas tran mm5 find m at=$&tr
let m = 1e3*@n.xs.xdut.xota.xm8.nsg13_lv_pmos[vsat]
meas tran mm8 find m at=$&tr
let m = 1e3*@n.xs.xdut.xota.xmqp.nsg13_hv_nmos[vsat]
meas tran mqp find m at=$&tr
let m = 1e3*@n.xs.xdut.xota.xmqn.nsg13_hv_nmos[vsat]
meas tran mqn find m at=$&tr
let m = 1e3*@n.xs.xdut.xota.xmcp.nsg13_hv_nmos[vsat]
meas tran mcp find m at=$&tr
let m = 1e3*@n.xs.xdut.xota.xmcn.nsg13_hv_nmos[vsat]
meas tran mcn find m at=$&tr
let out_margin_mv = min(out_margin_mv, min(min(mm5, mm8), min(min(mqp, mqn), min(mcp, mcn))))
end
echo "gain = $&gain_worst"
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
echo "cm_err_mv = $&cm_err_mv"
echo "out_margin_mv = $&out_margin_mv"
meas tran ncm_read find v(xs.xdut.xota.ncm) at=43.965u
meas tran cmfb_read find v(xs.xdut.cmfb) at=43.965u
meas tran ib_read find v(xs.xdut.ib) at=43.965u
meas tran vbcm_read find v(xs.xdut.vbcm) at=43.965u
meas tran iq_read find @n.xs.xdut.xota.xmqp.nsg13_hv_nmos[ids] at=43.965u
meas tran ic_read find @n.xs.xdut.xota.xmcp.nsg13_hv_nmos[ids] at=43.965u
meas tran ip_read find @n.xs.xdut.xota.xm5.nsg13_lv_pmos[ids] at=43.965u
let i_qfg_sink_na = 1e9*iq_read
let i_cm_sink_na = 1e9*ic_read
let i_pmos_na = 1e9*ip_read
echo "i_qfg_sink_na = $&i_qfg_sink_na"
echo "i_cm_sink_na = $&i_cm_sink_na"
echo "i_pmos_na = $&i_pmos_na"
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
meas tran qnet_p integ iqp from=42u to=44u
meas tran qlk_p integ iwp from=42u to=44u
meas tran g_p find @n.xs.xdut.xota.xmgbp.nsg13_hv_nmos[gm] at=42.95u
meas tran qp_min min v(xs.xdut.xota.qp) from=42u to=44u
meas tran qp_max max v(xs.xdut.xota.qp) from=42u to=44u
meas tran iup_max max iup from=42u to=44u
meas tran ilp_min min ilp from=42u to=44u
meas tran qp_read find v(xs.xdut.xota.qp) at=42.95u
meas tran hp_read find v(xs.xdut.xota.hp) at=42.95u
let qfg_dist_p_mv = 1000*qnet_p/(g_p*2u)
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
meas tran qnet_n integ iqn from=42u to=44u
meas tran qlk_n integ iwn from=42u to=44u
meas tran g_n find @n.xs.xdut.xota.xmgbn.nsg13_hv_nmos[gm] at=42.95u
meas tran qn_min min v(xs.xdut.xota.qn) from=42u to=44u
meas tran qn_max max v(xs.xdut.xota.qn) from=42u to=44u
meas tran iun_max max iun from=42u to=44u
meas tran iln_min min iln from=42u to=44u
meas tran qn_read find v(xs.xdut.xota.qn) at=42.95u
meas tran hn_read find v(xs.xdut.xota.hn) at=42.95u
let qfg_dist_n_mv = 1000*qnet_n/(g_n*2u)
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
.endc
.end
