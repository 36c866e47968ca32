Jamsa settle: settling error 800 ns into the hold phase with supply ripple
*----------------------------------------------------------------------
* settle.sp  Step settling beside 1.1 MHz supply ripple
*----------------------------------------------------------------------
.include cells/jamsa.spice
.include benches/parts/drivers.spice
.include benches/parts/clocks.spice
.include benches/parts/sarload.spice
.include benches/parts/stagebench.spice
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* stage with ripple (s)
*----------------------------------------------------------------------
* 10 mV peak 1.1 MHz in series with the supply: 2.2 ripple cycles a
* period, so five reads see five ripple phases
VSUP   vsrc  0     pwl(0 0 100n {vdd})
VRIP   vrip  vsrc  sin(0 10m 1.1meg)
RSUP   vrip  vdd   1
CDEC   vdd   0     100p      ; on-chip supply decoupling: 1 Ohm x 100 pF = 0.1 ns, ripple passes whole
VREF   vref  0     {vcm}
XRREF  vref  vcm   0     rppd w=2u l=3.8u b=0
XCREF  vcm   0     cap_cmim w=80u l=80u
VPOR   spor  0     pwl(0 0 1n {vdd} 2.5u {vdd} 2.502u 0)

* input 0 in the lead-in, 0.4 V differential sampled from period 6 on
VINP   sinp  0     pwl(0 {vcm} 11.95u {vcm} 11.952u {vcm+0.2})
VINN   sinn  0     pwl(0 {vcm} 11.95u {vcm} 11.952u {vcm-0.2})
Xs     vdd vcm sinp sinn spor voutp voutn stagebench

*----------------------------------------------------------------------
* reference stage (r): no ripple, period 6 held for 10 us
*----------------------------------------------------------------------
VSUPR  vsrcr 0     pwl(0 0 100n {vdd})
RSUPR  vsrcr vddr  1
CDECR  vddr  0     100p      ; on-chip supply decoupling: 1 Ohm x 100 pF = 0.1 ns, ripple passes whole
VREFR  vrefr 0     {vcm}
XRREFR vrefr vcmr  0     rppd w=2u l=3.8u b=0
XCREFR vcmr  0     cap_cmim w=80u l=80u
Xr     vddr vcmr sinp sinn spor routp routn stagebench thold=13.5u

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* reads 800 ns after ph2 rises in periods 6 to 10; final value 5 ns
* before the end of the 10 us hold; output devices' Vds - Vdsat at each read
.control
set num_threads=1
save v(voutp) v(voutn) v(routp) v(routn) v(xs.xdut.xota.qp) v(xs.xdut.xota.x)
+    v(xs.xdut.xota.qn) v(xs.xdut.xota.y)
+    @n.xs.xdut.xota.xm5.nsg13_lv_pmos[vsat] @n.xs.xdut.xota.xm8.nsg13_lv_pmos[vsat]
+    @n.xs.xdut.xota.xmqp.nsg13_lv_nmos[vsat] @n.xs.xdut.xota.xmqn.nsg13_lv_nmos[vsat]
tran 1n 23.5u 0 2n

let vod  = v(voutp) - v(voutn)
let rod  = v(routp) - v(routn)
meas tran final find rod at=23.495u
let final_v = final
echo "final_v = $&final_v"

let err_mv   = 0
let m_p_hi   = 1e3
let m_p_lo   = 1e3
let m_n_hi   = 1e3
let m_n_lo   = 1e3
let errs = vector(5)
let k = 0
foreach tread 13.8u 15.8u 17.8u 19.8u 21.8u
  meas tran vread find vod at=$tread
  meas tran mp5 find @n.xs.xdut.xota.xm5.nsg13_lv_pmos[vsat] at=$tread
  meas tran mp8 find @n.xs.xdut.xota.xm8.nsg13_lv_pmos[vsat] at=$tread
  meas tran mqp find @n.xs.xdut.xota.xmqp.nsg13_lv_nmos[vsat] at=$tread
  meas tran mqn find @n.xs.xdut.xota.xmqn.nsg13_lv_nmos[vsat] at=$tread
  let e = 1000*abs(vread - final)
  let errs[k] = e
  let k = k + 1
  if e > err_mv
    let err_mv = e
  end
  let m_p_hi = min(m_p_hi, 1000*mp5)
  let m_n_hi = min(m_n_hi, 1000*mqp)
  let m_p_lo = min(m_p_lo, 1000*mp8)
  let m_n_lo = min(m_n_lo, 1000*mqn)
end
echo "err_reads_mv = $&errs"
echo "err_mv = $&err_mv"
echo "margin_pmos_outp_mv = $&m_p_hi"
echo "margin_nmos_outp_mv = $&m_n_hi"
echo "margin_pmos_outn_mv = $&m_p_lo"
echo "margin_nmos_outn_mv = $&m_n_lo"

* QFG drift per period, ends of ph1 in periods 7 and 9
let dqp = v(xs.xdut.xota.qp) - v(xs.xdut.xota.x)
let dqn = v(xs.xdut.xota.qn) - v(xs.xdut.xota.y)
meas tran qpa find dqp at=14.95u
meas tran qpb find dqp at=18.95u
meas tran qna find dqn at=14.95u
meas tran qnb find dqn at=18.95u
let qfg_drift_p_uv = 1e6*(qpb - qpa)/2
let qfg_drift_n_uv = 1e6*(qnb - qna)/2
echo "qfg_drift_p_uv_per_period = $&qfg_drift_p_uv"
echo "qfg_drift_n_uv_per_period = $&qfg_drift_n_uv"
.endc
.end
