Jamsa selftest: sequencer, comparator and stage judge three test levels
*----------------------------------------------------------------------
* selftest.sp  Self-test verdicts for 0.50, 0.44 and 0.56 V test outputs
*----------------------------------------------------------------------
* Needs build/rtl/bist_seq.vvp (`make rtl`). One Icarus engine serves one
* instance for one transient, so the three runs follow each other in one
* transient, one sequencer reset apart; the test levels change while the
* sequencer is held in reset (tst_en low, Ct on vcm).
.include cells/jamsa.spice
.include benches/parts/drivers.spice
.include benches/parts/clocks.spice
.include benches/parts/sarload.spice
.include benches/parts/seq.spice
.include benches/parts/testbench.spice
.options method=gear reltol=1e-4
.csparam half={vdd/2}                                     ; logic threshold for done, pass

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
* sequencer: rst_n after por, again before runs 2 and 3; start high
*----------------------------------------------------------------------
* ph2 rises at 1 us + 2k us. Run 1: wait 3..17 us, arm 19, injections in
* the ph2 of 21 and 25 us, verdict at 27 us. Runs 2 and 3: 26 us later each.
VRST   srst  0     pwl(0 0 2.6u 0 2.602u {vdd} 27.2u {vdd} 27.202u 0
+                      28.2u 0 28.202u {vdd} 53.2u {vdd} 53.202u 0
+                      54.2u 0 54.202u {vdd})
VSTA   sstart 0    pwl(0 0 100n {vdd})

*----------------------------------------------------------------------
* test levels (tstp - tstn = 0.50, 0.44, 0.56 V) and thresholds
*----------------------------------------------------------------------
.param d1=0.50 d2=0.44 d3=0.56
VTP    stp   0     pwl(0 {vcm+d1/2} 27.6u {vcm+d1/2} 27.602u {vcm+d2/2}
+                      53.6u {vcm+d2/2} 53.602u {vcm+d3/2})
VTN    stn   0     pwl(0 {vcm-d1/2} 27.6u {vcm-d1/2} 27.602u {vcm-d2/2}
+                      53.6u {vcm-d2/2} 53.602u {vcm-d3/2})
VTLP   sthlp 0     {vcm+0.225}
VTLN   sthln 0     {vcm-0.225}
VTHP   sthhp 0     {vcm+0.275}
VTHN   sthhn 0     {vcm-0.275}

Xs     vdd vcm spor srst sstart stp stn sthlp sthln sthhp sthhn
+      voutp voutn tst_en done pass testbench

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* test output 5 ns before the end of the first injection's hold phase;
* done and pass 0.1 us after each verdict, before the next reset; QFG
* charge (gate less load node) at the ends of ph1 in periods 6 and 8
.control
set num_threads=1
save v(voutp) v(voutn) v(done) v(pass) v(xs.xdut.xota.qp) v(xs.xdut.xota.x)
tran 1n 79.2u 0 2n
let vod = v(voutp) - v(voutn)
meas tran to1 find vod at=21.965u
meas tran to2 find vod at=47.965u
meas tran to3 find vod at=73.965u
meas tran dn1 find v(done) at=27.1u
meas tran ps1 find v(pass) at=27.1u
meas tran dn2 find v(done) at=53.1u
meas tran ps2 find v(pass) at=53.1u
meas tran dn3 find v(done) at=79.1u
meas tran ps3 find v(pass) at=79.1u
let vq = v(xs.xdut.xota.qp) - v(xs.xdut.xota.x)
meas tran qa find vq at=12.95u
meas tran qb find vq at=16.95u
let test_out_050_mv = 1000*to1
let test_out_044_mv = 1000*to2
let test_out_056_mv = 1000*to3
let test_out_050_sign = (to1 gt 0) - (to1 lt 0)
let test_out_044_sign = (to2 gt 0) - (to2 lt 0)
let test_out_056_sign = (to3 gt 0) - (to3 lt 0)
let done_050 = dn1 gt half
let pass_050 = ps1 gt half
let done_044 = dn2 gt half
let pass_044 = ps2 gt half
let done_056 = dn3 gt half
let pass_056 = ps3 gt half
let healthy_pass = done_050*pass_050
let outside_fail = done_044*(1 - pass_044)*done_056*(1 - pass_056)
let qfg_drift_uv = 1e6*(qb - qa)/2
echo "healthy_pass = $&healthy_pass"
echo "outside_fail = $&outside_fail"
echo "test_out_050_mv = $&test_out_050_mv"
echo "test_out_050_sign = $&test_out_050_sign"
echo "test_out_044_mv = $&test_out_044_mv"
echo "test_out_044_sign = $&test_out_044_sign"
echo "test_out_056_mv = $&test_out_056_mv"
echo "test_out_056_sign = $&test_out_056_sign"
echo "pass_050 = $&pass_050"
echo "done_050 = $&done_050"
echo "pass_044 = $&pass_044"
echo "done_044 = $&done_044"
echo "pass_056 = $&pass_056"
echo "done_056 = $&done_056"
echo "qfg_drift_uv_per_period = $&qfg_drift_uv"
.endc
.end
