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

## Block diagram

```
             ph1            Cs 1 pF                      super class-AB QFG OTA
 vinp --[TG]--+--||---------+--------------- in- +------------------+ outp -+-- voutp --[SAR 2 pF]
 vcm  --[TG]--+ ph2         |                    |  FVF input pair  |       |
                            +--||  Cf 0.5 pF ||--+  LCMFB load      |  [TG ph1]--|| Cz 2 pF ||-- vcm in ph2
 tstp/tstn -[TG]-|| Ct 0.25 pF ||--+             |  QFG outputs     |
                            +--[TG ph1e: reset, unity gain]---------+
                                 (the n side mirrors the p side)

 SC CMFB (sense Cc, refresh Cr) --> OTA cmfb        bias: constant-gm + start-up --> OTA, CMFB
 por --> preset flip-flop (released at the ph1e fall) --> QFG gates, CMFB capacitors, outputs at vcm
 self-test: Ct, threshold capacitors, StrongARM + SR latch <--> bist_seq (SystemVerilog)
```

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
| `benches/*.sp`, `benches/parts/` | plain ngspice decks, one per row, and their parts |
| `scripts/` | the project's own measurement code (Tcl), tested under `tests/` |

## Results

Schematic figures (transistors with estimated wire loads), each from the run named: `signoff sim
signoff/jamsa.toml BENCH --corner C`, or from the sign-off run `signoff run signoff/jamsa.toml`
that `make test` makes. Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, res/cap wcs), fast
(ff, 1.32 V, 85 C, res/cap bcs). A figure marked "open" is on the pending list (signoff/pending).

RESULTS_TABLE

## Signals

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

## Commands

    make sim     # the stage at typical: its gain and settling error
    make test    # what CI runs: measurement-code tests, the sequencer build, signoff run

`make test` needs ngspice 45, Icarus Verilog, tclsh with tcltest, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the machine's sign-off command, which this project needs and does not
contain. signoff's last line is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything failing is on the pending list, `signoff/pending`, which `make test` prints.

## Documents

- `docs/design-notes.md`: each design failure met, with its cause and fix, and the attempts on
  each row still missed.
- `docs/review.md`: the review table, each finding with the bench that shows it, its figure and run.
- `doc/design_review.rst`: the review's findings and the second review's cases.
