# Jamsa design notes

Each note is a design failure met while building the stage, with its cause and the fix. Figures
are from the schematic (transistors with estimated wire loads), at the corner and bench named.
A row of the specification that is still missed carries its attempts here, numbered.

## 1. Output common mode ran away while `por` was high

The CMFB sense capacitors and the QFG gates were preset while the OTA outputs were free. During
the ramp the outputs moved to a rail, the sense capacitors stored that, and the common-mode loop
then held the wrong level for tens of periods. Fix: while the preset is on, both outputs are
clamped to vcm by transmission gates (XPOP, XPON in the stage), so the sense capacitors store
(vcm - vbcm) and each QFG capacitor the quiescent load-node voltage.

## 2. `por` could fall while the OTA slewed

`por` has no fixed relation to the phases. Released during a slewing hold phase, the QFG
capacitors keep the displaced load-node voltage, and the output-branch current is wrong until
the pseudo-resistor corrects it, many periods later. Fix: the preset is released by a kit
flip-flop (XFPR) on the fall of ph1e after `por` falls, so the QFG and CMFB capacitors are
always released after a whole ph1 with the outputs at vcm.

## 3. A single pseudo-resistor rectified the QFG swing

One diode-connected device conducts on one polarity only, so full-scale steps walked the QFG
gate. Fix: two PMOS in anti-series with their gates on the middle node (XMRP1, XMRP2), in the
vdd well, so their junctions stay reverse biased while the gate swings below vss in slewing.

## 4. The preset switch leaked when the QFG gate swung below vss

A single minimum NMOS preset switch turned on when its drain (the QFG gate) went about 0.25 V
below vss during slewing. Fix: two long (4 um) NMOS in series per gate (XMSP1, XMSP2).

## 5. NMOS output resistance of the lv devices

The lv NMOS has an Early voltage near 1.5 V at L = 1 um. Mirrors and current sinks at 1 um left
the output-branch currents dependent on supply and output level. Fix: 4 um for the OTA's
reference, its mirrors and the QFG and common-mode sinks.

## 6. Bias current moved with supply

The constant-gm core's K-times device sat at a drain voltage different from the diode's, and in
weak inversion its DIBL moved the current about 6 % per 0.12 V of supply. Fix: cascodes MC1 and
MC2 hold both drains equal; `startup` prints a current ratio of 1.000 at all three corners.

## 7. Transmission-gate resistance near vcm at the slow corner

At 1.08 V and -20 C both devices of a minimum gate are nearly off at vcm = 0.54 V. Fix: the
sampling, reset and Cz gates were widened until their time constants fit the phases at slow
(sizes and resistances beside each instance in the stage).

## 8. QFG drift per period above the bound

`main` at typical shows the QFG gate less its load node drifting by 770 uV per period, `settle`
at slow by 0.61 to 0.66 mV per period, against a bound of 0.1 mV per period. The gate is still
moving away from its preset: gate tunnelling of the 4 um sink and the leakage of the preset
switches and pseudo-resistors charge 300 fF. Not fixed. It stays open with the `qfg-drift`
target, which is not built yet.

## 9. OTA gain under 60 dB (row ota_gain)

The input pair (20/2 um, lv NMOS) has an output resistance of only 190 kOhm at 9 uA, below the
100 kOhm LCMFB resistors' parallel partner; the output node is loaded by two NMOS sinks with
Early voltages under 3 V even at 4 um.
