# Jamsa

Jamsa is a fully differential switched-capacitor gain-of-2 stage on IHP SG13G2 that drives the
SAR converter of a wearable ECG and bioimpedance front end: 1.2 V (1.08 to 1.32 V), -20 to 85 C,
500 kS/s with a 2 us period, phases from outside. Its main figure is settling to 0.1 % (0.8 mV)
800 ns into the hold phase beside a 10 mV, 1.1 MHz supply ripple. Inside: a super class-AB OTA
with flipped-voltage-follower adaptive biasing, local common-mode feedback resistors and
quasi-floating-gate (QFG) output devices; a switched-capacitor common-mode feedback driving an
integrating common-mode amplifier; a constant-gm bias with a start-up that turns itself off;
transmission-gate switches; a StrongARM comparator and a self-test sequencer in SystemVerilog.
The OTA follows *Low-voltage low-power amplifier techniques*, sections 2.1.2, 2.2.2, 2.2.3, 5.1
and 5.3.

Every block is at transistor level on the kit's sg13_lv and sg13_hv devices, cap_cmim, rppd and
rhigh. The OTA core is drawn (`layout/ota.tcl`, below), and the stage is simulated with its
extracted netlist; the other blocks are schematics with estimated wire loads.

## 1. Block diagram

The signal path of one side is shown below; the n side mirrors it.

```
             ph1            Cs 1 pF                      super class-AB QFG OTA
 vinp --[TG]--+--||---------+--------------- in- +------------------+ outp -+-- voutp --[SAR 2 pF]
 vcm  --[TG]--+ ph2         |                    |  FVF input pair  |       |
                            +--||  Cf 0.5 pF ||--+  LCMFB load      |   [TG ph1] -- vcm (clamp)
 tstp/tstn -[TG]-|| Ct 0.25 pF ||--+             |  QFG outputs     |
 vcm --[TG ph1e: summing-node reset]-+           +------------------+

 SC CMFB (sense Cc, refresh Cr, reset in ph1) --> cmfb --> integrating CM amplifier --> CM sinks
 QFG gates: Cq from the load node, sampled in ph1 onto h, held at href by a picoamp follower
 por --> preset flip-flop (released at the ph1e fall) --> QFG gates and h at href, CMFB, outputs
 self-test: Ct, threshold capacitors, StrongARM + SR latch <--> bist_seq (SystemVerilog)
```

The blocks are kept one to a file.

| file | block |
|---|---|
| `cells/ota.spice` | super class-AB QFG OTA (drawn) |
| `cells/scnet.spice` | switched-capacitor network: Cs, Cf, Ct and their switches |
| `cells/cmfb.spice` | switched-capacitor common-mode feedback |
| `cells/bias.spice` | constant-gm bias with start-up |
| `cells/tgate.spice` | transmission gate |
| `cells/clkbuf.spice` | phase buffers and complements |
| `cells/comparator.spice` | threshold capacitors, one-pair StrongARM, SR latch |
| `cells/jamsa.spice` | the stage |
| `rtl/bist_seq.sv` | self-test sequencer; `rtl/sim/` the kit clock gate's model for Icarus |
| `model/jamsa.sv` | the stage's real-number SystemVerilog model; `scripts/model.tcl` its bench |
| `tests/logic/` | the sequencer's Icarus benches: around the stage model, and from reset |
| `flow/`, `scripts/flow.tcl` | the sequencer through the kit's stock OpenROAD flow, then OpenSTA |
| `layout/ota.tcl` | the OTA core's layout, a Magic script on the kit's device generators |
| `layout/rules/` | the project's own LU.b and wide-metal space measures |
| `benches/*.sp`, `benches/parts/` | plain ngspice decks, one for each bench, and their parts |
| `scripts/` | the project's own measurement code (Tcl), tested under `tests/`; the datasheet's generator (Tcl) and its plot script (Python with matplotlib, since no plotting tool is installed here) |

## 2. Results

The figures below come from the clean-clone CI run of commit 7d275ad (`.ci/run` with an empty
HOME, which runs `make test`; 40.4 minutes on 8 cores and 272 CPU-minutes of simulation by the
hook's measure, over the 200 of the CI budget, with the longest run, a self-test run, at
10.7 minutes against 8; exit 0; the commit after it changes the documents, the datasheet
generator's reading of inline tables and of the loop benches' post logs, with their tests,
which pass in `make unit`):
`signoff run signoff/ota.toml` gave SIGNOFF PASS, and `signoff run signoff/jamsa.toml` gave
SIGNOFF OPEN, every failing row and the one planted fault of four that it does not catch being
on the pending list (below). `signoff run --release signoff/ota.toml` gave SIGNOFF PASS on the same
circuits and layout; the stage's release check was not run (its noise row
is open and not entered as out of reach in the locked limits, so a release run cannot pass).
The drawn and extracted OTA core is in the stage; the other blocks are schematics with
estimated wire loads; the model rows come from the model, the logic and flow rows from Icarus
and OpenROAD. Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, resistors and capacitors
wcs), fast (ff, 1.32 V, 85 C, bcs); noise is read at 85 C at every corner, psr over ten fixed
mismatch seeds at tt, settle_mc_slow over five at slow; the own rows hold_pm_*_cold and
cmfb_pm_*_cold take tt and ff devices, and cmfb_pm_ss_cold ss devices (ss with wcs, ff with bcs
passives), at 1.32 V, -20 C. Every phase margin is read on the loop gain itself, by double
injection at the loop's break (`scripts/loopgain.tcl`). The datasheet (`doc/datasheet.md`)
gives the same run's rows with their definitions.

| row | figure | limit | tt | slow | fast | state |
|---|---|---|---|---|---|---|
| main_tt, main | main.gain | 1.98 to 2.02 | 1.996 | 1.996 | 1.995 | met |
| settling | settle.err_mv | at most 0.8 mV | 0.198 | 0.298 | 0.144 | met |
| settle_mc_slow (own, 5 seeds) | settle.err_mv | at most 0.8 mV | | 0.202 to 0.478 | | met |
| ota_gain | ota_ac.a0_db | at least 60 dB | 64.80 | 65.53 | 63.99 | met |
| ota_core_gain (`signoff/ota.toml`) | ota_ac.a0_db | at least 60 dB | 64.82 | 65.90 | 63.79 | met |
| hold_pm | loop.pm_deg | at least 55 deg | 64.70 | 77.16 | 63.18 | met |
| cmfb_pm | cmloop.pm_deg | at least 50 deg | 59.18 | 62.50 | 60.26 | met |
| hold_pm_tt_cold, _ff_cold (own: tt / ff at 1.32 V, -20 C) | loop.pm_deg | at least 55 deg | 59.20 | | 57.14 | met |
| cmfb_pm_tt_cold, _ss_cold, _ff_cold (own: tt / ss / ff at 1.32 V, -20 C) | cmloop.pm_deg | at least 50 deg | 53.31 | 52.91 | 56.98 | met |
| startup_10ns, startup_10us | startup.iref_ratio_* | 0.95 to 1.05 | 0.9998 | 0.9996 | 0.9998 | met |
| psr | psr.psr_db | at least 40 dB (stretch 50) | 47.65 to 54.94 over 10 seeds | | | met; stretch missed |
| noise | noise.vin_uvrms | at most 200 uVrms | 197.2 | 190.6 | 202.5 | open (fast) |
| power | power.pq_uw | at most 150 uW | 63.79 | | | met |
| selftest_pass, _fail, _verdict, _rerun | selftest.* | 1 | 1 | 1 | 1 | met |
| selftest_mc_* (5 seeds) | selftest.* | 1 | 1 in every seed | | | met |
| selftest_flip_lo / _hi (own) | flip distance, mV | -2 to 2 | -0.20 / -0.33 | +0.19 / +1.17 | -1.11 / -1.33 | met |
| model | model.err_mv | at most 2 mV | 0.129 | 0.194 | 0.137 | met (model) |
| model_gain (own) | model.gain | 1.98 to 2.02 | 1.9959 | 1.9964 | 1.9954 | met (model) |
| sfdr_stretch | model.sfdr_db | at least 70 dB | 145.8 | 187.0 | 161.7 | met (model) |
| logic_bench, logic_reset | logic.failures, reset.unknowns | 0 | 0, 0 | | | met |
| flow_route | flow.violations | 0 | 0 | | | met |
| flow_setup / hold, slow | flow.*_slow_ns | at least 0 | 918.7 / 0.729 | | | met |
| flow_setup / hold, fast | flow.*_fast_ns | at least 0 | 919.4 / 0.247 | | | met |
| qfg_ramp (own) | startup.qfg_ramp_diff_mv | at most 5 mV | 0.062 | 1.444 | 0.028 | met |
| qfg_por_timing_a, _b (own) | porsweep_*.qfg_dev_mv | at most 2.5 mV | 0.05 | 2.18 | 0.03 | met |
| qfg_main (own) | main.qfg_dist_mv | -2 to 2 mV | -1.67 | +1.05 | -0.94 | met |
| steady_alt_gain, _one_gain, _kick_gain (own) | steady_*.gain | 1.98 to 2.02 | 1.9956 to 1.9957 | 1.9960 to 1.9962 | 1.9950 to 1.9951 | met |
| steady_alt_cm / _one_cm (own) | steady_*.cm_err_mv | -5 to 5 mV | -1.68 / -1.71 | -3.49 / -3.55 | +0.81 / +0.73 | met |
| steady_kick_cm (own) | steady_kick.cm_err_mv | -10 to 10 mV | -1.72 | -3.52 | +0.80 | met |
| steady_alt_qfg / _one_qfg (own) | steady_*.qfg_dist_mv | -2 to 2 mV | -1.48 / -1.65 | +0.54 / +1.09 | -0.67 / -0.83 | met |

The settling row reads ten hold phases of full-scale steps of alternating sign, each against
the final value of its own sign from a stretched ripple-free hold of the same circuit, so the
same deck runs with mismatch samples (design notes, settling at slow with device mismatch).

Planted faults: the LCMFB resistors at a tenth fail ota_gain on the transistors; the
common-mode amplifier's inputs swapped fail cmfb_pm; the sequencer's pass as the OR of its
checks fails logic_bench; the drawn core without its substrate ties fails the project's LU.b
measure. Not caught, and listed in `signoff/pending`: the same resistors at a tenth against
model_gain. The transistor stage at slow then settles too slowly for the model bench to fit its
step, so that run stops and the row is an error there, not a fail, though tt and fast read a
model gain of 1.963 and 1.979 against 1.98.

### Rows that stay unmet

Each is on `signoff/pending` with its best figure; the attempts are in the design notes.
- noise: 202.5 uVrms at fast (197.2 at tt, 190.6 at slow) against 200; four
  attempts (design notes, input-referred noise): Cin + Cp and the OTA's excess factor meet
  revision 2's budget, the small input pair's flicker does not fit.
- psr_stretch (a stretch row, not a failure): the worst seed reads 47.6 dB against 50.
- The drift map's fixed points at slow lie 3.9 to 5.7 mV from the preset, over architecture
  revision 2's 5 mV on one side, because its ten periods end before the followers settle
  (pending item drift-slow).
- With mismatch the QFG islands' fixed point moves with the restoring followers' own offset:
  `settle` at slow prints projected distances of -10.3 to +32.6 mV over its five samples
  (pending item qfg-mismatch; the redrawn core's netlist draws other mismatch for the same
  seeds, and the new sizes move these by under 0.2 mV).
- The planted fault lcmfb_tenth_model is not caught (above; pending item lcmfb_tenth_model).
- Beyond the rows: the loop in the non-overlap gap keeps 15.0 / 26.2 / 12.9 deg (printed by
  `loop`, no row; two attempts withdrawn). The steady common mode at slow keeps 1.5 mV of its
  5 mV, and the loops cold at 1.32 V keep 2.1 deg (hold, ff) and 2.9 deg (common mode, ss) over
  their 55 and 50 deg (design notes, loop margins by double injection).

The recorded targets: `make qfg-drift` (design notes, loop margins by double injection: time
constants 215 to 579 us, within 200 us to 2 ms; at slow its ten periods end before the
followers settle), `make crossings` (design notes, crossings of the OTA, the common-mode loop
and the stage on the circuit of note 55: ota_ac, cmloop and main met at the five conditions,
cmfb_pm 53.7 to 60.2 deg, read then by voltage injection; startup and selftest last ran on the
circuit of notes 49 to 51, every row met), `make loop-grid` (design notes, loop margins by
double injection: hold_pm 57.1 to 77.2 deg and cmfb_pm 52.9 to 63.1 deg at the ten supply and
temperature crossings of tt, ss and ff and the three corners, on the circuit of that note),
`make selftest-mc` (design notes, self-test over 30 mismatch seeds, last run on the circuit of
notes 49 to 53: no miss). The crossings were not rerun on the circuits of notes 58 and 62.

Departure: the AC decks (`ota_ac`, `loop`, `cmloop`) hold the QFG gates and their sampled
nodes at href instead of the values a clocked transient reached; with the clocked stage in the
deck the fixtures found no operating point at slow. The drift map puts the fixed points 0.8 to
1.4 mV from href at tt and fast. The noise deck holds the transient's values.

## 3. Layout

The OTA core is drawn by `layout/ota.tcl` from the kit's Magic device generators: the input
pair and the FVF followers in one common-centroid row with dummies at both ends, the LCMFB
resistors interdigitated segment by segment, the QFG capacitors side by side, every NMOS row in
a ring of substrate ties and every PMOS row in its own N-well with a ring of well ties, and every
port labelled on Metal4. Tracks run in Metal3 channels between the rows, p side, shared nets
and n side apart; Metal4 spines join them; the capacitors join the spines in Metal5. The rows
stand flush right against the spines, and the QFG islands, their followers' nodes and their
tail gate run on short tracks nearest their rows, between quiet nets or vss shields.
`layout/rules/measure.py` measures LU.b and the wide-metal space rules on it (clean);
`tests/rules.test` checks both on clean and violating cases drawn by script.

## 4. Signals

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
| tstp, tstn | in | self-test levels, tstp - tstn = 0.5 V centred on vcm for a healthy check |
| thlp, thln, thhp, thhn | in | self-test window edges on the test output, each equal to its pair's difference: thlp - thln = 0.45 V, thhp - thhn = 0.55 V, each pair centred on vcm |
| vdd, vss | supply | 1.2 V |

## 5. Views

The state of each view is given below.

| view | state |
|---|---|
| schematics, every block | done |
| OTA core layout (`make layout`) | done: kit DRC clean, LVS match, own LU.b and wide-metal measures clean |
| OTA core extracted, in the stage | done: every bench of `signoff/jamsa.toml` simulates it |
| other blocks' layout | not drawn |
| real-number model (`model/jamsa.sv`) and its bench | done: rows model and model_gain |
| sequencer: logic bench, reset test, stock flow | done: rows logic_bench, logic_reset, flow_* |
| datasheet (`doc/datasheet.md`) | generated from the last sign-off run by `make datasheet` |

![OTA core](doc/ota_layout.png)

## 6. Use

The make targets are these.

    make sim           # the stage at typical: its gain and settling error
    make layout        # the OTA core's GDS from layout/ota.tcl (build/layout/ota.gds)
    make extract       # its extraction with the schematic's transistor names
    make layout-rules  # the own LU.b and wide-metal space measures on the drawn core
    make layout-plot   # doc/ota_layout.png
    make logic         # the sequencer's self-checking bench around the stage model (Icarus)
    make reset         # the sequencer from reset, no unknown output (Icarus)
    make flow          # the sequencer through the stock OpenROAD flow, slow and fast (3 minutes)
    make test          # what CI runs: tests, sequencer build, layout, both sign-off runs
    make qfg-drift     # recorded: the QFG drift map (30 runs, SIM_JOBS at a time)
    make selftest-mc   # recorded: 30 mismatch seeds of the stage in self-test
    make crossings     # recorded: each block's shortest bench at five crossing conditions
    make loop-grid     # recorded: both loops at every supply and temperature crossing
    make datasheet     # doc/datasheet.md and its plots from the last sign-off run and the
                       # drift map (SIGNOFF_OUT, DRIFT_OUT); installs matplotlib under build/

`make test` needs ngspice 45, Magic, Icarus Verilog, OpenROAD's flow under `$FLOW_HOME` with
Yosys and OpenSTA, tclsh with tcltest, Python with KLayout's
module (`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the machine's
sign-off command, which this project needs and does not contain. signoff's last line is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on
the pending list (`signoff/pending`), which `make test` prints after the verdict.

## 7. Documents

- `doc/design-notes.md` holds each design failure met, with its cause and fix, and the attempts
  on each row still missed.
- `doc/design_review.rst` holds the review's findings, each with the bench that shows it, its
  figure and its run; `doc/review.md` holds the first two rounds' figures.
