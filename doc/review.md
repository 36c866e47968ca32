# Jamsa review table

## 1. Findings and the runs that show them

The table below gives, for each finding of the design review (*Design review of the Jamsa plan*,
R1 to R10) and each case of the second review (S1 to S3), the bench or make target that shows it,
the figure it printed and the run. Every figure is from the schematic (transistors with estimated
wire loads), made with `signoff sim signoff/jamsa.toml BENCH --corner C` at the corners named;
the sign-off run `signoff run signoff/jamsa.toml` repeats them at every corner.

| item | shown by | figure | run | state |
|---|---|---|---|---|
| R1 test-charge sign | `selftest`, sign printed | test output +499.3 / +499.4 / +498.6 mV for 0.50 V (tt / slow / fast), sign +1 | selftest, tt slow fast | closed |
| R2 threshold on capacitors, one-pair StrongARM | `selftest` 0.44 and 0.56 V cases | 439.4 and 559.2 mV at tt, both judged fail at every corner (outside_fail = 1), 0.50 V passes (healthy_pass = 1) | selftest, tt slow fast | closed without mismatch; `selftest-mc` not built |
| R3 output headroom at slow | `settle`, output devices' Vds - Vdsat at the reads | least margin 8.8 mV at slow (PMOS on outp), 29.2 mV at tt, 15.8 mV at fast | settle, tt slow fast | closed, with little margin at slow |
| R4 FVF window | `ota_ac`, FVF margins | least saturation margin 207.6 / 134.1 / 199.4 mV | ota_ac, tt slow fast | closed |
| R5 ph1 unity-gain loop | `loop` and `cmloop`, ph1 margins | differential 46.2 / 78.9 / 40.7 deg, common mode 105.7 / 104.5 / 107.9 deg (target 45) | loop, cmloop, tt slow fast | open at fast: 40.7 deg, below the 45 deg target (printed, not a row) |
| R6 settling at slow | `settle` at slow (row settling) | 0.317 mV at slow, 0.050 at tt, 0.622 at fast (limit 0.8) | settle, tt slow fast | met on the schematic; the row asks for the extracted core, not drawn yet |
| R7 noise terms | `noise`, each term at 85 C | kT/C of Cs 99.9, Ct 50.0, SAR 35.2 uV; auto-zero OTA 325.2 uV; hold OTA 139.8 uV; total 372.9 uVrms at tt (369.3 slow, 410.5 fast) | noise, tt slow fast at 85 C | open: row noise missed (pending) |
| R8 start and mode changes | `startup` (output common mode after the release), `selftest` | common mode within 7.6 / 11.1 / 12.2 mV of vcm in the first periods after the preset release; self-test verdicts right at every corner | startup, selftest, tt slow fast | closed, common mode slightly outside the 10 mV target at slow and fast |
| R9 anti-series pseudo-resistor | drift per period printed by every transient; `qfg-drift` | main: 818 / 1.2 / 7386 uV per period (bound 100) | main, tt slow fast | open: drift above the bound at tt and fast; `qfg-drift` not built |
| R10 QFG held in AC | `ota_ac`, `loop`, `cmloop`, `noise` print held and transient values | held equals transient at every corner, e.g. -500.78 / -291.07 / -699.46 mV (p side) in `loop` | ota_ac, loop, cmloop, noise, tt slow fast | closed for holding; the transient values are not settled (S3) |
| S1 QFG latched before the bias is ready | `startup`, row qfg_ramp | bias at 95 % after 0.73 / 1.46 / 0.54 us, preset released at 2.96 us; QFG charge after the 10 ns and 10 us ramps differs by 0.0002 / 0.0004 / 0.203 mV | startup, tt slow fast | closed |
| S2 `por` falling while the OTA slews | `porsweep` (since split into `porsweep_a` and `porsweep_b`, rows qfg_por_timing_a and qfg_por_timing_b) | QFG charge spread over five por times 0.002 / 0.047 / 0.027 mV | porsweep, tt slow fast | closed |
| S3 drift bound accepts unsettled QFG nodes | `qfg-drift`, zero-drift start | none | none | open, not built |

## 2. Open

The figures above are of the first cut (commit 614821f). The second revision's state, with its
own figures and runs, is in the design review (third and fourth rounds, later findings). Of the
points below, written against the first cut, the make targets now exist (`qfg-drift`,
`selftest-mc`, `crossings`); the first two have not been run.

- R2 and R9 are shown only in part: the make targets `selftest-mc` (self-test with comparator
  mismatch samples) and `qfg-drift` (200 alternating full-scale periods at slow and fast) are not
  built.
- The QFG drift per period printed by the transients is above the 0.1 mV bound at tt and fast,
  and S3 asks for QFG voltages of zero net drift as the benches' start. Neither is done, so the
  rows are read with the QFG gates near their preset voltage (design notes, QFG drift).
- The make target `crossings` (each block's shortest bench at slow-cold, fast-hot at 1.08 V) is
  not built.
- R6 is met on the schematic only; the OTA core is not drawn, so no extracted figure exists yet.
- R7: the noise row is missed at every corner, by the two OTA terms (design notes, input-referred
  noise).
- R5 at fast: the ph1 unity-gain loop has 40.7 deg, under its 45 deg target.
