Jamsa selftest_flip: test levels where the verdict flips, both thresholds
*----------------------------------------------------------------------
* selftest_flip.sp  Flip levels of the self-test verdict by bisection
*----------------------------------------------------------------------
* The stage and comparator in self-test with bench controls (testfix):
* tst_en rises at 19 us and smp falls at 21 us as in the sequencer's
* first run; from then on every hold phase is judged, against the low
* threshold in the periods whose ph2 rises at 21, 25 .. 45 us and the
* high one at 23, 27 .. 43 us. The transient stops 0.3 us into each ph1,
* reads the comparator's last decision and the test output 5 ns before
* that hold phase ended, and sets the test level of the period just
* begun (Ct samples it at the end of ph1). The search runs on the test
* output, since the stage's output moves over the run (QFG drift) and
* with the previous period's level: each threshold keeps a bracket of
* test outputs, the largest judged below and the smallest judged above,
* starting at +-8 mV; the next level moves that threshold's last level
* by the distance from its last output to the bracket's middle over the
* calibration gain g0, less that threshold's drift: the sum of its
* misses so far (the output moves about 2 mV per judgment with the
* levels alternating). 1 calibration and 6 steps for the low threshold,
* 6 for the high one.
.include cells/jamsa.spice
.include benches/parts/drivers.spice
.include benches/parts/clocks.spice
.include benches/parts/sarload.spice
.include benches/parts/testbench.spice
.options method=gear reltol=1e-4
.csparam half={vdd/2} cvcm={vcm}                          ; logic threshold, vcm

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
* controls, 5 ns after the ph2 rises as from the sequencer
*----------------------------------------------------------------------
VTE    sten  0     pwl(0 0 19.005u 0 19.007u {vdd})
VSM    ssmp  0     pwl(0 {vdd} 21.005u {vdd} 21.007u 0)
VEN    sen   0     pwl(0 0 21.005u 0 21.007u {vdd})
VSEL   ssel  0     pulse(0 {vdd} 23.005u 2n 2n 1.996u 4u)

*----------------------------------------------------------------------
* test level (set by the control loop) and thresholds
*----------------------------------------------------------------------
VTP    stp   0     dc {vcm+0.225}
VTN    stn   0     dc {vcm-0.225}
VTLP   sthlp 0     {vcm+0.225}
VTLN   sthln 0     {vcm-0.225}
VTHP   sthhp 0     {vcm+0.275}
VTHN   sthhn 0     {vcm-0.275}

Xs     vdd vcm spor sten ssel ssmp sen stp stn sthlp sthln sthhp sthhn
+      voutp voutn cq testfix

*----------------------------------------------------------------------
* bisection
*----------------------------------------------------------------------
.control
set num_threads=1
save v(voutp) v(voutn) v(cq)
let thr_lo = 0.45
let thr_hi = 0.55
let span = 0.008
let tnext = 22.3u
stop when time > $&tnext
tran 1n 46.4u 0 2n
* calibration: the low judgment at 0.45 V, read at 22.3 us
let vod = v(voutp) - v(voutn)
meas tran v0 find vod at=21.965u
let qv = v(cq)
let q = qv[length(qv)-1] gt half
let g0 = v0/thr_lo
let out_lo = v0
let last_lo = thr_lo
let aim_lo = v0
let drift_lo = 0
let drift_hi = 0
let lo_a = thr_lo - span
let lo_b = thr_lo + span
let hi_a = thr_hi - span
let hi_b = thr_hi + span
let inconsistent = 0
if q
  if v0 lt lo_b
    let lo_b = v0
  end
else
  if v0 gt lo_a
    let lo_a = v0
  end
end
let aim_hi = (hi_a + hi_b)/2
let d = aim_hi/g0
let last_hi = d
let vp = cvcm + d/2
let vn = cvcm - d/2
alter vtp dc = $&vp
alter vtn dc = $&vn
let j = 1
while j le 12
  delete all
  let tnext = 22.3u + 2u*j
  stop when time > $&tnext
  resume
  let qv = v(cq)
  let q = qv[length(qv)-1] gt half
  let vod = v(voutp) - v(voutn)
  let tread = tnext - 0.335u
  meas tran vr find vod at=$&tread
  if j % 2 eq 1
*   high judgment ended: its bracket and drift; the low level next
    let out_hi = vr
    let drift_hi = drift_hi + vr - aim_hi
    if q
      if vr lt hi_a
        let inconsistent = inconsistent + 1
      end
      if vr lt hi_b
        let hi_b = vr
      end
    else
      if vr gt hi_b
        let inconsistent = inconsistent + 1
      end
      if vr gt hi_a
        let hi_a = vr
      end
    end
    let aim_lo = (lo_a + lo_b)/2
    let d = last_lo + (aim_lo - out_lo - drift_lo)/g0
    let last_lo = d
  else
    let out_lo = vr
    let drift_lo = drift_lo + vr - aim_lo
    if q
      if vr lt lo_a
        let inconsistent = inconsistent + 1
      end
      if vr lt lo_b
        let lo_b = vr
      end
    else
      if vr gt lo_b
        let inconsistent = inconsistent + 1
      end
      if vr gt lo_a
        let lo_a = vr
      end
    end
    let aim_hi = (hi_a + hi_b)/2
    let d = last_hi + (aim_hi - out_hi - drift_hi)/g0
    let last_hi = d
  end
  let vp = cvcm + d/2
  let vn = cvcm - d/2
  alter vtp dc = $&vp
  alter vtn dc = $&vn
  let j = j + 1
end
* flips: the middle of each bracket of test outputs; the test level
* there from the last judgment
let lo_out_dist_mv = 1000*((lo_a + lo_b)/2 - thr_lo)
let hi_out_dist_mv = 1000*((hi_a + hi_b)/2 - thr_hi)
let lo_level_mv = 1000*(last_lo + ((lo_a + lo_b)/2 - out_lo - drift_lo)/g0)
let hi_level_mv = 1000*(last_hi + ((hi_a + hi_b)/2 - out_hi - drift_hi)/g0)
let lo_level_dist_mv = lo_level_mv - 1000*thr_lo
let hi_level_dist_mv = hi_level_mv - 1000*thr_hi
let lo_width_mv = 1000*(lo_b - lo_a)
let hi_width_mv = 1000*(hi_b - hi_a)
let in_range = (lo_a gt thr_lo - span)*(lo_b lt thr_lo + span)*(hi_a gt thr_hi - span)*(hi_b lt thr_hi + span)*(inconsistent eq 0)
let test_gain = g0
echo "flip_lo_out_dist_mv = $&lo_out_dist_mv"
echo "flip_hi_out_dist_mv = $&hi_out_dist_mv"
echo "flip_lo_width_mv = $&lo_width_mv"
echo "flip_hi_width_mv = $&hi_width_mv"
echo "flip_lo_level_mv = $&lo_level_mv"
echo "flip_hi_level_mv = $&hi_level_mv"
echo "flip_lo_level_dist_mv = $&lo_level_dist_mv"
echo "flip_hi_level_dist_mv = $&hi_level_dist_mv"
echo "flip_inconsistent = $&inconsistent"
echo "flip_in_range = $&in_range"
echo "test_gain = $&test_gain"
.endc
.end
