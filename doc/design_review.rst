Jamsa design review
===================

The plan was reviewed twice before and during the first circuits, by reading and hand
calculation. Each reading worked concrete cases through the plan (headroom, range, stability
and start-up at the worst corner, with real loads; the sequencer's steps; run times) and kept
only the faults it could show with a failing case. The tables below hold the result. Where a
case is closed, the last column names the bench or make target that shows it. The first two
rounds' figures and runs are in the project's review table (doc/review.md); the third and fourth
rounds carry theirs in the table itself.

1. First review
---------------

The first review found ten faults, all fixed in the plan before the circuits were drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - Item
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - Test capacitor stepping from tstn to tstp on the p side gives a healthy stage a
       negative test output, which fails.
     - serious
     - p side on tstp in ph1 and tstn in ph2, n side the reverse
     - ``selftest``, sign printed
   * - R2
     - A two-pair StrongARM sees 0.45 to 0.56 V on each pair, far outside its linear range,
       so the verdict falls to mismatch.
     - serious
     - threshold subtracted on capacitors, one pair judges the residue
     - ``selftest`` 0.44 and 0.56 V cases; ``selftest-mc`` (not built)
   * - R3
     - With the output common mode at 0.6 V at 1.08 V, a 0.4 V step leaves the high output
       device 80 mV, below its saturation voltage at -20 C.
     - serious
     - vcm at mid-supply at every corner, output common mode held to 10 mV
     - ``settle`` at slow, output devices' Vds - Vdsat
   * - R4
     - The FVF input stage's window moves by more than its width over the corners.
     - serious
     - input common mode vcm = vdd/2, level shift inside the FVF loop
     - ``ota_ac``, FVF margins at every corner
   * - R5
     - The ph1 unity-gain loop crosses about six times higher than the hold loop and is left
       with 0 to 29 degrees of margin.
     - serious
     - Cz, 2 pF per side, on the outputs in ph1 only; reset switch sized for its pole
     - ``loop`` and ``cmloop``, ph1 margins printed
   * - R6
     - At slow, capacitor and resistor corners give a time constant that leaves 1.1 mV at
       800 ns.
     - serious
     - Gm and margin targets set at slow
     - ``settle`` at slow
   * - R7
     - The noise budget left out the kT/C of Ct and the SAR sample and the auto-zero sample,
       giving 224 uV against 200 uV.
     - serious
     - Cz lowers the auto-zero term; small-signal current gain of the LCMFB kept near 1
     - ``noise``, each term printed at 85 C
   * - R8
     - The SC CMFB corrects a fifth of its error each period, so a start-up error lasts about
       twenty periods; a test entered in mid-ph2 injects half its charge.
     - serious
     - ``por`` presets of the CMFB capacitors and QFG gates; the sequencer waits 8 periods
       and lets Ct see a whole ph1
     - ``startup``, ``selftest``
   * - R9
     - One diode-connected pseudo-resistor rectifies the load-node swing and walks the QFG
       gate 0.1 to 0.3 V in about 100 periods.
     - serious
     - two devices in anti-series
     - ``qfg-drift`` (not built); drift per period printed by every transient
   * - R10
     - A short operating point from a transient leaves each QFG gate where the ramp coupled
       it.
     - serious
     - ``por`` preset; AC, loop and noise decks hold the QFG nodes at the values the clocked
       transient reached, and print both
     - ``ota_ac``, ``loop``, ``cmloop``, ``noise``

2. Second review
----------------

The second reading worked three cases on the start-up and on the QFG nodes. Each was run at one
corner where that could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 14

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Shown by
   * - S1
     - The QFG gates are preset to the bias node. If the bias has only a tenth of its current
       when the preset releases, the gates hold that voltage for tens of milliseconds, while
       both start-up rows, which read only the bias current, still pass.
     - serious
     - The start-up bench of the whole stage reads the QFG gates and the output-branch
       current after both ramps, beside the bias current; the bias reaches 95 % before the
       preset releases at every corner.
     - ``startup``, own row ``qfg_ramp``
   * - S2
     - ``por`` can fall while the OTA slews; the QFG capacitors then store a displaced
       load-node voltage and the output-branch current is wrong for thousands of periods.
     - serious
     - Preset release retimed inside the stage to the fall of ph1e after a whole ph1, with
       the outputs clamped to vcm during the preset.
     - ``porsweep``, own row ``qfg_por_timing``
   * - S3
     - A drift bound of 0.1 mV per period accepts a QFG gate that is still far from where it
       will settle hot, so rows read at the preset voltage.
     - serious
     - Open. The drift itself exceeds the bound today at typical and fast (0.8 and 7.4 mV
       per period in ``main``), so the QFG gates are not settled by the transients.
     - ``qfg-drift`` (not built)


3. Third and fourth review
--------------------------

The third reading held the first cut against the plan, ran it longer than its benches and found
five faults (D1 to D5); the fourth read the plan's second revision and found five more (E1 to
E5). Both are closed or open as the table below says. Figures marked extracted come from
``signoff sim signoff/jamsa.toml BENCH --corner C`` on commit d9bcc95, with the drawn and
extracted OTA core and the other blocks schematic; figures marked schematic come from the same
command with ``--schematic`` on the circuits merged into that commit, just before their merge.
The last column gives the state.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 22 24 14

   * - Item
     - Failing case
     - Severity
     - Fix
     - Shown by, figure
     - State
   * - D1
     - Full-scale inputs of alternating sign walk the QFG charge 0.66 mV a period at tt and
       7.4 mV at fast; no fixed point exists and the stage latches at vss.
     - serious
     - thick-oxide sinks; q sampled onto h in ph1, h held at href by a picoamp follower whose
       conductance a bias current sets; preset switches to href; Ca from q to vss
     - ``steady_alt``, ``steady_one``: gain 1.987 to 1.995 at every corner; projected distance
       -0.51 / 1.49 / 0.81 mV on the schematic, -42.3 / -46.6 / -43.8 mV extracted
     - open on the drawn core (pending)
   * - D2
     - The CMFB drives a third of the sink, one way, and runs out of range as the QFG current
       rises.
     - serious
     - integrating common-mode amplifier driving sinks of half the output branch
     - ``steady_kick``: common mode after both outputs at vss, -1.9 / -2.4 / -2.3 mV schematic,
       10.3 / 11.8 / 8.1 mV extracted (limit 10)
     - open on the drawn core at tt and slow (pending)
   * - D3
     - The auto-zero leaves a dead state with both outputs at vss that only ``por`` clears.
     - serious
     - ph1 resets the summing nodes and clamps the outputs to vcm; no auto-zero
     - ``steady_kick``: gain 1.992 / 1.992 / 1.991 three periods after the kick
     - closed
   * - D4
     - The noise estimate counted the sampled charge three times; counted once it is 278 uV
       at tt, over the limit.
     - serious
     - the island charge measured once at the ph1e opening; ph1 reset; input pair 5u/0.5u
     - ``noise`` at 85 C: 202.1 / 196.0 / 207.2 uVrms schematic, 205.2 at fast extracted;
       Cin + Cp 129 to 135 fF, n 1.5 to 2.0
     - open at tt and fast by 2 to 7 uV (pending, four attempts)
   * - D5
     - The DC gain row read 10 Hz, on the QFG corner's slope (55.5 dB at 1 Hz at tt).
     - serious
     - a0 read at 1 mHz with the QFG gates held; output devices lengthened
     - ``ota_ac``: a0 61.98 / 62.76 / 61.31 dB schematic; core alone extracted 64.24 / 68.06 /
       62.28 dB (``signoff/ota.toml``)
     - closed
   * - E1
     - A proportional CMFB leaves the sink's current change over its gm, 28 mV hot.
     - serious
     - integrating amplifier ahead of the sinks; sense capacitors reset in every ph1
     - ``steady_alt`` common mode -1.9 to -2.4 mV schematic; 8.7 to 12.7 mV extracted
     - open on the drawn core (pending)
   * - E2
     - The QFG rules were set at 85 C only, and no bench resolved them cold.
     - serious
     - restoring conductance from a bias current (1.1 to 2.9 nS, time constant 250 to 750 us);
       net charge integrated from device currents in every transient bench
     - projected distance printed by ``main``, ``settle``, ``steady_*``; ``qfg-drift`` built,
       two tt points recorded (G 1.85 nS against gm 1.84 nS)
     - open: the drift map not run (pending)
   * - E3
     - The noise budget was typical and too kind to the OTA.
     - serious
     - budget at fast, Cin + Cp at most 0.15 pF, n at most 2.2
     - ``noise`` prints n and Cin + Cp: met; the total is not (D4)
     - open (D4)
   * - E4
     - One-sign steps rectify after the reset; an expansive element latches the stage.
     - serious
     - bounded element (follower's tail current), a fixed point for each pattern
     - ``steady_one`` as ``steady_alt`` (D1)
     - open on the drawn core (pending)
   * - E5
     - In ph1 the OTA runs open loop; its load nodes sit at the gain times its offset, and the
       self-test output moves.
     - serious
     - load-node short in ph1, output clamps 0.60 kOhm at slow; the comparator samples a
       settled output
     - ``selftest``: verdicts right at every corner and at the five crossings; flips 0.21 to
       0.67 mV from the thresholds
     - closed; ``selftest-mc`` built, not run

4. Later findings
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Shown by, figure, state
   * - F1
     - Differential wires side by side in the drawn core put 70.7 fF between x and y; settling
       at slow read 1.07 mV on the extracted core.
     - serious
     - channels and spines ordered p side, shared, n side; wider pitches
     - ``settle`` at slow, extracted: 0.25 mV; closed
   * - F2
     - The loop in the non-overlap gap keeps little margin once Cin is small.
     - moderate
     - two attempts withdrawn (1.25 pF between the outputs cost the common mode 2.2 mV; 2.5 pF
       to vss, four times the area); the gap lasts 30 ns and no row covers it (design notes,
       the loop in the non-overlap gap)
     - ``loop``: 11.0 / 22.9 / 9.0 deg at tt / slow / fast, extracted; open (pending)
   * - F3
     - The islands of the drawn core take 30 to 100 aC a period more than the schematic's.
     - serious
     - traced to wiring on the followers' mirror gates and couplings into q and h (design
       notes, QFG distance on the drawn core traced to wiring); three layout attempts: island
       nets shielded, short and near their rows
     - ``main``, extracted: -36.4 / -46.0 / +38.5 mV before, +9.0 / -13.2 / -6.2 mV after
       the three attempts; then the wake-up and tail nets taken out of the quiet set and the
       sampling switches' gates contacted below their channels (design notes, the islands'
       stepping neighbours and the sampling switch's gate), and ``main`` read after the
       followers settle (design notes, the followers' settling after the preset):
       ``main`` -1.28 / +1.47 / -0.55 mV, ``steady_alt`` -1.01 / +0.41 / +0.33 mV,
       ``steady_one`` -1.26 / +1.51 / -0.40 mV (``make test``, commit 2669c4b); closed
   * - F4
     - At two crossings the CM loop margin falls under 50 deg.
     - moderate
     - Ci 1 to 2 pF (zero 640 to 320 kHz); the drawn core's lower loop gain came from
       finger widths (F6); later Ci 1 pF with Rz 375 kOhm (F9)
     - ``cmloop`` extracted at the five crossings: 59.5 to 64.0 deg (``make crossings``,
       commit 73a43a6); closed
   * - F5
     - The CI script ran the whole sign-off twice (a block pasted into its header ended in a
       second ``make test``).
     - moderate
     - mended; transient steps 10 ns (5 ns in ``settle``, 2 ns in ``steady_kick``), the core's
       sign-off beside the stage's
     - CI time; the clean-clone run's time is in the README
   * - F6
     - Devices drawn in 4 um fingers were simulated as single wide devices: the kit model gives
       a 4 um finger 14 mV more VGS at 2.5 uA, so the reference diode sat 14 mV above its
       replica in the bias cell and the drawn core's output common mode about 10 mV high.
     - serious
     - finger counts in the schematic as drawn; the replica in two fingers
     - own deck: 0.2559 V (8 um) against 0.2700 V (two 4 um fingers); ``steady_alt``, extracted:
       ib and vbcm within 0.01 mV; closed
   * - F7
     - The stage's output offset (up to 15 mV over five seeds) against the 10 mV between each
       threshold and the nearest outside level let an outside level pass.
     - serious
     - double sampling: each check judges the step from a reference period
     - ``selftest`` tt, 5 seeds, extracted: every verdict right; closed
   * - F8
     - With the common-mode amplifier's inputs swapped the differential gain still met its row
       (1.9854, output common mode 167 mV off), so the planted fault went uncaught.
     - moderate
     - the fault aims at cmfb_pm, the row that judges that loop
     - clean-clone run of commit 0ce79e4; ``cmloop`` on the patched core: no crossover at tt
       and slow, -125.8 deg at fast; closed
   * - F9
     - The output common mode ended each hold phase 7.6 to 10.2 mV low in the steady benches,
       on the schematic too: the integrator of the common-mode loop takes in the +100 mV
       spike of each slewing start and recovers on Rz Ci (0.5 us with 2 pF); at slow the
       common-mode sinks then ran out of range.
     - serious
     - Ci 1 pF, Rz 375 kOhm; QFG sinks 1.3 um wide (design notes, the slewing spike and the
       integrator's tail)
     - ``steady_alt`` cm +1.24 / -2.45 / -2.16 mV, ``steady_kick`` +0.47 / -2.24 / -2.33 mV
       (``make test``, commit 2669c4b); ``cmloop`` 60.9 / 67.5 / 57.6 deg; closed
   * - F10
     - The narrower QFG sinks of F9 leave less headroom on the falling output at slow:
       settling at slow 0.735 mV against 0.8 (0.145 before F9; 0.61 with 1.45 um sinks, which
       left the common mode 6.8 mV off at slow; 0.41 with 1.6 um, 11.6 mV off).
     - moderate
     - F12 (the margin was the common-mode sinks', not the QFG sinks' headroom)
     - see F12; closed
   * - F11
     - The self-test bench stopped with "timestep too small" 72 ns into the supply ramp at ss
       with bcs passives (a crossing), so no verdict was read there.
     - moderate
     - gmin 1e-15 in the self-test deck (design notes, crossings on the circuit of notes 49
       to 51); the verdict margins at tt, slow and fast did not move
     - ``signoff sim benches/crossings.toml selftest --corner ss_bcs``, commit ec40d46: every
       self-test row met; closed
   * - F12
     - Settling at slow with mismatch read 0.884 mV (sample 1): thin-oxide common-mode sinks,
       cut off after each slewing start, differ 40 % between the outputs.
     - serious
     - thick-oxide common-mode sinks and mirror, Rz 450 kOhm
     - ``settle_mc_slow``, 5 seeds: 0.195 to 0.419 mV (clean-clone CI run,
       commit 5f99646); closed
   * - F13
     - Cold at 1.32 V: hold loop 54.3 deg, common-mode loop 45.8 deg.
     - moderate
     - R1, R2 200 kOhm; smaller mirror, Rz, Ci; wider output PMOS (design notes, both loops
       cold at 1.32 V)
     - own cold rows; closed
   * - F14
     - Cold at 1.32 V, read by double injection: hold loop 54.6 deg, common-mode loop
       49.0 deg.
     - moderate
     - double injection; R1, R2 170 kOhm; sinks 2 / 1 um
     - own cold rows; closed
