Jamsa design review
===================

The plan was reviewed twice before and during the first circuits, by reading and hand
calculation. Each reading worked concrete cases through the plan (headroom, range, stability
and start-up at the worst corner, with real loads; the sequencer's steps; run times) and kept
only the faults it could show with a failing case. The tables below hold the result. Where a
case is closed, the last column names the bench or make target that shows it; the figures and
runs are in the project's review table (docs, section "Review table").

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
