# Jamsa review table

## 1. Findings and the runs that show them

The table below gives, for each finding of the design review (*Design review of the Jamsa plan*,
R1 to R10) and each case of the second review (S1 to S3), the bench or make target that shows it,
the figure it printed and the run. Every figure is from the schematic (transistors with estimated
wire loads), made with `signoff sim signoff/jamsa.toml BENCH --corner C` at the corners named;
the sign-off run `signoff run signoff/jamsa.toml` repeats them at every corner.

REVIEW_TABLE

## 2. Open

The following stay open and are on the pending list.

- R2 and R9 are shown only in part: the make targets `selftest-mc` (self-test with comparator
  mismatch samples) and `qfg-drift` (200 alternating full-scale periods at slow and fast) are not
  built.
- The QFG drift per period printed by the transients is above the 0.1 mV bound at tt and fast,
  and S3 asks for QFG voltages of zero net drift as the benches' start. Neither is done, so the
  rows are read with the QFG gates near their preset voltage (design notes, QFG drift).
- The make target `crossings` (each block's shortest bench at slow-cold, fast-hot at 1.08 V) is
  not built.
- R6 and R7 are judged on the schematic; the OTA core is not drawn, so no extracted figure
  exists yet.
