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

The figures below come from the clean-clone CI run of commit 52b72c8 (`.ci/run` with an empty
HOME, which runs `make test`; 35.9 minutes on 8 cores and 235 CPU-minutes of simulation by the
hook's measure, over the 200 of the CI budget, with the longest run, a self-test run, at
9.2 minutes against 8; exit 0; the commit after it changes the documents and the datasheet
generator's choice of a corner's run, with its tests, which pass in `make unit`):
`signoff run signoff/ota.toml` gave SIGNOFF PASS, and `signoff run signoff/jamsa.toml` gave
SIGNOFF OPEN, every failing row being on the pending list, with all four of its planted faults
caught. `signoff run --release signoff/ota.toml` gave SIGNOFF PASS on the same circuits and
layout; the stage's release check was not run (its noise row
is open and not entered as out of reach in the locked limits, so a release run cannot pass).
The drawn and extracted OTA core is in the stage; the other blocks are schematics with
estimated wire loads; the model rows come from the model, the logic and flow rows from Icarus
and OpenROAD. Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, resistors and capacitors
wcs), fast (ff, 1.32 V, 85 C, bcs); noise is read at 85 C at every corner, psr over ten fixed
mismatch seeds at tt, settle_mc_slow over five at slow; the own rows hold_pm_*_cold and
cmfb_pm_*_cold take tt and ff devices (ff with bcs passives) at 1.32 V, -20 C. The datasheet (`doc/datasheet.md`)
gives the same run's rows with their definitions.

| row | figure | limit | tt | slow | fast | state |
|---|---|---|---|---|---|---|
| main_tt, main | main.gain | 1.98 to 2.02 | 1.997 | 1.997 | 1.997 | met |
| settling | settle.err_mv | at most 0.8 mV | 0.129 | 0.200 | 0.083 | met |
| settle_mc_slow (own, 5 seeds) | settle.err_mv | at most 0.8 mV | | 0.146 to 0.381 | | met |
| ota_gain | ota_ac.a0_db | at least 60 dB | 67.92 | 68.25 | 67.30 | met |
| ota_core_gain (`signoff/ota.toml`) | ota_ac.a0_db | at least 60 dB | 67.95 | 68.25 | 67.46 | met |
| hold_pm | loop.pm_deg | at least 55 deg | 64.41 | 78.22 | 63.25 | met |
| cmfb_pm | cmloop.pm_deg | at least 50 deg | 57.13 | 61.52 | 57.50 | met |
| hold_pm_tt_cold, _ff_cold (own: tt / ff at 1.32 V, -20 C) | loop.pm_deg | at least 55 deg | 58.44 | | 56.57 | met |
| cmfb_pm_tt_cold, _ff_cold (own: tt / ff at 1.32 V, -20 C) | cmloop.pm_deg | at least 50 deg | 51.53 | | 54.47 | met |
| startup_10ns, startup_10us | startup.iref_ratio_* | 0.95 to 1.05 | 0.9998 | 0.9996 | 0.9998 | met |
| psr | psr.psr_db | at least 40 dB (stretch 50) | 45.59 to 51.23 over 10 seeds | | | met; stretch missed |
| noise | noise.vin_uvrms | at most 200 uVrms | 198.1 | 191.4 | 203.4 | open (fast) |
| power | power.pq_uw | at most 150 uW | 63.79 | | | met |
| selftest_pass, _fail, _verdict, _rerun | selftest.* | 1 | 1 | 1 | 1 | met |
| selftest_mc_* (5 seeds) | selftest.* | 1 | 1 in every seed | | | met |
| selftest_flip_lo / _hi (own) | flip distance, mV | -2 to 2 | -0.24 / -0.33 | +0.37 / +1.17 | -1.00 / -1.33 | met |
| model | model.err_mv | at most 2 mV | 0.109 | 0.156 | 0.109 | met (model) |
| model_gain (own) | model.gain | 1.98 to 2.02 | 1.9970 | 1.9972 | 1.9967 | met (model) |
| sfdr_stretch | model.sfdr_db | at least 70 dB | 164.8 | 144.6 | 162.6 | met (model) |
| logic_bench, logic_reset | logic.failures, reset.unknowns | 0 | 0, 0 | | | met |
| flow_route | flow.violations | 0 | 0 | | | met |
| flow_setup / hold, slow | flow.*_slow_ns | at least 0 | 918.7 / 0.729 | | | met |
| flow_setup / hold, fast | flow.*_fast_ns | at least 0 | 919.4 / 0.247 | | | met |
| qfg_ramp (own) | startup.qfg_ramp_diff_mv | at most 5 mV | 0.064 | 1.443 | 0.030 | met |
| qfg_por_timing_a, _b (own) | porsweep_*.qfg_dev_mv | at most 2.5 mV | 0.05 | 2.18 | 0.03 | met |
| qfg_main (own) | main.qfg_dist_mv | -2 to 2 mV | -1.67 | +1.07 | -0.94 | met |
| steady_alt_gain, _one_gain, _kick_gain (own) | steady_*.gain | 1.98 to 2.02 | 1.9967 to 1.9968 | 1.9968 to 1.9970 | 1.9964 to 1.9965 | met |
| steady_alt_cm / _one_cm (own) | steady_*.cm_err_mv | -5 to 5 mV | -2.35 / -2.37 | -4.20 / -4.28 | -0.59 / -0.59 | met |
| steady_kick_cm (own) | steady_kick.cm_err_mv | -10 to 10 mV | -2.39 | -4.26 | -0.60 | met |
| steady_alt_qfg / _one_qfg (own) | steady_*.qfg_dist_mv | -2 to 2 mV | -1.47 / -1.64 | +0.36 / +1.11 | -0.67 / -0.82 | met |

The settling row reads ten hold phases of full-scale steps of alternating sign, each against
the final value of its own sign from a stretched ripple-free hold of the same circuit, so the
same deck runs with mismatch samples (design notes, settling at slow with device mismatch).

Planted faults, each caught by the run: the LCMFB resistors at a tenth fail ota_gain on the
transistors and model_gain on the model; the common-mode amplifier's inputs swapped fail
cmfb_pm; the sequencer's pass as the OR of its checks fails logic_bench; the drawn core without
its substrate ties fails the project's LU.b measure.

### Rows that stay unmet

Each is on `signoff/pending` with its best figure; the attempts are in the design notes.
- noise: 203.4 uVrms at fast (198.1 at tt, 191.4 at slow) against 200; four
  attempts (design notes, input-referred noise): Cin + Cp and the OTA's excess factor meet
  revision 2's budget, the small input pair's flicker does not fit.
- psr_stretch (a stretch row, not a failure): the worst seed reads 45.6 dB against 50.
- The drift map's fixed points at slow lie 3.7 to 5.7 mV from the preset, over architecture
  revision 2's 5 mV on one side, because its ten periods end before the followers settle
  (pending item drift-slow).
- With mismatch the QFG islands' fixed point moves with the restoring followers' own offset:
  `settle` at slow prints projected distances of -10.4 to +23.0 mV over its five samples
  (pending item qfg-mismatch).
- Beyond the rows: the loop in the non-overlap gap keeps 14.5 / 26.8 / 12.5 deg (printed by
  `loop`, no row; two attempts withdrawn). The steady common mode at slow keeps 0.8 mV of its
  5 mV, and the common-mode loop 1.5 deg of its 50 deg cold at 1.32 V (design notes, both
  loops cold at 1.32 V).

The recorded targets: `make qfg-drift` (design notes, QFG drift map on the circuit of note 58:
time constants 215 to 579 us, within 200 us to 2 ms; at slow its ten periods end before the
followers settle), `make crossings` (design notes, crossings of the OTA, the common-mode loop
and the stage on the circuit of note 55: ota_ac, cmloop and main met at the five conditions,
cmfb_pm 53.7 to 60.2 deg; startup and selftest last ran on the circuit of notes 49 to 51, every
row met), `make loop-grid` (design notes, both loops cold at 1.32 V: hold_pm 56.6 to 78.2 deg
and cmfb_pm 51.5 to 61.5 deg at the ten supply and temperature crossings of tt, ss and ff and
the three corners, on the circuit of that note), `make selftest-mc` (design notes, self-test
over 30 mismatch seeds, last run on the circuit of notes 49 to 53: no miss). The crossings were
not rerun on the circuit of note 58.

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
