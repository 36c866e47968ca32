Jamsa main: differential gain from +0.4 V and -0.4 V inputs
*----------------------------------------------------------------------
* main.sp  Stage gain on transistors at the hold-phase end
*----------------------------------------------------------------------
.include cells/jamsa.spice
.include benches/parts/drivers.spice
.include benches/parts/clocks.spice
.include benches/parts/sarload.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* supply, reference, power-on reset
*----------------------------------------------------------------------
VSUP   vsrc  0     pwl(0 0 100n {vdd})
RSUP   vsrc  vdd   1
VREF   vref  0     {vcm}
XRREF  vref  vcm   0     rppd w=2u l=3.8u b=0            ; 500 Ohm filtered reference
XCREF  vcm   0     cap_cmim w=80u l=80u                   ; 10 pF
VPOR   spor  0     pwl(0 0 1n {vdd} 2.5u {vdd} 2.502u 0)
XDPOR  spor  por   vdd   0     drv

*----------------------------------------------------------------------
* clocks and inputs
*----------------------------------------------------------------------
Xclk   ph1 ph1e ph2 trk trkb rst rstb vdd 0 clocks
VINP   sinp  0     pwl(0 {vcm+0.2} 12u {vcm+0.2} 12.002u {vcm-0.2})
VINN   sinn  0     pwl(0 {vcm-0.2} 12u {vcm-0.2} 12.002u {vcm+0.2})
XRINP  sinp  vinp  0     rppd w=1u l=7.7u b=0              ; 2 kOhm source
XRINN  sinn  vinn  0     rppd w=1u l=7.7u b=0

*----------------------------------------------------------------------
* self-test idle
*----------------------------------------------------------------------
VLOW   slow  0     0
XDTE   slow  tst_en vdd 0 drv
XDTS   slow  thr_sel vdd 0 drv
XDSM   slow  smp   vdd   0     drv
XDCK   slow  cmp_clk vdd 0 drv
XRT1   vcm   tstp  0     rppd w=1u l=7.7u b=0
XRT2   vcm   tstn  0     rppd w=1u l=7.7u b=0
XRT3   vcm   thlp  0     rppd w=1u l=7.7u b=0
XRT4   vcm   thln  0     rppd w=1u l=7.7u b=0
XRT5   vcm   thhp  0     rppd w=1u l=7.7u b=0
XRT6   vcm   thhn  0     rppd w=1u l=7.7u b=0

*----------------------------------------------------------------------
* stage and SAR load
*----------------------------------------------------------------------
Xdut   vinp vinn voutp voutn vcm ph1 ph1e ph2 por tst_en thr_sel smp
+      cmp_clk cmp_q tstp tstn thlp thln thhp thhn vdd 0 jamsa
Xsar   voutp voutn vcm trk trkb rst rstb vdd 0 sarload

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
.control
save v(voutp) v(voutn) v(vcm) v(xdut.xota.qp) v(xdut.xota.x) v(xdut.cmfb)
tran 1n 16u 0 2n
let vod = v(voutp) - v(voutn)
meas tran vpos find vod at=11.965u
meas tran vneg find vod at=15.965u
meas tran cmpos find v(voutp) at=11.965u
meas tran cnpos find v(voutn) at=11.965u
meas tran vcmr find v(vcm) at=11.965u
let vq = v(xdut.xota.qp) - v(xdut.xota.x)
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
