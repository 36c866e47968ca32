Jamsa power: mean supply power, clocks running, zero input
*----------------------------------------------------------------------
* power.sp  Quiescent supply power of the stage
*----------------------------------------------------------------------
.include cells/jamsa.spice
.include benches/parts/drivers.spice
.include benches/parts/clocks.spice
.include benches/parts/sarload.spice
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* supplies
*----------------------------------------------------------------------
* the stage draws through VAM alone; bench drivers and the SAR model
* sit on the same supply ahead of it
VSUP   vsrc  0     pwl(0 0 100n {vdd})
RSUP   vsrc  vdd   1
CDEC   vdd   0     100p      ; on-chip supply decoupling: 1 Ohm x 100 pF = 0.1 ns, ripple passes whole
VAM    vdd   vdut  0
VREF   vref  0     {vcm}
XRREF  vref  vcm   0     rppd w=2u l=3.8u b=0
XCREF  vcm   0     cap_cmim w=80u l=80u
VPOR   spor  0     pwl(0 0 1n {vdd} 2.5u {vdd} 2.502u 0)

*----------------------------------------------------------------------
* bench: clocks, por, zero input, self-test idle
*----------------------------------------------------------------------
Xclk   ph1 ph1e ph2 trk trkb rst rstb vdd 0 clocks
XDPOR  spor  por   vdd   0     drv
XRINP  vcm   vinp  0     rppd w=1u l=7.7u b=0
XRINN  vcm   vinn  0     rppd w=1u l=7.7u b=0
XDTE   0     tst_en vdd 0 drv
XDTS   0     thr_sel vdd 0 drv
XDSM   0     smp   vdd   0     drv
XDCK   0     cmp_clk vdd 0 drv
XRT1   vcm   tstp  0     rppd w=1u l=7.7u b=0
XRT2   vcm   tstn  0     rppd w=1u l=7.7u b=0
XRT3   vcm   thlp  0     rppd w=1u l=7.7u b=0
XRT4   vcm   thln  0     rppd w=1u l=7.7u b=0
XRT5   vcm   thhp  0     rppd w=1u l=7.7u b=0
XRT6   vcm   thhn  0     rppd w=1u l=7.7u b=0

Xdut   vinp vinn voutp voutn vcm ph1 ph1e ph2 por tst_en thr_sel smp
+      cmp_clk cmp_q tstp tstn thlp thln thhp thhn vdut 0 jamsa
Xsar   voutp voutn vcm trk trkb rst rstb vdd 0 sarload

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* ten whole periods after a lead-in of four from the preset release
.control
set num_threads=1
save i(vam) v(vdut) v(xdut.xota.qp) v(xdut.xota.x)
* steps of at most 10 ns: each figure within a tenth of its margin of a 2 ns run
tran 10n 34u 0 10n
let pin = i(vam)*v(vdut)
meas tran pavg avg pin from=14u to=34u
meas tran iavg avg i(vam) from=14u to=34u
let pq_uw = 1e6*pavg
let idd_ua = 1e6*iavg
echo "pq_uw = $&pq_uw"
echo "idd_ua = $&idd_ua"
let dq = v(xdut.xota.qp) - v(xdut.xota.x)
meas tran qa find dq at=14.95u
meas tran qb find dq at=32.95u
let qfg_drift_uv = 1e6*(qb - qa)/9
echo "qfg_drift_uv_per_period = $&qfg_drift_uv"
.endc
.end
