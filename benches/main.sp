Jamsa main: differential gain from +0.4 V and -0.4 V inputs
*----------------------------------------------------------------------
* main.sp  Stage gain on transistors at the hold-phase end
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
CDEC   vdd   0     100p      ; on-chip supply decoupling: 1 Ohm x 100 pF = 0.1 ns, ripple passes whole
VREF   vref  0     {vcm}
XRREF  vref  vcm   0     rppd w=2u l=3.8u b=0            ; 500 Ohm filtered reference
XCREF  vcm   0     cap_cmim w=80u l=80u                   ; 10 pF
VPOR   spor  0     pwl(0 0 1n {vdd} 2.5u {vdd} 2.502u 0)

*----------------------------------------------------------------------
* inputs: +0.4 V sampled in periods 0 to 19, -0.4 V from period 20
*----------------------------------------------------------------------
VINP   sinp  0     pwl(0 {vcm+0.2} 40u {vcm+0.2} 40.002u {vcm-0.2})
VINN   sinn  0     pwl(0 {vcm-0.2} 40u {vcm-0.2} 40.002u {vcm+0.2})

Xs     vdd vcm sinp sinn spor voutp voutn stagebench

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* reads 5 ns before the end of the hold phases of periods 19 and 21; net
* charge into each QFG island over period 21 (42 to 44 us), its projected
* distance to the fixed point, the gates' range and the peak currents on q.
* The lead-in of 20 periods lets the QFG restoring followers settle after
* the wake-up ends with the preset: each mirror gate returns on
* C n Ut / (It/2), some 7 us at slow; a read in period 7 gave +13.0 /
* +24.4 / +6.1 mV at tt / slow / fast (design notes, the followers'
* settling after the preset)
.control
set num_threads=1
save v(voutp) v(voutn) v(vcm) v(vdd)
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
meas tran vpos find vod at=39.965u
meas tran vneg find vod at=43.965u
meas tran cmpos find v(voutp) at=39.965u
meas tran cnpos find v(voutn) at=39.965u
meas tran vcmr find v(vcm) at=39.965u
let gain = (vpos - vneg)/0.8
let vocm_err_mv = 1000*((cmpos + cnpos)/2 - vcmr)
echo "gain = $&gain"
echo "vout_pos = $&vpos"
echo "vout_neg = $&vneg"
echo "vocm_err_mv = $&vocm_err_mv"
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
