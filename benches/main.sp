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
* inputs: +0.4 V sampled in periods 0 to 5, -0.4 V from period 6
*----------------------------------------------------------------------
VINP   sinp  0     pwl(0 {vcm+0.2} 12u {vcm+0.2} 12.002u {vcm-0.2})
VINN   sinn  0     pwl(0 {vcm-0.2} 12u {vcm-0.2} 12.002u {vcm+0.2})

Xs     vdd vcm sinp sinn spor voutp voutn stagebench

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* reads 5 ns before the end of the hold phases of periods 5 and 7; QFG
* charge (gate less load node) compared at the ends of ph1 in periods 5 and 7
.control
set num_threads=1
save v(voutp) v(voutn) v(vcm) v(xs.xdut.xota.qp) v(xs.xdut.xota.x)
tran 1n 16u 0 2n
let vod = v(voutp) - v(voutn)
meas tran vpos find vod at=11.965u
meas tran vneg find vod at=15.965u
meas tran cmpos find v(voutp) at=11.965u
meas tran cnpos find v(voutn) at=11.965u
meas tran vcmr find v(vcm) at=11.965u
let vq = v(xs.xdut.xota.qp) - v(xs.xdut.xota.x)
meas tran qa find vq at=10.95u
meas tran qb find vq at=14.95u
let gain = (vpos - vneg)/0.8
let vocm_err_mv = 1000*((cmpos + cnpos)/2 - vcmr)
let qfg_drift_uv = 1e6*(qb - qa)/2
echo "gain = $&gain"
echo "vout_pos = $&vpos"
echo "vout_neg = $&vneg"
echo "vocm_err_mv = $&vocm_err_mv"
echo "qfg_drift_uv_per_period = $&qfg_drift_uv"
.endc
.end
