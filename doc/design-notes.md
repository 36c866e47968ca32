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

The transients print the QFG gate less its load node, per period, against a bound of 0.1 mV per
period: `main` gives 818 uV at typical, 1.2 uV at slow and 7386 uV at fast; `settle` gives 0.56 mV
at slow and 2.2 mV at typical, where the 0.4 V step has just been applied. The gate is still moving
away from its preset. One likely cause at typical and slow: the pseudo-resistors' middle node
starts near vdd after the ramp (1.05 V at tt and 0.96 V at slow at the end of ph1 at 9 us,
against about 0.27 V at the DC operating point), so both devices carry subthreshold current from
it into the gate and ib for a long time. At fast the preset switch conducts (note 12). Not
fixed. It stays open with the `qfg-drift` target, which is not built yet.

## 9. OTA gain under 60 dB at fast (row ota_gain)

Cause: the input pair (20/2 um, lv NMOS) has an output resistance of only 190 kOhm at 9 uA
(gds 5.3 uS), and the output node is loaded by two lv NMOS sinks (the QFG sink 0.18 uS, the
common-mode sink 0.14 uS) with Early voltages under 3 V even at 4 um. The gain at the load node
is set by the LCMFB resistors in parallel with the pair's output resistance. Hot, the QFG gate
loses its coupling below about 100 Hz, so the 10 Hz figure falls below the 1 kHz plateau.
Attempts, `ota_ac` (gain at 10 Hz, plateau at 1 kHz in brackets) and `loop` at typical,
schematic:

1. LCMFB resistors 100 kOhm: 57.2 dB (59.6 dB), hold PM 98.5 deg, ph1 PM 64.3 deg.
2. 150 kOhm: 59.2 dB (61.6 dB), hold PM 92.2 deg, ph1 PM 53.1 deg.
3. 200 kOhm (l = 384 um): 60.5 dB (62.9 dB) at typical, hold PM 87.0 deg at 8.0 MHz, ph1 PM
   46.0 deg: adopted. At fast 55.6 dB (63.0 dB at 1 kHz): the row is still missed there.

Tried and dropped: 200 kOhm with a larger QFG sink (4.8/8 um) and 600 fF QFG capacitor gave
62.3 dB but left the ph1 loop at 21.8 deg; a 4 um input pair stalled the transient.

The miss at fast is the QFG high-pass corner, not the plateau: at fast the gain is 54.7 dB at
1 Hz, 55.3 dB at 10 Hz, 60.7 dB at 100 Hz and 63.0 dB at 1 kHz (`ota_ac` fixture, fast, with the
frequency list extended). Hot, the pseudo-resistors leak enough to lift the corner to tens of Hz.
Next: raise their hot resistance about fifty times (longer devices or more in series) without
slowing the preset's recovery.

## 10. Runs stopped at the `por` release

Transients stopped with "timestep too small, trouble with node vdd" within a nanosecond of the
`por` fall: the startup run after the 10 ns ramp at typical, one of the ten psr mismatch samples,
the noise deck's transient at 85 C and `porsweep` at slow. The release flip-flop (XFPR) had both
its D and its reset on porb, so two of its inputs switched at once on unloaded kit-cell nodes.
A 100 pF supply decoupling capacitor in each bench (as the chip has; 1 Ohm x 100 pF = 0.1 ns, so
the 1.1 MHz ripple reaches the stage whole) let the startup case through, but `porsweep` at slow
still stopped at 2.5006 us. Fix: D tied high, so only the reset moves when `por` falls; the
preset still releases at the first ph1e fall after it (porsweep at slow, first case, now 2.96 us).
`settle` at slow then stopped at 2.5007 us inside the bench's `por` buffer (a kit buf_2, whose
internal node has no capacitance in the kit netlist); more iterations per step did not help.
Fix: cshunt = 0.1 fF on every node in the sign-off options, far below any real node's
capacitance; the 3.5 us start of that run then went through.
Mismatch sample 1 of `psr` at typical still stopped, 0.5 ns into the `por` fall, like every
earlier case: the bench's `por` buffer drove a net with nothing on it but one inverter's gate, so
its output edge took picoseconds. Fix: the stage's `por` net carries a 20 fF wire load (it
crosses the chip from the power-on reset) and porb 5 fF; the first 3 us of that sample then ran
through.

## 11. Input-referred noise 372 uVrms at 85 C (row noise)

`noise` at typical, 85 C, schematic: kT/C of Cs 99.9, Ct 50.0 and the SAR sample 35.2 uV, as
budgeted; the auto-zero sample 325 uV and the hold-phase OTA noise 140 uV, against 75 and 60 uV
times the square root of the excess factor in the budget. The measured beta is 0.197, not 0.26:
the OTA's input capacitance is 757 fF (the 20/2 um input pair and the FVF devices on the
summing node), which raises both OTA terms by 1/beta. The excess factor implied by the sampled
summing-node noise is far above the budget's 1.7. The total is 369 uVrms at slow and 411 uVrms
at fast, both at 85 C. Not fixed: the input pair's area and the
noise of the FVF and LCMFB devices into the output are the next things to size.

## 12. QFG drift and common-mode error at fast

`main` at fast: the QFG gate less its load node rises about 7.4 mV per period, and the output
common mode sits 105 mV below vcm at the read; the gain row still holds (1.984). Cause, from a
12 us run of the `main` deck at fast with the QFG nodes saved: during the +-0.4 V steps the gate
qp swings from -0.38 V to +0.55 V (qn to -0.34 V). With its source at -0.38 V, the off preset
switch XMSP1 (gate at vss) sees VGS = 0.38 V and conducts; the node between the two series
switches falls to -0.24 V, so XMSP2 conducts too, and the pair charges the gate from ib (0.215 V)
by 10.7 mV in one period. The two long series switches of note 4 are not enough hot. Not fixed:
a preset switch that stays off 0.4 V below vss, or a smaller QFG swing (a capacitor from the
gate to vss), is the next step. It stays open with the `qfg-drift` target, not built yet.

## 13. AC fixtures did not find their operating point at slow

`ota_ac`, `loop` and `cmloop` at slow printed no figure: the fixtures' DC operating point failed
(gmin and source stepping), and the transient fallback, which ignores the 1e12 H holds, left them
in a dead state (outputs near 0 V). Two causes. The unpowered fixtures shared the stage's vcm
during the clocked transient, so their junctions loaded it (77 uA, vcm 40 mV low at typical).
And the middle node of each QFG pseudo-resistor pair carries only femtoamps (about 40 fS at
slow), so the model's current noise moved it 0.5 mV per Newton step and Newton never converged.
Fix: the fixtures have their own vcm source, and each middle node is held half-way between the
gate and ib through an E source and a 1e12 H inductor (DC only, open in AC), where the two equal
devices balance. Against the free node where it converges: a0 -0.003 dB at tt, +0.15 dB at fast;
loop and cmloop unchanged to four digits. The held QFG values now equal the transient's at every
corner.

## 14. The auto-zero left a dead state and the noise over budget

In ph1 the first cut tied each summing node to its output. With both outputs at vss the input
pair and followers were off and nothing pulled the outputs up, and its sampled term alone was
over the noise limit. Fix: in ph1 the summing nodes reset to vcm through a switch that ph1e
opens, and the outputs are clamped to vcm (0.60 kOhm at slow); Cz and its switches are gone, and
the network is one cell (`scnet`) that the stage and the fixtures share. With the first cut's
OTA the gain at tt went from 1.909 (a miss, the x-y short having broken the auto-zero) to 1.992
(`main`, tt, schematic). Pulling both outputs to vss for 300 ns now costs nothing three periods
later (gain 2.005). The clamp resistance at mid-rail falls faster than the switch widens: 12 um
gives 2.75 kOhm at slow, 24 um 0.92 kOhm, 48 um 0.34 kOhm.

## 15. Fixture operating points failed at slow

With a third fixture, and later with the hold and sampling fixtures powered together, Newton
failed at slow. ngspice then fell back to a transient operating point that ignores the holds and
printed a wrong margin (QFG -90 mV instead of -293 mV, a phase margin of 122.85 deg); `ota_ac` at
slow read -4 dB for the same reason. Fix: each fixture has its own supply and is solved alone,
and `loop` and `noise` print no figure unless the held QFG charge matches the transient's
within 1 mV.

## 16. ngspice's per-device noise total is wrong for compiled models

For an OSDI device the total that ngspice prints per device is not the sum of its mechanisms:
a switch on 2 pF read 2.5 times kT/C, while the circuit total was right. Fix: the noise post
script sums the mechanisms.

## 17. A floating summing node in a steady-state .noise

The first island estimate read 1.67 mV at tt. Junction and gate-leakage shot noise integrates
on the floating summing node, and the leakage conductance (tens of GOhm hot) makes the noise
gain climb tenfold by 0.05 Hz. The stage resets that node every period, so neither happens
there. Fix: leakage shot noise is excluded and printed on its own; the hold term is read at the
SAR sample from 1 kHz up, and below 1 kHz at the summing node times the noise gain read from a
source inside the OTA (4.27 to 4.63, against 4.78 to 5.39 from 1/beta, because in closed loop
the OTA input carries less than its measured Cin); the island term starts at 1 kHz, since below
that its charge is the Cin part of the hold term, already counted.

## 18. Input-referred noise over 200 uVrms with the first cut's OTA (row noise), attempt 1

Measured once each (`noise`, 85 C, schematic): 223.8 / 210.4 / 248.5 uVrms at tt / slow / fast.
The island term is 178 / 165 / 201 uV, the OTA's hold-phase term 128 / 120 / 140 uV (white 109,
flicker 67 at tt), the SAR's kT/C 35 uV. Causes: Cin + Cp is 781 / 705 / 851 fF against the
0.15 pF limit, and n is 2.60 / 2.43 / 2.85 against 2.2. The flicker term (about 65 uV, from the
followers' current sources XMPA, XMPB and the loads XM6, XM7) was not in the budget. At 0.15 pF
the island term would be about 146 uV at fast, and with n at 2.2 the total about 192 uV.

## 19. A restoring follower with its input and output on q

The first restoring element of the QFG gates was a five-transistor follower with a 150 pA tail
in unity feedback on q. q's 0.5 V slewing swing dragged the tail node and pumped its capacitance
from q (78 nA peaks; q moved -118 mV at tt and -561 mV at fast). Fix: q is sampled onto a node h
during ph1 through a small switch, and the follower holds h; nothing else on q conducts.

## 20. Sampled input, outputs still on q

With the follower's input on h but its outputs on q through wide mirrors, the drain-gate kicks on
the picoamp mirror gates were rectified by the exponential (-35 mV at slow). Fix: the outputs
drive h as well.

## 21. Preset by boosting the tail

Presetting by raising the follower's tail to 600 nA left the mirror gates far from their working
points; they drained back at C n Ut / t, about -46 aC a period 40 us later (-23.6 mV projected
at tt). Fix: while por is high, switches tie q and h to href, and the follower's currents are
not boosted.

## 22. Thin-oxide devices on picoamp nodes

At 85 C a thin-oxide 0.3/10 NMOS carries about 1 nA at VGS = 0, and a thin-oxide sink's gate
leaks 9 pA. Fix: the QFG sinks and every device of the followers and their tail divider are
thick-oxide; a 235 fF capacitor from q to vss passes 0.55 of the load node's swing, which keeps
q between 0.31 and 1.00 V over the corners.

## 23. QFG projected distance over 2 mV at slow and fast (rows steady_alt_qfg, steady_one_qfg)

Schematic, `steady_alt` / `steady_one`, 20 full-scale periods from the preset:
0.80 / 0.78 mV at tt, 2.08 / 2.13 at slow, 2.56 / 2.55 at fast.
1. Tail length 1.2, 5, 8 um: tt -0.75 / -0.37 / 0.80 mV, slow -2.6 / -1.7 / 2.1 mV.
2. Preset switch width 2 um to 0.3 um: fast 5.1 to 2.8 mV. At 2 um the switches' junctions
   leaked 54 aC a period, at 0.3 um about 9 aC.
3. Pair and mirror at 4 um: fast 2.8 mV, but the mirror did not start at slow; kept the pair at
   4 um and the mirror at 1 um: fast 2.56 mV.
At fast 8.8 of the 14.6 aC a period is the thin-oxide switches' junction leakage; at slow the
likely cause is the sampling switch's charge injection (about 1.5 mV on h).

## 24. The self-test judged a disturbed output

The comparator's plates stayed on the outputs while its latch fired at the fall of ph2. The
phase edges move the output by +5.5 mV (common mode +19 mV) within 1 ns, before cmp_clk can
rise, and the latch kicked back into the stage. Fix: the plates follow the output through
150 kOhm while ph2 is high, sample when cmp_clk rises, and only then switch to the threshold;
the latch fires 7 ns later. The verdict then flipped within 0.2 to 0.7 mV of both thresholds at
tt and slow (`selftest_flip`, on the stage before the ph1 reset).

## 25. A flip search on the test level could not converge

The test output drifts over a run and depends on the previous period's level (+7.5 mV apparent
error at tt). Fix: the flip bench searches on the measured test output, one threshold at a time
in consecutive periods.

## 26. One self-test bench per case is not possible with the locked rows

A row reads one bench's figures, and the locked row selftest_fail needs both outside levels, so
the bench named `selftest` keeps all three runs. It was cut from 79.2 us to 45.2 us instead (a
rerun by lowering and raising start, without a reset, and both thresholds in consecutive
periods): 271 to 340 s at tt, 250 s at slow, 328 s at fast, all under eight minutes.

## 27. Gate vias beside short channels

The first drawing put a 0.3 um Metal2 pad on each gate contact. Beside an l = 0.5 um gate the
pad came 0.19 um from the drain and source strips (M2.b, 0.21 um), beside an l = 0.13 um gate it
overlapped them, and the generator's gate label is not always on the gate's centre line. Fix:
gate pads are 0.21 um across and centred between the strips, the gates of the 0.13 um switches
are contacted below the device with the via 0.45 um further down, and the 0.15 um wide devices,
whose dogbone contacts crowd the generator's own gate contact (M1.b), get a poly extension and
contact drawn by the script 0.75 um above the channel.

## 28. Stubs from two rows crossed in one channel

Each channel between two rows first held one track a net. Metal2 stubs coming up from the row
below and down from the row above overlapped wherever their tracks interleaved (M2.b). Fix: a
channel's lower tracks serve the row below and its upper tracks the row above; a net that both
rows use gets a track in each half, joined on its Metal4 spine.

## 29. Magic's resistors are no resistors in its GDS

Magic writes no EXTBlock over its poly resistors and no nSD over an rhigh, so the kit's
extraction found no resistor, and an rhigh, once marked, as an rppd. Fix: the layout script
lists the rhigh areas beside the GDS, and the marker script draws EXTBlock over every
resistor's pSD and nSD over the listed rhigh areas.

## 30. Benches could not find the drawn core's transistors

Magic numbers the transistors it extracts, so every bench that reads a current or saturation
margin by its schematic name (the QFG charge, the output devices' margins, the FVF margins)
lost its device on the drawn core. Fix: the core's netlist is Magic's extraction with each
transistor renamed after the schematic transistor of the same model and nets, later fingers
numbered (`make extract`, names script with tests), given to both configurations as the core's
own extraction; signoff checks that it matches the schematic.

## 31. A row on the drawn core may use no undrawn block

The analog configuration's row ota_core_gain first ran the stage's `ota_ac` fixture, which holds
the bias, CMFB and switch blocks; signoff measured nothing because those blocks are not drawn.
Fix: the configuration's `ota_ac` bench is the core alone (`ota_core`), with its bias current
from the bench, the common mode held as the SC CMFB holds it and the inputs fed back at DC only.

## 32. Settling missed on the drawn core: the differential pair's wires side by side

The first drawing sorted each channel's tracks and the Metal4 spines by name, so x and y, and
the other halves of each differential pair, ran side by side over 100 um and more: 70.7 fF from
x to y, 143 fF on x in all (the schematic estimate was 10 fF). `settle` at slow read 1.07 mV on
the extracted core against 0.14 mV on the schematic (row settling, at most 0.8 mV). Fix: tracks
and spines run p side first, shared nets between, n side last, at 0.8 um and 1.0 um pitch, and
the capacitors' Metal5 bands at 3 um: x to y 6.4 fF, x 83.5 fF in all, and `settle` at slow
0.37 mV on the extracted core.

## 33. Input-referred noise over 200 uVrms after the input resize (row noise), attempts 2 to 4

Cause of the large Cin: the FVF drives the pair's source against its gate, so the pair's Cgs
counts twice, and Cgd is multiplied by the gain at x (about 15); with 20u/2u devices that made
Cin 0.76 pF. Figures from `noise` (85 C) and `ota_ac` of the core, schematic.
- Attempt 2: pair and followers 5u/0.5u (Cin 104 fF at 27 C against 781), LCMFB resistors
  300 kOhm for the gain at x. Cin + Cp 131 fF, n 2.08, 205.5 uVrms at tt (island 155.6,
  hold 129.6, of which OTA flicker 91.4: the small pair's 1/f now leads).
- Attempt 3: the same, and the level shift at half current (XMLA 8u/4u, 2.5 uA, XRLA 140 kOhm),
  XMPA 12u/1u. Cin + Cp 133 / 139 fF, n 1.88 / 2.07, 203.0 / 208.2 uVrms at tt / fast,
  196.9 at slow. The hold loop's margin fell from 76.7 to 60.4 deg at tt; LCMFB resistors at
  250 kOhm bring it to 63.0 deg with a0 61.3 dB at fast: 202.1 / 207.2 uVrms at tt / fast,
  Cin + Cp 129 / 135 fF, n 1.80 / 1.98 (the committed sizes). With the smaller Cin the
  printed margin of the gap loop (beta 0.60) fell from 37.3 to 14.9 deg at tt.
- Attempt 4: pair and followers 6u/0.6u for less 1/f: 199.9 uVrms at tt, but Cin + Cp 164 fF
  (over 0.15 pF), and at fast the sampling fixture found no operating point.
Within the 0.15 pF limit the pair's gate area is about 2.5 um2, and its flicker (with the
followers', about 52 uV each at the output, 89 uV of the 124 uV hold term) keeps the row 2 to
7 uV over; the sources XMPA, XM6 and XMLA cannot trade gm for area because they mirror shared
gates (vbp, x for XM5, ib). Fix still open: cascode the pair's drains, so that Cgd no longer
sees the gain at x and a pair of about 10 um2 fits in the same Cin (flicker about halved).

## 34. Output common mode held off after both outputs were pulled to vss (row steady_kick_cm)

`steady_kick` pulls both outputs to vss through 1 kOhm for 300 ns in a hold phase; three periods
later the common-mode error was -33.8 / -1.2 / -126 mV at tt / slow / fast (limit 10 mV). Cause:
the kick drives cmfb below vss through the sense capacitors, the junctions and the preset switch on
cmfb conduct, and the sense capacitors Cc keep the lost charge. The refresh capacitors Cr returned
only Cr/(Cc + Cr) = 25 % of it a period, and the integrating amplifier then holds the output
common mode wherever the corrupted sense puts it. Fix (cmfb cell): cmfb is tied to vbcm in every
ph1 (XNS5), when the stage clamps its outputs to vcm, so Cc and Cr leave each ph1 holding
(vcm - vbcm) and a disturbance ends at the next ph1. Schematic, `steady_kick`: -1.83 / -2.41 /
-2.27 mV at tt / slow / fast, gain 1.994 / 1.994 / 1.993; `cmloop` phase margin 63.4 / 71.4 /
56.8 deg (63.4 / 70.9 / 57.2 before: unchanged, the switch is off in the hold phase). With
note 21's last circuit: -1.86 mV tt, -2.43 mV slow, -2.33 mV fast, the same margins. The `cmloop` fixture
had stopped printing: its holdfix instance lacked the two summing-node reset ends that the
fixture gained for the noise bench (`ota_ac` has the same fault).

## 35. The QFG restoring followers woke 15 to 20 us after power-up at slow (row qfg_main)

`main` at slow printed a projected distance of -26.8 mV over its period 7. Cause: the followers'
tail mirror (XMT3 into the t2 diode, 1 to 3 nA) charged the t2 gates only after `por` had fallen,
and each mirror gate (lap, lan) then slewed about 0.2 V down to its working level at It/2, some
16 mV/us at slow, so the push current into h stayed short of the pull until about 20 us. Fix
(OTA): while `por` is high a 50 nA source (XMWK from vbp, switched by the thick-oxide XMWS) feeds
t2; the tails run some twenty times over, t2 and the mirror gates reach their levels within the
preset, the mirror gates from below (lap 80 mV under its level at the release at slow), whence
the overdriven diode returns them within a few C n Ut / (It/2). Schematic, `main`, period 7:
lap settles by 12 us at slow; qfg_dist_mv 0.23 tt, 1.53 slow, 2.79 fast with the preset switches
of the first drawing (the fast figure is note 21's leakage; with note 21's last circuit -0.52 tt,
1.34 slow, 0.92 fast).

## 36. QFG projected distance over 2 mV after 20 periods at slow and fast (rows steady_*_qfg)

Schematic, `steady_alt` / `steady_one`, period 21. The distance is the island's remaining way to
its fixed point, so it is set by how far the preset (h and q on href at the release) lies from
that point: the 20 periods are 40 us against a restoring time constant of 0.26 to 0.7 ms.
At fast the thin-oxide switch junctions on the island move the fixed point: a 0.3 um lv PMOS
leaks 3.2 pA at 0.62 V and 85 C from its well at vdd (an lv NMOS 0.5 pA out, a thick-oxide PMOS
0.06 pA, but one at 0.3/0.45 um is 20 MOhm at slow and cannot preset). At slow a preset that has
not settled at the release moves the start.
1. Restoring tail l 1.2 -> 5 -> 8 um: 2.08 / 2.13 mV slow, 2.56 / 2.55 mV fast.
2. Preset switch width 2 -> 0.3 um: within the figures of 1.
3. Pair and mirror lengths: within the figures of 1.
4. Wake-up of note 20 and the CMFB reset of note 19: `steady_alt` 1.88 mV slow, 2.02 mV fast.
5. q-h preset switches removed (the sampling switch ties q to the preset h in each ph1):
   `steady_alt` and `steady_one` 1.21 / 1.20 mV fast, but 5.98 mV at slow: without them q
   follows the OTA's saturated load node under `por` down to 0.02 V and dumps 0.4 pC on href at
   the last ph1 before the release; href and the island are 3.8 mV low when the preset opens.
6. q-h and h-href preset switches at the least width, 0.15/0.13 um: `steady_alt` 1.85 mV slow,
   1.37 mV fast. Not drawable: the generator's hand gate contact on a 0.13 um gate fails Cnt.d
   and M2.b.
7. The same at 0.15/0.5 um, the sampling switch's drawn geometry (DRC and LVS clean):
   `steady_alt` -1.17 mV slow (side p 0.27), 1.78 mV fast; `steady_one` -0.96 mV slow, 1.78 mV
   fast; `main` 0.17 tt, -0.79 slow, but 2.50 mV fast (missed).
8. Leakage balance: an lv NMOS 2/0.5 um with source and drain on h and gate at vss draws
   2.97 pA from h at fast (0.40 pA tt, 0.04 pA slow), almost all through its gate overlaps;
   `main` at fast 1.55 mV.
9. While checking 8, the probes were found blind to gate tunnelling: an lv NMOS sampling switch
   0.15/0.5 um, on in ph1 with its gate at vdd, puts 20.5 pA into the island at fast (a 0 V
   probe on a single device, `op`), some 20 aC a period that no bench counted. The sampling
   switch is now the PMOS alone (about 100 kOhm at every corner; the NMOS was 27 MOhm at slow
   anyway; the PMOS on tunnels 0.15 pA). Met at every corner read: `main` -0.52 tt,
   1.34 slow, 0.92 fast; `steady_alt` 1.49 slow, 0.81 fast; `steady_one` 1.47 slow, 0.81 fast
   (mV); `steady_alt` -0.51 mV tt (`steady_one` tt not rerun).
Still not in the probes: the off switches' gate-overlap tunnelling (a 0.15 um PMOS with its gate
at vdd 0.41 pA into the island at fast, an NMOS with its gate at vss 0.24 pA out), some +0.2 to
+0.4 mV at fast by estimate. The model's reported igd, igs, igcs and igcd of an on device add up
to twice the terminal current, so the probes read the balance device (off, source and drain
tied) and leave the switches to a 0 V probe test.

## 37. Crossings (recorded, `make crossings`, commit 6b20d4a)

Each block's shortest bench ran once at five conditions outside the three corners, on the stage
of commit 6b20d4a (extracted core of that time, before the layout's pair separation, the
CMFB's ph1 reset, the followers' wake-up current and the input resize): ss at -20 C; ff at
85 C and 1.08 V; ss at 85 C and 1.32 V; ss with bcs passives; ff with wcs passives.
- `main`: gain 1.9871 to 1.9908, met at all five; qfg_main far outside 2 mV at all five (the
  restoring followers had not woken by the read, which the wake-up current of note 35 addresses).
- `ota_ac`: 63.6 to 66.2 dB, met at all five.
- `cmloop`: 56.1, 57.0 and 54.3 deg at ff 1.08 V, ff wcs and ss cold; missed at ss with bcs
  passives (44.3 deg) and at ss, 85 C, 1.32 V (48.5 deg); the limit is 50 deg.
- `selftest`: every verdict right at all five (pass, fail, verdict and rerun rows met).
- `startup`: no value at any of the five (the bench still read the thin-oxide sink then; mended
  since).
Not rerun on the final circuit; the two cmloop misses and the QFG row stay on the pending list.

## 38. QFG distance on the drawn core (rows qfg_main, steady_*_qfg, steady_*_cm, qfg_por_timing_*)

With the drawn core in the stage, the islands q + h take 30 to 100 aC a period more than on the
schematic: `main` reads -36.4 / -46.0 / +38.5 mV at tt / slow / fast (schematic -0.52 / 1.34 /
0.92), `steady_alt` -42.3 / -46.6 / -43.8 mV, and the common mode follows (10.9 / 12.7 / 8.7 mV
in `steady_alt`, against 5), because the common-mode sinks make up for the QFG sinks' current
off its fixed point. The gain rows hold (1.987 to 1.995) and settling at slow is 0.25 mV. The
cause is not traced yet. The drawn switches on the islands have larger drain and source areas
than the schematic's computed ones (the 0.15 um devices' dogbone contacts), which changes
their junction leakage, and the leakage-balance NMOS was set on the schematic. Runs:
`signoff sim signoff/jamsa.toml BENCH --corner C`, extracted core, commit before the final CI run.

## 39. QFG distance on the drawn core traced to wiring on the picoamp nodes (rows qfg_main, steady_*_qfg, steady_*_cm)

Cause of note 38, found by editing the extracted netlist of a `main` run at tt (commit 7ee5aec)
and rerunning it: with every extracted wiring capacitance removed the distance was -0.18 /
-0.19 mV (sides p / n); with the junction areas stripped instead, -11.8 / -35.9 mV (no change);
with the couplings of q and h moved to vss, -11.2 / -30.4 mV; with those of the followers'
mirror gates and tails (la, t) moved to vss, +63.8 / +59.2 mV. The restoring followers' mirror
gates carried 36 to 38 fF of wiring (8 to 10 fF of it from the outputs and 14 to 17 fF from h,
on tracks side by side for some 100 um and on neighbouring spines) against about 4 fF of gate:
each settles on C n Ut / (It/2), 9 us at tt and some 20 us at slow for 13 fF, so the push
current was still far off the pull in the read period, and each output step kicked it.
Attempt 1 (layout, this commit): rows flush right against the spines; the island and follower
nets in a middle block between quiet nets (supplies, href, biases, por) or vss shields (Metal3
tracks and Metal4 spines); the thick PMOS row brings its pins down into the channel it shares
with the thick NMOS row, and a net on two tracks of one channel is joined by a Metal4 jumper
where its pins end. Mirror gates 9 fF each, couplings of h and q to any swinging net under
2.3 fF. `main`, extracted: +5.2 / -1.7 mV at tt, -17.9 / -5.9 mV at slow, -1.7 / -8.3 mV at fast
(qfg_main missed; it was -36 / -46 / +38). `steady_alt` tt: -10.7 / -15.2 mV, cm -9.9 mV.
At slow the mirror gates start above their level: the wake-up's tail current (some 200 pA a
side) cannot slew them the 0.6 V down from vdd within the 2.5 us preset, and afterwards they
slew at It/2. Removing all remaining wiring capacitance of the followers (la, t) from the
extracted `steady_alt` at tt gives -6.5 / -8.9 mV, of q and h -4.1 / -5.2 mV, of both -0.2 mV:
the island's own 55 to 75 fF to vss and quiet nets still moves the fixed point.
Attempt 2 (finger widths, this commit): the reference diode was drawn as two 4 um fingers
and the bias cell's replica of it was one 8 um device: the kit model gives the 4 um finger a
14 mV higher VGS at 2.5 uA (an own deck: 0.2559 V for 8 um, 0.2700 V for 8 um as two fingers
or as two 4 um devices), so the common-mode amplifier's reference sat 14 mV off vbcm. The
schematic now gives every device drawn in fingers its finger count (reference diode, mirrors,
shunts, PMOS reference and loads), and the replica in the bias cell has the same two fingers.
Schematic `steady_alt` tt: cm -3.1 mV, qfg -0.43 mV (met); extracted: ib and vbcm agree
within 0.01 mV, cm -10.5 mV, qfg -15.2 mV (missed).
Still open: the fixed point's dependence on the islands' own capacitance to quiet nets; the
follower's start at slow.
Attempt 3 (layout, this commit): the sampling switch's gate (shb) coupled 2.3 fF into each h
and q; removing those five capacitances alone from the extracted `steady_alt` at tt moved the
distance from -10.6 / -15.2 to -4.7 / -9.9 mV. The island and quiet nets now take the tracks
nearest the row their pins come from, so their Metal2 stubs run short beside the switches'
gate stubs: shb to h 1.7 / 2.0 fF, to q 1.6 / 2.4 fF. Extracted, tt: `steady_alt` -4.6 / -9.4 mV,
cm -8.6 mV; `main` +9.2 / +1.1 mV (all missed). The rest is the followers' own wiring and the
stubs inside the switch cells; three attempts recorded, the rows stay pending.

## 40. Outside self-test levels judged pass under mismatch (row selftest_mc_fail)

The sign-off run of commit d9bcc95 judged the 0.56 V test level pass in 2 of 5 mismatch samples
at tt. Cause: the stage has no auto-zero, so its output carries the OTA's offset over beta and
the clamp term, -11.3 to +6.4 mV over the five seeds, against only 10 mV between each
threshold and the nearest outside level (0.44 / 0.45 V, 0.56 / 0.55 V): sample 2 put the
0.56 V level at 548.3 mV, inside the window, and the comparator judged that output right.
Fix: double sampling. Each check is a reference period with no test charge, then the
injection, and the comparator judges the step between the two, so the stage's offset cancels.
The comparator tracks each output on a 400 fF capacitor through 150 kOhm beside a 200 fF
threshold capacitor (a count of unit capacitors); the gates are released at the end of the
reference hold phase and the threshold plates move to the other threshold line about 2 us
before the judgment, so no plate moves when the latch fires. The sequencer gained a reference
state before each check; the stage's glue (a nor2b, a flip-flop clocked by p1, an a21o and an
and2 of the kit) keeps Ct on tstp through the reference ph2. Extracted core, tt, seeds 1 to 5
(ngspice on the decks of `signoff sim signoff/jamsa.toml selftest --corner tt --samples 5`):
every verdict right, 8.8 to 9.5 mV from the threshold; `selftest_flip` tt -0.25 / -0.29 mV.
Two first cuts of the double-sampling comparator failed pass_050 at tt: with the track plates
floating at the decision the threshold swing landed on the threshold capacitor and gate alone;
left on the 150 kOhm filters, a plate still moved 0.33 V in 4 ns. Moving the threshold plates
right after the gates are released mended both. `xtrtol=7` (to speed the logic co-simulation)
stopped the transient with "timestep too small" at 33 us and was dropped.

## 41. CI time

The CI script ran `make test` twice: a block pasted into its header comment ended in a second
`make test`, so the clean-clone run of commit d9bcc95 took 51.9 minutes for two sign-off runs
(1415 s and 1649 s in the spec group). Mended. The transient benches stepped at 2 ns at most;
at 10 ns (5 ns for `settle`, whose margin at tt is narrow; `steady_kick` keeps 2 ns, since its
common-mode error grows about 0.1 mV at 10 ns against a margin of 0.3 mV) every row figure
moved within a tenth of its margin at tt and slow, and the CPU time of those benches fell by
about a third (psr 312 to 192 s, steady_alt 279 to 159 s, main 104 to 63 s, extracted, tt).
The self-test benches step at 20 ns at most (figures within a few uV, 28 and 38 % less CPU
before the double sampling, which made them longer again). The core's sign-off runs beside the
stage's. The common-mode error of the steady benches grows with the step, about 0.1 to 0.15 mV
at 10 ns (the simulated state, not the interpolation: breakpoints at the reads changed
nothing).

## 42. Common-mode loop margin at the crossings (row cmfb_pm), and the crossings rerun

On the drawn core the common-mode loop crossed at 0.44 MHz at ss with bcs passives and kept
45.5 deg there (51.1 at ss, 85 C, 1.32 V; 51.8 at fast), against 50 (and the 60 of
architecture revision 2's budget). The schematic kept 56.9 to 69.7 deg everywhere: the drawn
core's load nodes sat 45 mV higher (the finger widths of note 39), so the output PMOS and the
common-mode sinks carried less current and the loop gain was some 10 dB lower. Fix: Ci from
1 pF to 2 pF (two 25.8 um capacitors: the kit's generator draws at most 30 um a side, and a
36.5 um one came out 30 um and failed LVS), Rz and the amplifier's tail unchanged: the zero
falls from about 640 to 320 kHz. `cmloop`, extracted / schematic, deg: tt 69.2 / 68.0, slow
68.6 / 73.4, fast 64.8 / 67.2, ss cold 70.0 / 67.0, ff 85 C 1.08 V 69.8 / 70.4, ss 85 C 1.32 V
64.1 / 70.2, ss bcs 56.9 / 74.2, ff wcs 71.5 / 67.0 (`signoff sim signoff/jamsa.toml` or
`benches/crossings.toml cmloop --corner C`). Tried and withdrawn: Ci 2.5 pF with a 4.7 uA tail
(65.4 deg or more everywhere, but the output common mode at the hold end fell 2.7 mV at tt, as
the slow tail at 1/(2 pi Rz Ci) grew) and Ci 1.5 pF with a 6.3 uA tail (59.7 deg, the same
cost). The 2 pF costs 1.4 mV of common mode at tt on the schematic (`main` -2.72 against
-1.35 mV). ss with bcs passives stays under the 60 deg budget (the limit, 50, is met). On the
layout of note 39's third attempt, extracted: 67.7 / 67.4 / 63.2 deg at tt / slow / fast and
55.3 deg at ss with bcs passives; hold_pm 61.8 / 75.7 / 61.1 deg.

`make crossings` on the circuit of this fix with the layout before note 39's attempts (25 runs,
extracted core; the five self-test runs by the same command in a second process, their exit
read from their logs): ota_gain 62.8 to 66.0 dB; cmfb_pm as above; startup ratios 0.9996 to
0.9998 and qfg_ramp 0.25 to 2.93 mV; main gain 1.9885 to 1.9926 with output common mode -7.0
to +16.2 mV; every self-test row met at all five; qfg_main missed at all five (-45.8 to
+63.1 mV), on the layout that notes 39's attempts then changed. Not rerun after them.

## 43. The loop in the non-overlap gap (printed by `loop`, no row)

With Cs floating the feedback factor is 0.60 against 0.28 in the hold phase and the SAR is off,
so the gap loop crosses at 12 to 19 MHz, where the load-node pole near 5 MHz adds some 75 deg
of lag: 11.0 / 22.9 / 9.1 deg at tt / slow / fast (extracted). Attempt 1: 1.25 pF between the
outputs: gap 49 / 53 / 50 deg, hold 74.5 / 84.4 / 74.9 deg, settling at slow 0.106 mV
(schematic), but the slower differential steps lowered the hold-end common mode by 2.2 mV
(`steady_alt` tt -4.88 mV against 5): withdrawn. Attempt 2: 2.5 pF from each output to vss:
48.5 / 52.5 / 48.6 deg on the drawn core, four times the area, and it loads the common-mode
loop: withdrawn. Not tried: a lower LCMFB resistance (the gain row keeps about 2 dB) or more
first-stage current (power and input capacitance, which the noise row cannot afford). The gap
lasts 30 ns; the hold loop's margin governs settling, which is met.

## 44. Output common mode 10 to 12.7 mV off in the steady benches on the drawn core (rows steady_*_cm, steady_kick_cm)

After notes 39 and 42 (extracted, this commit): `steady_alt` cm -10.4 / -12.7 / -10.6 mV at
tt / slow / fast, `steady_one` -10.0 / -12.3 / -10.2 mV, `steady_kick` -10.6 / -12.5 / -11.0 mV
(limits 5 and 10); the schematic -2.7 to -3.1 mV; the extracted netlist with its wiring
capacitance removed -3.3 mV. It follows the islands' distance from their fixed point (note 39):
at the read the QFG sinks carry 377 nA against 356 nA on the schematic and the common-mode
sinks 41 against 73 nA, and the common-mode loop, crossing near 0.5 MHz and reset with the
CMFB in each ph1, does not take that up within the hold phase.
Attempt (not kept): common-mode sinks 0.3 / 8 um instead of 1.6 / 4 um, so that at their
30 to 50 nA the amplifier's output sits at its load's level (ed, 0.263 V at tt; a 1.6 / 4 um
sink needs 0.17 V at 36 nA): `steady_alt` tt cm -32.5 mV, and `cmloop` 60.6 / 60.3 / 53.0 deg
at tt / slow / fast, 48.0 at ss with bcs passives. Withdrawn. Attempts 1 to 3 of note 39
count for these rows as well: the error goes with the islands' distance.

## 45. The sequencer's comparator clock

`cmp_en & ~clk` gated the clock with logic that the flow cannot time. The comparator clock now
comes from the kit's clock-gating cell (sg13g2_lgcp_1) on the inverted hold-phase clock, with
cmp_en as its enable, so the edges are the same. Its latch has no reset: `cmp_clk` was unknown
for the first microsecond in Icarus and sat at vdd/2 in the co-simulation, and the reset test
counted 1000 unknowns. The gate's clock input is now `~clk & rst_n`, so the reset holds it low
and the latch loads cmp_en = 0 at once; this AND acts only while the reset is low. In Icarus the
new sequencer matches the old one on all six outputs from time 0 over about 2000 comparator
clocks with random inputs and resets, and the self-test rows at tt (nominal and five seeds) are
unchanged. A generated clock on the gate's output stalled OpenSTA, so `cmp_clk` is timed as a
forwarded clock with no output delay (the one unconstrained endpoint that check_setup lists);
the gate's enable check is timed (969 ns of setup margin, about 1030 ns of hold). Flow, slow /
fast, 5 % derate: setup 918.7 / 919.4 ns, hold 0.729 / 0.247 ns, no routing violation
(`signoff sim signoff/jamsa.toml flow`).

## 46. QFG drift map (recorded, `make qfg-drift SIM_JOBS=3`, commit a199e91)

Both islands started at -20, -10, 0, +10 and +20 mV from the preset, ten periods of each input
pattern, extracted core; the net charge per period against the gate's voltage at the end of ph1
in period 10 (scripts/qfg_drift.tcl). Fixed point from the preset, mV, sides p / n; restoring
conductance G; time constant C/G; the zero-offset run's projected distance against the fit's:

| corner | pattern | fixed point p / n, mV | G p / n, nS | tau p / n, us | projected, run / fit, p; n |
|---|---|---|---|---|---|
| tt | alt | +2.97 / +1.15 | 1.231 / 1.215 | 708 / 729 | +1.84 / +2.33; -4.78 / -5.43 |
| tt | one | +3.21 / +1.12 | 1.234 / 1.213 | 707 / 730 | +2.05 / +2.56; -4.82 / -5.45 |
| slow | alt | -12.63 / +1.08 | 0.671 / 0.690 | 1394 / 1376 | -11.24 / -12.03; -3.27 / -3.40 |
| slow | one | -10.99 / +1.95 | 0.678 / 0.694 | 1378 / 1368 | -9.80 / -10.43; -2.54 / -2.56 |
| fast | alt | -1.14 / -2.29 | 2.183 / 2.131 | 372 / 387 | -2.05 / -1.84; -9.59 / -10.76 |
| fast | one | -0.85 / -2.33 | 2.186 / 2.130 | 372 / 388 | -1.79 / -1.58; -9.62 / -10.79 |

The time constants lie within 200 us to 2 ms at every corner, and each run's projected
distance agrees with the fit's within 0.5 to 1.2 mV. The fixed points of the two patterns agree
within 1.7 mV of each other, and lie within 3.3 mV of the preset at tt and fast and on side n at
slow; side p at slow lies 11 to 12.6 mV off (the followers' start there, note 39). Where the
fixed point lies near the preset but the projected distance does not (side n at tt and fast),
the islands were moved in the first periods after the release and are on their way back: the
distance the steady benches read is that start, not the fixed point. An earlier run of this
target (not kept) mixed two extractions, since the core was rebuilt while it ran; the target now
runs its points SIM_JOBS at a time.

## 47. Self-test over 30 mismatch seeds (recorded, `make selftest-mc SIM_JOBS=3`, commit dbb87b4)

The whole stage in self-test at tt, extracted core, 30 fixed seeds (signoff's mismatch
samples 1 to 30) and the nominal run: the healthy level (0.50 V) judged pass and both outside
levels (0.44 and 0.56 V) judged fail in all 31 runs (selftest_mc_pass, selftest_mc_fail and
selftest_mc_verdict 1 in every sample); no miss. The stage's output offset, which the double
sampling of note 40 cancels, spans -16.8 to +18.5 mV over the seeds (standard deviation
8.6 mV); the verdict margin (the judged step's distance from the nearest threshold) spans 8.8
to 10.0 mV. The sequencer's build was replaced by note 45's while the run was in progress, so
the runs started after the rebuild (about the last third) used it; that sequencer matches the
old one on every output in Icarus.

## 48. The reversed common-mode loop no longer fails the gain row (fault reversed_cmfb)

The clean-clone run of commit 0ce79e4 (25.9 minutes, `.ci/run` with an empty HOME) found the
planted fault uncaught: with the common-mode amplifier's inputs swapped, `main` at tt read a
gain of 1.9854, inside its row, with the output common mode 167 mV off (the clamps and the
switched-capacitor network hold the differential transfer). The fault now aims at the row
that judges that loop, cmfb_pm: on a patched copy, extracted, `cmloop` found no crossover at tt
and slow and read -125.8 deg at fast (healthy: 67.7 / 67.4 / 63.2 deg).

## 49. QFG distance on the drawn core: the islands' stepping neighbours and the sampling switch's gate (rows qfg_main, steady_*_qfg; attempts 4 and 5)

A `steady_alt` run at tt on the extracted core of commit b4358fc, its waveforms written out:
the island n stepped +6.2 mV at the preset's release and stayed there, side p did not move.
The extraction listed hn coupled 4.4 fF to wk (the wake-up switch's node, which rises some
0.5 V when por falls), hp 2.7 fF to t2 (which falls 0.11 V then), and qn 7.2 / 4.6 fF to porb /
por: the layout script counted these nets as quiet and laid them beside the islands.
Attempt 4 (layout): quiet nets are now only the supplies, href, vbp, ib and t1; por, porb, wk
and t2 get shields from the island like any swinging net. hn to wk 0.07 fF, hp to t2 0.04 fF,
qn to porb / por 2.55 / 2.53 fF. `steady_alt` tt -9.6 -> -4.6 mV, fast -11.2 -> -4.4 mV.
The rest was traced by moving groups of the extracted couplings to vss in copies of that deck
(tt): all wiring capacitance -0.22 mV; the island's couplings to por and porb -4.7 mV (no
change); to the sampling switch's gate shb -0.53 mV. Each island net had 1.6 to 2.4 fF to shb,
most of it between the switch's drain and source stubs and its gate stub, which ran side by
side into one channel. When shb rises at the end of ph1, h alone (about 260 fF) takes
1.7 fF x 1.2 V, some 8 mV, for the whole of ph2, and the follower pulls that out again: the
fixed point sits some 4 mV below the preset.
Attempt 5 (layout): the sampling switches' gates are contacted below their channels (the
script's hand gate contact for a narrow device now takes the `bot` side), so their stubs run
in the other channel: shb to h and q 0.05 to 0.09 fF. DRC and LVS clean. `steady_alt`, extracted:
-0.67 / +3.70 / +0.38 mV at tt / slow / fast (slow: note 50); `main` (7 periods) still missed
everywhere (note 50).

## 50. The QFG followers' settling after the preset (rows qfg_main, steady_*_qfg, qfg_por_timing_*)

After note 49, `main` read +13.0 / +24.4 / +6.1 mV at tt / slow / fast in its period 7, though
the islands sat within 1 mV of the preset. The waveforms showed the followers' mirror gates
(lap, lan) still rising: from about 100 mV under their level when the wake-up ends, they
return on C n Ut / (It/2) (C about 12 fF with the wiring), some 8 us at tt and 17 us at slow,
and while they are low the push exceeds the pull. The charge per period into island n at slow
(a copy of `steady_alt` with the tails at 0.4 um, integrated over periods 6, 11, 16, 19, 21):
39.8, 12.9, 5.2, 5.3, 4.8 aC: after period 16 the followers have settled and what is left is the islands' own
distance from their fixed point, some 1.7 mV, pumped in by the same mirror gates' first rise.
Fixes:
- `main` reads its gain and QFG charge after a lead-in of 20 periods (periods 19 and 21, as
  `steady` does), so that its rows are read at the fixed point. Its run time grows about
  threefold.
- The tails are 0.45 um wide in place of 0.3 um: G 1.8 / 2.8 / 4.0 nS at slow / tt / fast
  (bench `steady_alt`, the pull device's gm, extracted, `make test` on commit 2669c4b), against
  0.77 / 1.44 / 2.36 nS before. With note 46's
  island (811 fF at fast) that is 203 us at fast from the bench's G, and some 220 us from the
  drift map's fitted G, which ran 8 % under the bench's; the drift map on this circuit is
  note 52. 0.6 um gave 5.7 nS at fast, some 145 us: out.
- The mirror gates' devices stand above their pair devices (lap 9.6 -> 7.7 fF of wiring).
- The wake-up source is 0.6 um wide (about 100 nA into t2, from 50): at slow `main`,
  `steady_one` and `porsweep_a` read 1.47 / 1.51 / 2.23 mV with it against 1.90 / 1.95 /
  2.46 mV without (tails 0.45 um); with the tails at 0.4 um, 2.60 / 2.57 / 2.75 mV at 33 nA,
  1.71 / 1.67 / 2.25 mV at 100 nA and 1.49 / 1.44 / 2.20 mV at 200 nA. At tt a stronger one
  moves the island the other way (`main` -1.05 mV at 50 nA and -1.46 mV at 200 nA with the
  tails at 0.4 um, -1.28 mV at 100 nA with 0.45 um), so it stays at 100 nA.
- Tried: Ch 200 -> 400 fF and 270 fF with the tails at 0.6 um: +13.3 and +3.6 mV at slow,
  worse than the tails alone (+1.2 mV); Ch stays 200 fF.
Runs: copies of the `signoff sim signoff/jamsa.toml` decks with the extracted core edited,
then `signoff sim` on the committed circuit (figures in the pending list and README).

## 51. Output common mode: the slewing spike and the integrator's tail (rows steady_*_cm, steady_kick_cm)

The waveforms of note 49's run show each hold phase start with a common-mode spike of about
+100 mV for some 100 ns while the outputs slew (the rising output's PMOS drives harder than
the falling output's QFG sink), then a dip to -20 mV that recovers on Rz Ci (0.5 us with
2 pF): the integrator takes in the spike, and over a period its net input must be zero, so the
hold-phase end is left negative. With all wiring capacitance removed the extracted `steady_alt`
still read -8.2 mV at tt, and the schematic -8.1 mV: the cause is the circuit, not the layout
(note 44's reading, that the error followed the islands' distance, held for that layout only).
Copies of the extracted `steady_alt` (tt) and `cmloop` decks:

| Ci, Rz, tail | cm at tt, mV | cmfb_pm at ss bcs / fast, deg |
|---|---|---|
| 2 pF, 250 kOhm, 3.2 uA (before) | -7.6 | 55.4 / 63.3 |
| 1 pF, 250 kOhm, 3.2 uA | -3.1 | 44.4 / 50.8 |
| 1 pF, 375 kOhm, 3.2 uA | -1.0 | 55.7 / 59.5 |
| 1 pF, 250 kOhm, 4.8 uA | -4.0 | 49.2 / 57.0 |
| 1.5 pF, 250 kOhm, 3.2 uA | -5.9 | 50.5 / 58.2 |
| 1 pF, 375 kOhm, 4.8 uA | -3.7 | 60.3 / 64.4 |

1 pF with 375 kOhm: more proportional gain, the zero at 420 kHz, the short tail. At slow it
then ran out of range: the QFG sinks carried 226 nA and the common-mode sinks 0.6 nA,
-11.6 mV. QFG sinks 1.3 um wide in place of 1.6 um (href and the tails
unchanged) leave the common-mode sinks 25 / 171 / 329 nA at slow / tt / fast; `steady_alt`
+1.2 / -2.2 / -2.2 mV. Tried: PMOS outputs 3 um wide (+7.4 mV at tt, the spike grows); the
QFG reference at 0.81 uA (the common mode met, but the tails' current fell and the islands
read 4.8 mV at slow). Ca 235 -> 150 fF moved the common mode only 1 mV.
Costs, from `make test` on commit 2669c4b against the run of commit 3472ee8: settling at slow
0.735 mV (0.145 before; 0.61 with 1.45 um sinks, which left `steady_alt` 6.8 mV off at slow;
0.41 with 1.6 um sinks and 11.6 mV off), still under 0.8; psr's worst seed 45.5 dB (48.8
before; limit 40, stretch 50); cmfb_pm 60.9 / 67.5 / 57.6 deg (67.7 / 67.4 / 63.2 before).

## 52. QFG drift map on the circuit of notes 49 to 51 (recorded, `make qfg-drift SIM_JOBS=4`, commit 2669c4b)

As note 46, extracted core, both islands started at -20 to +20 mV from the preset, ten periods
of each pattern, the net charge per period at period 10 against the gate's voltage:

| corner | pattern | fixed point from the preset p / n, mV | G p / n, nS | tau p / n, us | projected, run / fit, p; n |
|---|---|---|---|---|---|
| tt | alt | +0.63 / +0.73 | 2.606 / 2.609 | 341 / 346 | -0.83 / -0.74; -0.49 / -0.40 |
| tt | one | +0.73 / +0.73 | 2.605 / 2.606 | 341 / 346 | -0.75 / -0.65; -0.48 / -0.38 |
| slow | alt | +3.03 / +4.35 | 1.653 / 1.664 | 573 / 578 | +1.45 / +1.67; +2.70 / +2.91 |
| slow | one | +3.96 / +5.47 | 1.657 / 1.669 | 572 / 576 | +2.31 / +2.55; +3.78 / +3.99 |
| fast | alt | +1.25 / +1.27 | 3.878 / 3.879 | 215 / 219 | -0.42 / -0.37; -0.04 / +0.01 |
| fast | one | +1.38 / +1.27 | 3.877 / 3.875 | 215 / 219 | -0.31 / -0.25; -0.01 / +0.05 |

The time constants lie within 200 us to 2 ms (215 us at fast, against 372 us before the tails
were widened), and each run's projected distance agrees with the fit's within 0.25 mV. At tt
and fast the fixed points lie within 1.4 mV of the preset. At slow the map's period 10 comes
before the followers have settled (note 50: the charge per period at slow falls until about
period 16), and that settling current, the same at every offset, reads as a fixed point 3.0 to
5.5 mV from the preset, over the 5 mV of architecture revision 2 on side n with one-sign
steps. The steady benches, read at period 21, give 0.4 to 1.5 mV at slow (`make test` on commit 2669c4b, the same circuits). The map keeps its ten periods, as revision 2 describes it.

## 53. Crossings on the circuit of notes 49 to 51 (recorded, `make crossings SIM_JOBS=4`, commit 73a43a6)

Each block's shortest bench at the five crossing conditions, extracted core (25 runs):
- `ota_ac`: ota_gain 61.4 to 64.4 dB, met at all five.
- `cmloop`: cmfb_pm 64.0 (ff, 85 C, 1.08 V), 59.5 (ff, wcs passives), 61.0 (ss, bcs passives),
  62.2 (ss, -20 C), 60.9 deg (ss, 85 C, 1.32 V): met at all five, under the 60 deg budget of
  architecture revision 2 at ff with wcs passives only.
- `startup`: current ratios 0.9996 to 0.9998, qfg_ramp 0.012 to 0.051 mV: met.
- `main`: gain 1.9931 to 1.9979, qfg_main -1.39 to +0.35 mV: met at all five (the QFG row
  missed at all five in note 42's run); output common mode -8.1 to -0.5 mV.
- `selftest`: every verdict right at four conditions; at ss with bcs passives the run stopped
  with "timestep too small" 72 ns into the supply ramp (10 ns steps and itl4 = 100 did not help;
  without cshunt it stopped at 2.5 us). With gmin = 1e-15 (the default 1e-12) or rshunt =
  1e12 in a copy of the deck it ran through: pass at 0.50 V, fail at 0.44 and 0.56 V, verdict
  margin 9.33 mV. gmin = 1e-15 is now in the self-test deck (rshunt would put picoamps into
  the QFG islands); at tt, slow and fast it left the verdict margins as they were (9.73 /
  9.50 / 9.98 mV, copies of the sign-off run's decks). `signoff sim benches/crossings.toml
  selftest --corner ss_bcs` on commit ec40d46, which holds it: pass, fail, verdict and rerun
  rows met.

## 54. Self-test over 30 mismatch seeds on the circuit of notes 49 to 53 (recorded, `make selftest-mc SIM_JOBS=7`, commit ec40d46)

As note 47, the whole stage in self-test at tt, extracted core, signoff's mismatch samples 1 to
30 and the nominal run: the healthy level (0.50 V) judged pass and both outside levels (0.44
and 0.56 V) judged fail in all 31 runs (selftest_mc_pass, selftest_mc_fail and
selftest_mc_verdict 1 in every sample); no miss. The stage's output offset, which the double
sampling cancels, spans -15.1 to +20.1 mV over the seeds (standard deviation 9.6 mV); the
verdict margin spans 9.2 to 10.0 mV.

## 55. Settling at slow with device mismatch (rows settling, settle_mc_slow)

`settle` stepped one sign only, from zero input, and took its final value from a second stage
instance, which drew its own mismatch, so the deck could not run with a mismatch sample. It is
now one stage: full-scale steps of alternating sign from the preset, ten reads 800 ns after ph2
rises at the stage's pin (periods 5 to 14, five ripple phases for each sign), each against the
final value of its own sign from the same circuit. The ripple stops at 30 us (33 whole cycles)
and the holds of periods 15 and 18 last 4 us longer; their ends are the finals, which move
1 uV or less in their last microsecond (`final_drift_uv`). The own row settle_mc_slow reads it
over signoff's mismatch samples 1 to 5 at slow. On the circuit of notes 49 to 51, extracted:
0.748 mV at slow (0.740 with negative steps), 0.292 at tt, 0.115 at fast; at slow with sample 1
0.884 mV (negative steps; 0.814 positive), with sample 2 0.824 mV (`signoff sim` on the new
deck, and copies of its slow deck with the kit's mismatch sections). Sample 2 stopped on
"timestep too small" in the supply ramp at the default gmin; the deck runs at gmin 1e-15, which
left the nominal reads as they were (0.748 / 0.740 mV).

Cause, from the nominal run's waveforms at slow (period 15, negative step, ripple-free):
- While the outputs slew, the rising output's PMOS gives 17 uA (its gate at 0.12 V) and the
  falling output's QFG sink, its gate raised 0.23 V through Cq, 2.5 uA. The common mode rises
  113 mV in 80 ns, and the common-mode sinks, driven through the loop's integrator, pull 10 to
  12 uA each to bring it back.
- The integrator keeps that charge: the common mode undershoots to -31 mV at 200 ns, ncm falls
  to 0.19 V and cuts the common-mode sinks off (5 to 9 nA), and the common mode returns on the
  output branches' spare current alone (some 80 nA a side at slow): -13 mV at 500 ns, back near
  1 us, when the sinks conduct again. The same happens at tt (spike 100 mV, dip -35 mV).
- While the sinks are off the differential output stands 0.7 to 1 mV from its final value
  (-0.7 mV at 650 ns at slow), and it returns when they conduct again. The cause is the sinks'
  own output resistance: at one gate voltage a thin-oxide 1.6/4 um sink carries 1.42 / 1.54 /
  1.29 times more current at the high output than at the low one (tt / slow / fast, Vds 1.0 /
  0.94 / 1.06 V against 0.2 / 0.14 / 0.26 V; an operating-point deck of the devices alone,
  not kept), so the pair of sinks is a differential current of some 40 % of their current,
  40 to 60 nA at slow, which the loop holds at the final value and which vanishes while the
  sinks are cut off: 50 nA over beta Gm of about 84 uS is 0.6 mV. Mismatch adds to it and moves the outputs toward triode
  (sample 2: 14.8 mV above it at the read).

Attempts, in copies of the sign-off decks with the extracted core's device lines edited (slow
unless named; mV):
1. QFG sinks wider at the same current (their replica XMHD and the tails' reference XMT1
   widened with them), so that they slew nearer weak inversion, with less Ca for more
   coupling: 2x 0.612 (sample 1 0.816); 4x 0.352 (0.627, samples 2 and 3 0.419, 0.546); 4x
   with Ca 150 fF 0.273 (0.511; samples 2 to 5 0.406, 0.499, 0.197, 0.136); 6x 0.185 (0.481);
   6x with Ca 190 fF 0.092 (0.412); 8x with Ca 150 fF 0.178 (0.386); Ca 150 fF alone 0.752
   (0.894). Drawn (6x in three 2.6 um fingers, XMHD six 4 um fingers, Ca 190 fF) and run
   through the sign-off: slow 0.283, but tt 0.647 and fast 0.313 mV; the drawn fingers carry
   1.27 times the 1.3 um sink's current on the same reference (operating-point deck), so the
   common-mode sinks ran short of range (`main` -14.4 mV of common mode at slow), and noise at
   tt rose to 202.0 uVrms (198.7 before; the sinks' gm raises the hold loop's bandwidth). Out.
2. The same with the fingers cut to carry the 1.3 um sink's current (2.0 um, 0.99 / 1.01 / 0.97
   times at tt / slow / fast) and Ca 190, 235 or 300 fF: tt 0.87 / 0.87 / 0.80, slow 0.74 /
   0.78 / 0.86, sample 1 0.93 / 1.00 / 1.12; noise at tt 200.6 / 200.2 / 199.8 uVrms. With
   1.5 um fingers (0.75 times the current): tt 0.15, slow 1.13, sample 1 1.40. The dip and the
   bump stay at every width; out.
3. Thick-oxide common-mode sinks (1.04 to 1.09 times between the outputs at 8/4 um and 4/2 um),
   with the common-mode amplifier's mirror (XMEL1, XMEL2) thick-oxide too, near the sinks'
   current density, so that its diode sits near ncm (with the thin-oxide mirror left at
   0.3 V against ncm at 0.6 V the loop kept +9.9 mV of common mode at slow, with a 16/1 um
   thick-oxide mirror -9.1 mV). Sinks 8/4 um: cmfb_pm 49.6 deg at fast, out; sinks 4/2 um,
   mirror 36/2 um in nine fingers: slow 0.163 (sample 1 0.342), tt 0.138, fast 0.101 mV, noise
   at tt 198.6 uVrms, cmfb_pm 58.5 / 63.0 / 57.4 deg, but `steady_alt` common mode -5.7 mV at
   slow; Rz 375 -> 450 kOhm: -4.3 / -3.0 / -1.4 mV at slow / tt / fast, cmfb_pm 56.7 / 62.2 /
   57.5 deg (525 kOhm: -3.4 mV at slow, but 53.9 deg at tt). Kept with 450 kOhm and drawn in
   the thick-oxide row. The drawing put the followers' tail gate t2 (a few nanoamps into a
   diode) beside ncm (2.9 fF) and left it 3.1 fF to outn against 0.2 fF to outp, so the hold
   phase's swings moved every tail's current: `main`'s QFG distance at tt read -2.20 mV (-1.28
   before). The layout script now shields t2 from every swinging neighbour, as it does the
   islands (t2 to the outputs and ncm under 0.2 fF).

Result, clean-clone CI run of commit 7c2300b (extracted core): settling 0.112 / 0.178 / 0.091 mV
at tt / slow / fast, settle_mc_slow 0.194 to 0.416 mV over samples 1 to 5 (sample 2, negative
steps), noise 198.6 / 191.9 / 203.9 uVrms, cmfb_pm 53.9 / 59.4 / 54.9 deg (60.9 / 67.5 / 57.6
before), hold_pm 61.9 / 75.4 / 61.2 deg, ota_gain 68.7 / 69.2 / 68.0 dB (the thick-oxide sinks
load the outputs less), steady common mode -2.7 / -4.3 / -1.3 mV, qfg_main -1.69 / +1.12 /
-0.96 mV, psr 45.0 to 53.6 dB over its ten samples. Every row met where it was met before;
the common-mode loop keeps less margin.

`settle` then stepped at 10 ns at most in place of 5 ns: its eight runs had taken 23 of the
run's 194 CPU-minutes of simulation (212 in a second clean-clone run of the same circuits). In
the clean-clone CI run of commit 5f99646 its reads moved by 3 uV at most (settling 0.113 /
0.179 / 0.091 mV, settle_mc_slow 0.195 to 0.419 mV), every other figure was the same, and the
run's simulation took 189 CPU-minutes.

With mismatch the projected QFG distance in `settle` at slow reads -11.7 to +18.0 mV over
samples 1 to 5 (2.4 mV nominal) in the same run: the followers' own offset moves the islands'
fixed point, which architecture revision 2 bounds for nominal devices only. It is on the
pending list (qfg-mismatch).

## 56. Crossings of the OTA, the common-mode loop and the stage on the circuit of note 55 (recorded, `make crossings CROSS_BENCHES="ota_ac cmloop main" SIM_JOBS=3`, commit 7c2300b)

The benches whose blocks note 55 changed, at the five crossing conditions, extracted core (15
runs): `ota_ac` ota_gain 66.9 to 69.7 dB; `cmloop` cmfb_pm 60.2 (ff, 85 C, 1.08 V), 54.8 (ff,
wcs passives), 57.4 (ss, bcs passives), 53.7 (ss, 1.2 V, -20 C), 54.9 deg (ss, 85 C, 1.32 V),
met at all five and under architecture revision 2's 60 deg target at four; `main` gain 1.9951
to 1.9974, qfg_main -0.49 to -1.80 mV, output common mode -5.6 to -1.3 mV: met. `startup` and
`selftest` were not rerun at the crossings: the bias did not change, the self-test's rows hold
at the three corners in the CI run of that commit, and note 53 holds both benches' crossings on
the circuit of notes 49 to 51.

## 57. QFG drift map on the circuit of note 55 (recorded, `make qfg-drift SIM_JOBS=5`, commit 7c2300b)

As note 52, extracted core, both islands started at -20 to +20 mV from the preset, ten periods
of each pattern, the net charge per period at period 10 against the gate's voltage:

| corner | pattern | fixed point from the preset p / n, mV | G p / n, nS | tau p / n, us | projected, run / fit, p; n |
|---|---|---|---|---|---|
| tt | alt | +0.77 / +0.87 | 2.594 / 2.599 | 341 / 347 | -1.12 / -1.04; -0.73 / -0.65 |
| tt | one | +0.86 / +0.85 | 2.593 / 2.596 | 341 / 347 | -1.05 / -0.96; -0.73 / -0.63 |
| slow | alt | +3.27 / +4.58 | 1.643 / 1.657 | 575 / 580 | +1.29 / +1.54; +2.54 / +2.80 |
| slow | one | +4.29 / +5.75 | 1.647 / 1.662 | 574 / 578 | +2.21 / +2.50; +3.66 / +3.93 |
| fast | alt | +1.30 / +1.32 | 3.870 / 3.871 | 215 / 219 | -0.85 / -0.79; -0.40 / -0.34 |
| fast | one | +1.40 / +1.31 | 3.869 / 3.868 | 215 / 219 | -0.76 / -0.70; -0.39 / -0.32 |

Within 0.3 mV of note 52's map. The time constants lie within 200 us to 2 ms; at slow the map's
period 10 still comes before the followers settle, and side n with one-sign steps reads 5.75 mV
from the preset (pending item drift-slow).

## 58. Both loops cold at 1.32 V (rows hold_pm_ff_cold, cmfb_pm_ff_cold, hold_pm_tt_cold, cmfb_pm_tt_cold; recorded `make loop-grid`)

The locked corners pair fast devices with 85 C only, and the crossings of note 56 never took
fast devices cold. `make loop-grid` runs `loop` and `cmloop` at every crossing of the supply
(1.08, 1.32 V) and temperature (-20, 85 C) ends with tt, ss and ff devices, each with its
corner's passives, and at the three corners (extracted core). On the circuit of note 55 it
gave hold_pm 54.3 deg at ff, 1.32 V, -20 C (crossing 5.27 MHz) and 56.0 at tt there, and
cmfb_pm 45.8 (tt), 46.2 (ss) and 48.7 deg (ff) at 1.32 V, -20 C; every other crossing met.

The fixtures: their DC solution stopped ("timestep too small" at the bias) at tt and ss at
1.32 V, -20 C, and which crossings stopped moved with each small change of the circuit; rshunt,
more gmin or source steps, a larger iteration limit and fewer nodesets each moved the failures
around. Two causes: in `loop` the fixture not being solved was unpowered while its held nodes
sat at vcm, forward-biasing its wells, and the 1e12 H holds could not hold anything in the
transient operating point that ngspice falls back to. The holds are now 1 Ohm resistors that
are 1e15 Ohm in the AC sweep (ac=), and `loop` solves both fixtures together: direct iteration
at all 18 conditions, on the old circuit (its figures unchanged, 61.925 deg at tt) and on
every variant below.

Cause, from the fixtures' operating points (copies of the run decks, extracted core):
- The input pair carries 5.2 uA at tt, 1.08 V, -20 C and 7.5 uA at 1.32 V: the followers'
  sources (XMPA, 1 um) give 17 % more, and the pair 27 % more than its follower, since its
  drain sits a VSG below vdd and the follower's at a fixed level (0.59 against 0.34 V of Vds,
  DIBL at 0.5 um). gm/ID is 21.7 against 19.1 at 27 C. With fast devices the hold loop
  crosses at 5.3 MHz, where the load node (R1 on Cq in series with Ca) adds 41 deg of lag.
- The common-mode loop's gain above its zero is gm_e Rz times the sinks' gm, and their
  current is what the output PMOS gives beyond the QFG sink: 83 nA at slow, 263 nA at tt and
  365 nA at ff at 1.32 V, -20 C. Rz (rhigh) is 11 % over its 27 C value at -20 C, and its pole
  on ncm (about 90 fF, 59 fF of it wiring) lay near 4 MHz.
- The hold-end common mode at slow (`steady_*_cm`, -4.33 mV against 5) is the recovery from
  the integrator's undershoot after each slewing start, at the sinks' spare current; every
  change that lowers the common-mode loop's gain or the ncm pole's capacitance moves it.

Fix: R1 and R2 200 kOhm (250): the load node's pole rises and the hold loop crosses lower,
+3.5 deg at ff cold. The common-mode mirror's fingers 2 / 1 um (4 / 2, the same W/L), Rz
400 kOhm (450), Ci 0.8 pF (1; zero 500 kHz), and for the spare current at slow the output
PMOS 2.6 um wide (2.4) and the QFG sinks 1.2 um (1.3). Layout redrawn (the same rows, the new
sizes), DRC and LVS clean (`signoff run signoff/ota.toml`: PASS), own LU.b and wide-metal
measures clean. `make loop-grid` on it: hold_pm 56.6 deg (ff, 1.32 V, -20 C) to 78.2 (slow),
58.4 at tt there; cmfb_pm 51.5 (tt and ss at 1.32 V, -20 C), 54.5 (ff there) to 61.5 (slow).
`signoff sim` on it: steady_alt cm -4.20 / -2.35 / -0.59 mV at slow / tt / fast, steady_one
-4.28 and steady_kick -4.26 mV at slow; settling at slow 0.200 mV, settle_mc_slow 0.146 to
0.381 mV. The figures of the whole run are in the README and the datasheet.

Extracted core, before the fix (commit 83d6819, the circuit of note 55 with the new fixtures:
`signoff sim benches/crossings.toml BENCH --corner C` at each condition, as the target runs it)
and after it (`make loop-grid SIM_JOBS=6` on the circuit of commit a8edc5e):

| condition | hold_pm before / after, deg | cmfb_pm before / after, deg |
|---|---|---|
| tt, 1.08 V, -20 C | 63.9 / 66.7 | 55.6 / 58.6 |
| tt, 1.08 V, 85 C | 67.6 / 70.0 | 57.7 / 58.2 |
| tt, 1.32 V, -20 C | 56.0 / 58.4 | 45.8 / 51.5 |
| tt, 1.32 V, 85 C | 62.7 / 64.9 | 53.9 / 56.9 |
| ss, 1.08 V, 85 C, wcs | 70.5 / 72.9 | 58.5 / 58.9 |
| ss, 1.32 V, -20 C, wcs | 57.8 / 60.5 | 46.2 / 51.5 |
| ss, 1.32 V, 85 C, wcs | 64.0 / 66.4 | 54.5 / 57.1 |
| ff, 1.08 V, -20 C, bcs | 60.0 / 62.6 | 56.8 / 60.2 |
| ff, 1.08 V, 85 C, bcs | 65.5 / 67.8 | 57.2 / 58.0 |
| ff, 1.32 V, -20 C, bcs | 54.3 / 56.6 | 48.7 / 54.5 |
| tt, 1.2 V, 27 C (corner tt) | 61.9 / 64.4 | 53.9 / 57.1 |
| ss, 1.08 V, -20 C, wcs (corner slow) | 75.4 / 78.2 | 59.4 / 61.5 |
| ff, 1.32 V, 85 C, bcs (corner fast) | 61.2 / 63.2 | 54.9 / 57.5 |

Attempts on the common-mode loop (copies of the slow `steady_alt` deck and of the `cmloop`
fixtures, their extracted netlists edited; schematic values as below):
1. Mirror 2 / 1 um, Rz 350 kOhm, Ci 1.29 pF (the zero kept): cmfb_pm 58.6 deg or more over the
   grid on a drawn core, but steady_alt cm at slow -7.87 mV against 5 (with R1 at 200 kOhm;
   R1 alone leaves it at -4.33). Withdrawn.
2. Mirror 2 / 1 um alone: 50.9 deg at tt, 1.32 V, -20 C and -5.59 mV at slow; with 2 / 2 um,
   3 / 1.5 um, Rz 500 kOhm or Ci 0.9 pF, 49.1 to 51.7 deg and -4.81 to -5.46 mV. Withdrawn.
   Less wiring on ncm (its 26 fF to vss and 15 fF to ed cut to 5 and 3 fF in the netlist) gave
   +7 deg at -4.72 mV; the mirror and sinks moved next to the spines took 6 fF off and added
   9 fF to each island net, so that layout was not kept.
3. The output PMOS 2.8 to 3.4 um wide buys the common mode at slow (-2.2 to -4.3 mV with
   the mirror, Rz and Ci above) but raises the hold loop's crossover: 53.7 deg at ff cold
   with 3.0 um. Withdrawn. The kept mix (2.6 um, QFG sinks 1.2 um, Ci 0.8 pF) came after:
   the smaller Ci shortens the integrator's tail (-1 mV at slow for 1.3 deg), and narrower
   QFG sinks give the sinks spare current and the hold loop less gm.

The margins are thin: 1.5 deg on the common-mode loop cold at 1.32 V and 0.8 mV on the hold-end
common mode at slow. Not rerun on this circuit: `make qfg-drift`, `make crossings` and
`make selftest-mc`.

## 59. The model bench's stage run stopped at slow (rows model, model_gain; fault lcmfb_tenth_model)

On the circuit of note 58 the clean-clone CI run of commit a8edc5e stopped the model bench's
whole-stage transient at slow on "timestep too small" at 2.959 us, 0.46 us after por fell
(trouble at vdd), so model and model_gain had no slow figure and the planted fault
lcmfb_tenth_model could catch nothing. The same deck ran through with 1.5 ns or 1 ns steps at
most, with por falling at 2.4 us, or with the trapezoidal method, and stopped at the same
point with gmin 1e-15 (copies of that run's deck): the stop follows the step sequence. The
deck's steps are now 1.5 ns at most (2 before); at slow its final read lies 4 uV from that of
a 1 ns run (0.798707 against 0.798711 V). In the same CI run the settle deck's operating point
at t = 0, with every supply at 0, came from ngspice's transient fallback in slow mismatch
samples 1 and 3 (signoff notes it); the supplies ramp from 0, so those runs start unpowered
either way.

## 60. CI time over its budget (recorded)

The clean-clone CI runs of this circuit took 38.3 minutes and 269 CPU-minutes of simulation
(commit a8edc5e) and 35.9 minutes and 235 CPU-minutes (commit 52b72c8, the longest run a
self-test run at 9.2 minutes), by the hook's measure, against 189 CPU-minutes for commit
5f99646 and a budget of 200 with no run over 8 minutes. Every bench took longer by about the
same share (self-test 51.8 to 65.8, psr 29.5 to 36.9, power 1.7 to 2.3 CPU-minutes). The power
bench at tt, run four at a time on an otherwise idle machine, took 142 s on the circuit of
5f99646 and 136 s on this one (134 and 137 s with only its common-mode or only its R1 and R2
changes), so the change does not slow the benches; the same bench took 110 to 127 s alone
here, against some 100 s in the run of 5f99646. Open (pending item ci-time): the budget holds
no margin for the machine's speed, and the self-test runs (eight of some 8 minutes each) are
the first to shorten.

## 61. QFG drift map on the circuit of note 58 (recorded, `make qfg-drift SIM_JOBS=8`, the circuits of commit 52b72c8)

As note 57, extracted core: fixed points from the preset +0.76 to +1.40 mV at tt and fast and
+3.70 to +5.69 mV at slow (side n with one-sign steps), G 1.645 to 3.871 nS, tau 215 to 579 us;
within 0.45 mV of note 57's map at every entry. At slow the map's period 10 still comes before
the followers settle (pending item drift-slow). `make crossings` and `make selftest-mc` were not
rerun on this circuit.

## 62. Loop margins read by double injection; both loops cold at 1.32 V mended again (rows hold_pm_ff_cold, cmfb_pm_ff_cold, hold_pm_tt_cold, cmfb_pm_tt_cold, cmfb_pm_ss_cold; recorded `make loop-grid`)

Fault in the measurement: `loop` and `cmloop` injected a voltage in series with their breaks
and read Tv = -v(return side) / v(forward side). With Zs the impedance behind the return side
and Zl the forward side's, Tv = T (1 + Zs/Zl) + Zs/Zl: it is the loop gain only where Zs is far
below Zl. At the cmfb pin the CMFB's sense capacitors stand against the amplifier's gate and
its wiring (Tv levels off near 0.08 above the crossover instead of falling with T), and at the
OTA inputs the summing node's capacitance against Cin. Both benches read 2 to 3.5 deg more
margin than the loops have, and note 58's mend was judged on those readings. `cmloop` also had
its differential injection on during the common-mode sweep.

The measurement now: each deck runs a second AC sweep with a current into the OTA's side of
the same break and the series source at 0 V, Ti = i(back through the source) / i(into the
OTA's side), and `scripts/loopgain.tcl` combines T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook,
Measurement of loop gain in feedback systems), taking the least margin over every unity
crossing. It refuses a loop whose phase where |T| peaks lies more than 45 deg from 0 (reversed
sense), a sweep that ends above unity, and a missing, garbled, short or unordered table. The
sweeps start at 1 Hz; below some 100 Hz the switches' off resistance on the floating nodes lets
|T| fall with a leading phase. Its tests (`tests/loopgain.test`): two- and three-pole tables
with exact margins, three crossings with the least margin first or last, a passive loop run
through ngspice and broken as the benches break theirs (48.07 deg, as the quadratic gives;
voltage injection alone reads 56.9 deg there), and bad tables. `cmloop`'s differential
injection is off.

Read this way, the circuit of note 58 (the circuits of commit 1551788, extracted core,
`make loop-grid SIM_JOBS=8`) kept hold_pm 54.6 deg at ff, 1.32 V, -20 C (voltage injection
56.6) and cmfb_pm 49.0 / 49.2 deg at tt / ss at 1.32 V, -20 C (51.9 / 51.8): three crossings
missed. Cause: the margins of note 58 (the load node's pole near the hold loop's crossover;
the pole of Rz on ncm near the common-mode loop's). In a copy of the `cmloop` deck at tt, 1.32 V,
-20 C, ncm over the amplifier's input lags an ideal lead-lag (a pole near 35 kHz, the zero at
1/(2 pi Rz Ci)) by 22 deg at 1.78 MHz and 40 deg at 3.16 MHz: one pole near 4 MHz, Rz (444 kOhm
at -20 C) on some 90 fF. The sinks' gates carry 33 fF of it (16.6 fF each, by `op` there).

Attempts, each judged by double injection (copies of the `make loop-grid` decks with the
extracted netlist edited; the hold-end common mode from `steady_alt` at slow, -4.20 mV on the
circuit of note 58 against 5):
1. Common-mode sinks 2 / 2 um (4 / 2): cmfb_pm 57.8 / 55.5 deg at tt / ss cold, but the
   common mode at slow -8.28 mV (-8.75 with the mirror's fingers halved as well): with W/L
   halved the sinks recover the slewing start's undershoot more slowly. Withdrawn.
2. Rz 350 kOhm: 51.2 / 51.7 deg, -4.88 mV; Rz 300 kOhm: 52.8 / 53.7 deg, -5.86 mV; Rz 350 kOhm
   with Ci 0.7 pF: 50.1 / 50.7 deg, -4.39 mV; Ci 0.7 pF alone: 48.2 / 48.5 deg, -3.76 mV. The
   zero's lead at the crossover and the length of the integrator's tail trade one for the
   other. Withdrawn. (ncm's wiring to vss halved in the netlist gave +1.9 deg; not drawn.)
3. Kept: common-mode sinks 2 / 1 um, the same W/L, a quarter of the gate on ncm; and R1, R2
   170 kOhm (200), so the load node's pole rises (180 kOhm gave 56.3 deg at ff cold, 170 kOhm
   57.3). On the edited netlist: cmfb_pm 53.3 / 52.9 / 57.0 deg at tt / ss / ff cold, common
   mode at slow -3.45 mV, settling at slow 0.297 mV (0.200 before: the shorter sinks' current
   moves more with the drain), noise at fast 202.5 uVrms (203.4 before).

Drawn: mcp and mcn 2 / 1 um, the r1 and r2 segments 32.64 um; `signoff run signoff/ota.toml`
PASS (DRC, LVS, own LU.b and wide-metal measures). On the drawn core `loop`'s fixtures found
no DC solution at tt, 1.32 V, -20 C: Newton and both gmin steppings stopped, and the transient
fallback left the gap fixture 119 mV off in common mode, over 8 minutes a run. Nodesets on the
OTAs' inner nodes (ncm, cz, ed, et, ga, gb, da, db) let true gmin stepping finish there in
9 s; no run of the grid below falls back to a transient.

Extracted core, double injection: the circuit of note 58 (before) and this one (after), `make
loop-grid SIM_JOBS=8`, and the gap loop (printed, no row):

| condition | hold_pm before / after, deg | cmfb_pm before / after, deg | gap before / after, deg |
|---|---|---|---|
| tt, 1.08 V, -20 C | 64.2 / 66.9 | 55.6 / 60.3 | 15.8 / 17.5 |
| tt, 1.08 V, 85 C | 67.4 / 69.7 | 54.9 / 59.6 | 17.7 / 19.5 |
| tt, 1.32 V, -20 C | 56.5 / 59.2 | 49.0 / 53.3 | 9.4 / 10.8 |
| tt, 1.32 V, 85 C | 62.6 / 64.9 | 53.9 / 59.0 | 13.4 / 14.9 |
| ss, 1.08 V, 85 C, wcs | 70.3 / 72.5 | 55.8 / 59.3 | 21.1 / 23.0 |
| ss, 1.32 V, -20 C, wcs | 58.6 / 61.4 | 49.2 / 52.9 | 11.8 / 13.3 |
| ss, 1.32 V, 85 C, wcs | 64.2 / 66.6 | 54.5 / 58.6 | 15.2 / 16.8 |
| ff, 1.08 V, -20 C, bcs | 60.2 / 62.9 | 56.7 / 63.1 | 11.7 / 13.3 |
| ff, 1.08 V, 85 C, bcs | 65.1 / 67.4 | 54.2 / 60.6 | 15.2 / 16.9 |
| ff, 1.32 V, -20 C, bcs | 54.6 / 57.1 | 51.5 / 57.0 | 7.2 / 8.6 |
| tt, 1.2 V, 27 C (corner tt) | 62.2 / 64.7 | 54.2 / 59.2 | 13.5 / 15.0 |
| ss, 1.08 V, -20 C, wcs (corner slow) | 74.8 / 77.2 | 58.7 / 62.5 | 24.5 / 26.2 |
| ff, 1.32 V, 85 C, bcs (corner fast) | 60.9 / 63.2 | 54.0 / 60.3 | 11.5 / 12.9 |

`signoff sim signoff/jamsa.toml BENCH --corner C` on the drawn core: ota_gain 64.8 / 64.0 dB at
tt / fast (67.9 / 67.3 before: the shorter sinks' output resistance and R1); at slow
steady_alt, steady_one and steady_kick cm -3.49, -3.55 and -3.52 mV, qfg 0.54 and 1.09 mV;
settling 0.298 mV, settle_mc_slow 0.202 to 0.478 mV over its five samples, and a projected QFG
distance of -10.3 to +32.6 mV over them (-10.4 to +23.0 on the circuit of note 58, pending item
qfg-mismatch). The redrawn core's extracted netlist lists its devices in another order, so each
seed draws other mismatch: on that netlist with both sizes set back, samples 2 and 3 read 32.5
and 26.8 mV (32.6 and 27.0 with the new sizes), so the sizes move the figure by under 0.2 mV;
sample 3's settling reads 0.27 mV with the old sinks and 0.48 mV with the new. The whole run's
figures are in the README and the datasheet. `make qfg-drift SIM_JOBS=8` on this circuit (as
note 61): fixed points from the preset +0.76 to +1.40 mV at tt and fast and +3.89 to +5.67 mV
at slow (side n with one-sign steps), G 1.646 to 3.871 nS, tau 215 to 579 us; within 0.2 mV of
note 61's map at every entry. Not rerun on this circuit: `make crossings` and
`make selftest-mc`.

The clean-clone CI run of commit 19491b1 (40.2 minutes, exit 2) met every row but noise, as
before, and missed two planted faults. reversed_cmfb: with the common-mode amplifier's inputs
swapped, `cmloop`'s fixture latches at tt and slow (|T| peaks at -124 and -61 dB) and feeds
back positively at fast (T's phase 179.8 deg where |T| peaks), and the post script stopped on
each, which signoff counts as an error of the row, not a fail. A loop with no margin to read
now prints why and none of its figures (so its rows have no value), and a loop of reversed
sense is counted from -180 deg where |T| peaks, so its margin comes out 180 deg under that of
the loop with the right sense (-117.4 deg on the fault at fast; the deck before read -125.8
there). lcmfb_tenth_model: with R1 and R2 at a tenth of 170 kOhm, the transistor stage at
slow settles too slowly (3 tau of 337 ns ends after the read) for the model bench to fit its
step, so that run stops there and the row is an error, though tt and fast read a model gain of
1.963 and 1.979 against 1.98. The model bench's refusal stands; the fault stays a listed miss
(pending item lcmfb_tenth_model). The same run took 268 CPU-minutes of simulation and its
slowest run, the self-test at slow, 11.5 minutes (235 and 9.2 in that of commit 52b72c8);
the two circuits were not timed side by side. The clean-clone CI run of commit 7d275ad, with
these changes and the same circuits, passed (exit 0, 40.4 minutes): SIGNOFF OPEN with noise
and lcmfb_tenth_model open, every other row met with the figures of the run before,
reversed_cmfb caught (-117.4 deg at fast, no value at tt and slow); 272 CPU-minutes, the
slowest run, selftest_flip at slow, 10.7 minutes.
