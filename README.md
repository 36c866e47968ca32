# Jamsa

Jamsa is a fully differential switched-capacitor gain-of-2 stage on IHP SG13G2 that drives the
SAR converter of a wearable ECG and bioimpedance front end: 1.2 V (1.08 to 1.32 V), -20 to 85 C,
500 kS/s with a 2 us period, phases from outside. Its main figure is settling to 0.1 % (0.8 mV)
800 ns into the hold phase beside a 10 mV, 1.1 MHz supply ripple. Inside: a super class-AB OTA
with flipped-voltage-follower adaptive biasing, local common-mode feedback resistors and
quasi-floating-gate (QFG) output devices; a switched-capacitor common-mode feedback; a
constant-gm bias with a start-up that turns itself off; transmission-gate switches; a StrongARM
comparator and a self-test sequencer in SystemVerilog. The OTA follows *Low-voltage low-power
amplifier techniques*, sections 2.1.2, 2.2.2, 2.2.3, 5.1 and 5.3.

Everything here is at transistor level on the kit's sg13_lv devices, cap_cmim and rppd, with
estimated wire loads; nothing is drawn yet.

## 1. Block diagram

The signal path of one side is shown below; the n side mirrors it.

```
             ph1            Cs 1 pF                      super class-AB QFG OTA
 vinp --[TG]--+--||---------+--------------- in- +------------------+ outp -+-- voutp --[SAR 2 pF]
 vcm  --[TG]--+ ph2         |                    |  FVF input pair  |       |
                            +--||  Cf 0.5 pF ||--+  LCMFB load      |  [TG ph1]--|| Cz 2 pF ||-- vcm in ph2
 tstp/tstn -[TG]-|| Ct 0.25 pF ||--+             |  QFG outputs     |
                            +--[TG ph1e: reset, unity gain]---------+

 SC CMFB (sense Cc, refresh Cr) --> OTA cmfb        bias: constant-gm + start-up --> OTA, CMFB
 por --> preset flip-flop (released at the ph1e fall) --> QFG gates, CMFB capacitors, outputs at vcm
 self-test: Ct, threshold capacitors, StrongARM + SR latch <--> bist_seq (SystemVerilog)
```

The blocks are kept one to a file.

| file | block |
|---|---|
| `cells/ota.spice` | super class-AB QFG OTA |
| `cells/cmfb.spice` | switched-capacitor common-mode feedback |
| `cells/bias.spice` | constant-gm bias with start-up |
| `cells/tgate.spice` | transmission gate |
| `cells/clkbuf.spice` | phase buffers and complements |
| `cells/comparator.spice` | threshold capacitors, one-pair StrongARM, SR latch |
| `cells/jamsa.spice` | the stage |
| `rtl/bist_seq.sv` | self-test sequencer |
| `benches/*.sp`, `benches/parts/` | plain ngspice decks, one for each bench, and their parts |
| `scripts/` | the project's own measurement code (Tcl), tested under `tests/` |

## 2. Results

All figures below are from the schematic (transistors with estimated wire loads), made by
`signoff sim signoff/jamsa.toml BENCH --corner C` on the circuits of commit 614821f. The
corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, resistor and capacitor wcs) and fast (ff,
1.32 V, 85 C, bcs). The noise row is read at 85 C at every corner, and psr is the worst of ten
fixed-seed mismatch samples at tt. The last two rows are the project's own. "open" marks a row on
the pending list (`signoff/pending`); the settling and supply-rejection rows ask for the
extracted OTA core, which is not drawn yet.

| row | figure | limit | tt | slow | fast | state |
|---|---|---|---|---|---|---|
| main_tt, main | main.gain | 1.98 to 2.02 | 1.9919 | 1.9930 | 1.9843 | met |
| settling | settle.err_mv | at most 0.8 mV | 0.050 | 0.317 | 0.622 | met, schematic |
| ota_gain | ota_ac.a0_db | at least 60 dB | 60.41 | 62.91 | 55.35 | open at fast |
| hold_pm | loop.pm_deg | at least 55 deg | 87.2 | 123.3 | 85.0 | met |
| cmfb_pm | cmloop.pm_deg | at least 50 deg | 102.8 | 100.7 | 102.6 | met |
| startup_10ns | startup.iref_ratio_10ns | 0.95 to 1.05 | 0.9999 | 0.9999 | 0.9999 | met |
| startup_10us | startup.iref_ratio_10us | 0.95 to 1.05 | 1.0000 | 1.0000 | 0.9999 | met |
| psr | psr.psr_db | at least 40 dB | 46.9 (worst of 10; 46.9 to 68.1) | | | met, schematic |
| psr_stretch | psr.psr_db | at least 50 dB (stretch) | 46.9 (2 of 10 under 50) | | | stretch, not met |
| noise | noise.vin_uvrms | at most 200 uVrms | 372.9 | 369.3 | 410.5 | open |
| power | power.pq_uw | at most 150 uW | 83.4 | | | met |
| selftest_pass | selftest.healthy_pass | 1 | 1 | 1 | 1 | met |
| selftest_fail | selftest.outside_fail | 1 | 1 | 1 | 1 | met |
| model, sfdr_stretch | model.err_mv, model.sfdr_db | 2 mV, 70 dB | | | | open, not built |
| logic_bench, logic_reset | logic.failures, reset.unknowns | 0 | | | | open, not built |
| flow_route, flow_setup/hold | flow.* | 0 | | | | open, not built |
| qfg_ramp | startup.qfg_ramp_diff_mv | at most 5 mV | 0.0002 | 0.0004 | 0.203 | met |
| qfg_por_timing | porsweep.qfg_spread_mv | at most 5 mV | 0.002 | 0.047 | 0.027 | met |

The benches print more than their row. The figures a design review looks for are these.

| bench | printed figure | tt | slow | fast |
|---|---|---|---|---|
| main | output common mode less vcm, mV | -0.4 | -2.0 | -104.3 |
| main | QFG drift, uV per period | 818 | 1.2 | 7386 |
| settle | least Vds - Vdsat of the output devices, mV | 29.2 | 8.8 | 15.8 |
| ota_ac | least FVF saturation margin, mV | 207.6 | 134.1 | 199.4 |
| loop | ph1 unity-gain loop phase margin, deg | 46.2 | 78.9 | 40.7 |
| noise | auto-zero OTA term, uV | 325.2 | 326.7 | 357.5 |
| noise | hold-phase OTA term, uV | 139.8 | 131.1 | 159.6 |
| startup | bias at 95 % after the 10 ns ramp, us | 0.73 | 1.46 | 0.54 |
| startup | preset release after the 10 ns ramp, us | 2.96 | 2.96 | 2.96 |
| selftest | test output for 0.50 V, mV | 499.3 | 499.4 | 498.6 |

## 3. Signals

The stage's ports are listed below.

| port | direction | meaning |
|---|---|---|
| vinp, vinn | in | differential input, common mode vcm, 2 kOhm source |
| voutp, voutn | out | differential output to the SAR sample capacitors, common mode vcm |
| vcm | in | common-mode reference, vdd/2 from the chip's filtered reference |
| ph1, ph1e, ph2 | in | sampling phase, its early copy, hold phase (non-overlapping, 2 us period) |
| por | in | power-on reset, high during the supply ramp and 2 us after |
| tst_en, thr_sel, smp, cmp_clk | in | self-test controls from bist_seq |
| cmp_q | out | comparator verdict to bist_seq |
| tstp, tstn, thlp, thln, thhp, thhn | in | self-test levels and the two thresholds |
| vdd, vss | supply | 1.2 V |

## 4. Use

Two commands serve.

    make sim     # the stage at typical: its gain and settling error
    make test    # what CI runs: measurement-code tests, the sequencer build, signoff run

`make test` needs ngspice 45, Icarus Verilog, tclsh with tcltest, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the machine's sign-off command, which this project needs and does not
contain. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything failing is on the pending list, which `make test` prints after the verdict.
A whole run takes about 40 minutes on 8 cores.

## 5. Documents

- `doc/design-notes.md` holds each design failure met, with its cause and fix, and the attempts
  on each row still missed.
- `doc/review.md` is the review table: each finding with the bench that shows it, its figure
  and run.
- `doc/design_review.rst` holds the review's findings and the second review's cases.
