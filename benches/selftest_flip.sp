Jamsa selftest_flip: test levels where the verdict flips, both thresholds
*----------------------------------------------------------------------
* selftest_flip.sp  Flip levels of the self-test verdict by bisection
*----------------------------------------------------------------------
* The stage and comparator in self-test with bench controls (testfix):
* tst_en rises at 19 us as in the sequencer's first run; from then on
* each judgment is a reference period and an injection, as from the
* sequencer: references in the ph2 of 21, 25 .. 73 us, judged injections
* in the ph2 of 23, 27 .. 75 us, against the low threshold up to 47 us
* and the high one from 51 us, so each threshold sees nearly equal levels
* in consecutive judgments, as in a run of the sequencer. The transient
* stops 0.3 us into the ph1 after each judged hold phase, reads the
* comparator's last decision and the test output (the step from the
* reference's hold-phase end to the injection's, each 5 ns before it
* ended), and sets the test level of the next judgment. The search runs
* on the test output, which moves with the previous judgment's level:
* each threshold keeps a bracket of test outputs, the largest judged
* below and the smallest judged above, starting at +-8 mV; the next level
* aims at the bracket's middle from the last judgment, through the secant
* gain of the last two (held within half and 1.5 times the first
* judgment's gain g0). 7 judgments for each threshold.
.include cells/jamsa.spice
.include benches/parts/drivers.spice
.include benches/parts/clocks.spice
.include benches/parts/sarload.spice
.include benches/parts/testbench.spice
.options method=gear reltol=1e-4 itl4=100 itl3=20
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
* controls, as from the sequencer
*----------------------------------------------------------------------
* smp rises at each reference's ph2 fall and falls 5 ns after the ph2
* rise that follows the judgment; en (cmp_clk = en and not ph2) covers
* the judged period, 5 ns after its ph2 rise to 5 ns after the next
VTE    sten  0     pwl(0 0 19.005u 0 19.007u {vdd})
VSM    ssmp  0     pulse(0 {vdd} 21.9705u 2n 2n 3.0325u 4u)
VEN    sen   0     pulse(0 {vdd} 23.005u 2n 2n 1.998u 4u)
VSEL   ssel  0     pwl(0 0 49.005u 0 49.007u {vdd})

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
* Phase edges and control edges are breakpoints, and every read is of a
* settled node or a latched decision. At slow, the comparator's events
* after a resumed transient stopped the run with "timestep too small" at
* 10, 15 and 20 ns step limits; 5 ns and 100 iterations a time point run.
.control
set num_threads=1
save v(voutp) v(voutn) v(cq)
let thr_lo = 0.45
let thr_hi = 0.55
let span = 0.008
let tnext = 24.3u
stop when time > $&tnext
tran 1n 76.4u 0 5n
let inconsistent = 0
let lo_a = thr_lo - span
let lo_b = thr_lo + span
let hi_a = thr_hi - span
let hi_b = thr_hi + span
let last = thr_lo
let has_prev = 0
let prev = 0
let prev_out = 0
let g0 = 0
let j = 0
while j le 13
  if j gt 0
    delete all
    let tnext = 24.3u + 4u*j
    stop when time > $&tnext
    resume
  end
  let qv = v(cq)
  let q = qv[length(qv)-1] gt half
  let vod = v(voutp) - v(voutn)
  let tread = tnext - 0.335u
  let rread = tnext - 2.335u
  meas tran vi find vod at=$&tread
  meas tran vz find vod at=$&rread
  let vr = vi - vz
  if j eq 0
    let g0 = vr/thr_lo
  end
* secant gain of this threshold's last two judgments
  let gs = g0
  if has_prev
    if abs(last - prev) gt 0.5m
      let gs = (vr - prev_out)/(last - prev)
    end
  end
  let gs = max(0.5*g0, min(1.5*g0, gs))
  if j le 6
*   low judgment ended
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
    let lo_last = last
    let lo_out = vr
    let lo_gs = gs
    let aim = (lo_a + lo_b)/2
    if j eq 6
*     the high threshold next, from the low one's operating point
      let aim = (hi_a + hi_b)/2
      let has_prev = 0
    else
      let has_prev = 1
    end
  else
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
    let hi_last = last
    let hi_out = vr
    let hi_gs = gs
    let aim = (hi_a + hi_b)/2
    let has_prev = 1
  end
  let prev = last
  let prev_out = vr
  let d = last + (aim - vr)/gs
  let last = d
  let vp = cvcm + d/2
  let vn = cvcm - d/2
  alter vtp dc = $&vp
  alter vtn dc = $&vn
  let j = j + 1
end
* flips: the middle of each bracket of test outputs; the test level
* there from each threshold's last judgment
let lo_out_dist_mv = 1000*((lo_a + lo_b)/2 - thr_lo)
let hi_out_dist_mv = 1000*((hi_a + hi_b)/2 - thr_hi)
let lo_level_mv = 1000*(lo_last + ((lo_a + lo_b)/2 - lo_out)/lo_gs)
let hi_level_mv = 1000*(hi_last + ((hi_a + hi_b)/2 - hi_out)/hi_gs)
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
