Jamsa selftest: sequencer, comparator and stage judge three test levels
*----------------------------------------------------------------------
* selftest.sp  Self-test verdicts for 0.50, 0.44 and 0.56 V test outputs
*----------------------------------------------------------------------
* Needs build/rtl/bist_seq.vvp (`make rtl`). One Icarus engine serves one
* instance for one transient, so the three runs follow each other in one
* transient: the first after power-on reset, the wait and start, as in
* production; the next two rerun by lowering and raising start, which
* skips the wait after reset. The test levels change while the sequencer
* idles (tst_en low, Ct on vcm). Each check is a reference period (no
* test charge) and an injection: the test output is the step between
* their hold-phase ends, the stage's offset the reference's output.
.include cells/jamsa.spice
.include benches/parts/drivers.spice
.include benches/parts/clocks.spice
.include benches/parts/sarload.spice
.include benches/parts/seq.spice
.include benches/parts/testbench.spice
.options method=gear reltol=1e-4
* gmin 1e-15 (default 1e-12): at ss with bcs passives the run stopped with
* "timestep too small" 72 ns into the supply ramp (design notes, crossings on
* the circuit of notes 49 to 51); rshunt would put picoamps into the QFG islands
.options gmin=1e-15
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
* sequencer: rst_n after por; start high, low after each verdict
*----------------------------------------------------------------------
* ph2 rises at 1 us + 2k us. Run 1: wait 3..17 us, arm 19, references in
* the ph2 of 21 and 25 us, judged injections in the ph2 of 23 (low
* threshold) and 27 us (high), verdict at 29 us. start falls at 29.5 and
* 43.5 us (idle at 31 and 45), rises at 31.5 and 45.5 us: runs 2 and 3
* arm at 33 and 47 us, verdicts at 43 and 57 us.
VRST   srst  0     pwl(0 0 2.6u 0 2.602u {vdd})
VSTA   sstart 0    pwl(0 0 100n {vdd} 29.5u {vdd} 29.502u 0 31.5u 0 31.502u {vdd}
+                      43.5u {vdd} 43.502u 0 45.5u 0 45.502u {vdd})

*----------------------------------------------------------------------
* test levels (tstp - tstn = 0.50, 0.44, 0.56 V) and thresholds
*----------------------------------------------------------------------
.param d1=0.50 d2=0.44 d3=0.56
VTP    stp   0     pwl(0 {vcm+d1/2} 30u {vcm+d1/2} 30.002u {vcm+d2/2}
+                      44u {vcm+d2/2} 44.002u {vcm+d3/2})
VTN    stn   0     pwl(0 {vcm-d1/2} 30u {vcm-d1/2} 30.002u {vcm-d2/2}
+                      44u {vcm-d2/2} 44.002u {vcm-d3/2})
VTLP   sthlp 0     {vcm+0.225}
VTLN   sthln 0     {vcm-0.225}
VTHP   sthhp 0     {vcm+0.275}
VTHN   sthhn 0     {vcm-0.275}

Xs     vdd vcm spor srst sstart stp stn sthlp sthln sthhp sthhn
+      voutp voutn tst_en done pass testbench

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* test output: the step from each reference's hold-phase end to its
* injection's, 5 ns before each end; done and pass 0.1 us after each
* verdict, done again in each idle period (the rerun clears it); QFG
* charge (gate less load node) at the ends of ph1 in periods 6 and 8.
* healthy_pass and outside_fail hold the test levels to their verdicts;
* verdict_correct holds each verdict to the test outputs measured,
* whatever the stage's test gain; stage_offset is the mean of the six
* reference outputs.
* Phase edges, pwl corners and the logic's events are breakpoints, and
* every read is of a settled node: a 20 ns step limit serves. (xtrtol=7,
* the truncation control of the benches without code models, stopped
* the transient with a too small timestep.)
.control
set num_threads=1
save v(voutp) v(voutn) v(done) v(pass) v(xs.xdut.xota.qp) v(xs.xdut.xota.x)
tran 1n 57.2u 0 20n
let vod = v(voutp) - v(voutn)
meas tran r1l find vod at=21.965u
meas tran i1l find vod at=23.965u
meas tran r1h find vod at=25.965u
meas tran i1h find vod at=27.965u
meas tran r2l find vod at=35.965u
meas tran i2l find vod at=37.965u
meas tran r2h find vod at=39.965u
meas tran i2h find vod at=41.965u
meas tran r3l find vod at=49.965u
meas tran i3l find vod at=51.965u
meas tran r3h find vod at=53.965u
meas tran i3h find vod at=55.965u
let to1l = i1l - r1l
let to1h = i1h - r1h
let to2l = i2l - r2l
let to2h = i2h - r2h
let to3l = i3l - r3l
let to3h = i3h - r3h
meas tran dn1 find v(done) at=29.1u
meas tran ps1 find v(pass) at=29.1u
meas tran dn2 find v(done) at=43.1u
meas tran ps2 find v(pass) at=43.1u
meas tran dn3 find v(done) at=57.1u
meas tran ps3 find v(pass) at=57.1u
meas tran id2 find v(done) at=32.9u
meas tran id3 find v(done) at=46.9u
let vq = v(xs.xdut.xota.qp) - v(xs.xdut.xota.x)
meas tran qa find vq at=12.95u
meas tran qb find vq at=16.95u
let stage_offset_mv = 1000*(r1l + r1h + r2l + r2h + r3l + r3h)/6
let test_out_050_mv = 1000*(to1l + to1h)/2
let test_out_044_mv = 1000*(to2l + to2h)/2
let test_out_056_mv = 1000*(to3l + to3h)/2
let test_out_050_sign = (to1l gt 0) - (to1l lt 0)
let test_out_044_sign = (to2l gt 0) - (to2l lt 0)
let test_out_056_sign = (to3l gt 0) - (to3l lt 0)
let test_out_step_uv = 1e6*max(abs(to1h - to1l), max(abs(to2h - to2l), abs(to3h - to3l)))
let done_050 = dn1 gt half
let pass_050 = ps1 gt half
let done_044 = dn2 gt half
let pass_044 = ps2 gt half
let done_056 = dn3 gt half
let pass_056 = ps3 gt half
let rerun_clear = (id2 lt half)*(id3 lt half)
* the verdict each measured test output calls for: pass when the first
* injection's step is above 0.45 V and the second's below 0.55 V
let want_050 = (to1l gt 0.45)*(to1h lt 0.55)
let want_044 = (to2l gt 0.45)*(to2h lt 0.55)
let want_056 = (to3l gt 0.45)*(to3h lt 0.55)
let verdict_correct = done_050*done_044*done_056*(pass_050 eq want_050)*(pass_044 eq want_044)*(pass_056 eq want_056)
let m1 = min(abs(to1l - 0.45), abs(to1h - 0.55))
let m2 = min(abs(to2l - 0.45), abs(to2h - 0.55))
let m3 = min(abs(to3l - 0.45), abs(to3h - 0.55))
let verdict_margin_mv = 1000*min(m1, min(m2, m3))
let healthy_pass = done_050*pass_050
let outside_fail = done_044*(1 - pass_044)*done_056*(1 - pass_056)
let qfg_drift_uv = 1e6*(qb - qa)/2
echo "stage_offset_mv = $&stage_offset_mv"
echo "healthy_pass = $&healthy_pass"
echo "outside_fail = $&outside_fail"
echo "test_out_050_mv = $&test_out_050_mv"
echo "test_out_050_sign = $&test_out_050_sign"
echo "test_out_044_mv = $&test_out_044_mv"
echo "test_out_044_sign = $&test_out_044_sign"
echo "test_out_056_mv = $&test_out_056_mv"
echo "test_out_056_sign = $&test_out_056_sign"
echo "test_out_step_uv = $&test_out_step_uv"
echo "pass_050 = $&pass_050"
echo "done_050 = $&done_050"
echo "pass_044 = $&pass_044"
echo "done_044 = $&done_044"
echo "pass_056 = $&pass_056"
echo "done_056 = $&done_056"
echo "rerun_clear = $&rerun_clear"
echo "verdict_correct = $&verdict_correct"
echo "verdict_margin_mv = $&verdict_margin_mv"
echo "qfg_drift_uv_per_period = $&qfg_drift_uv"
.endc
.end
