# Jamsa datasheet

Switched-capacitor gain-of-2 stage with built-in self-test, IHP SG13G2, 1.2 V

## 1. Description

Jamsa is a fully differential switched-capacitor amplifier with a gain of two. It samples the
input of a wearable ECG and bioimpedance front end and drives the sample capacitors of the SAR
converter that follows it, at 500 kS/s with a 2 us period and non-overlapping phases from
outside. Its main figure is settling to 0.1 % of a full-scale output step within 800 ns of the
hold phase while 1.1 MHz digital supply ripple rides on the supply.

The amplifier is a super class-AB OTA. Its input pair is biased adaptively by flipped-voltage
followers, its active load carries local common-mode feedback resistors, and its output sinks
are quasi-floating-gate (QFG) devices, whose gates follow the load node through a capacitor and
are held at their bias by a restoring follower. A switched-capacitor common-mode feedback loop
drives an integrating common-mode amplifier. A constant-gm bias with a start-up circuit that
turns itself off, transmission-gate switches, a StrongARM comparator and a SystemVerilog
sequencer complete the stage. The OTA follows *Low-voltage low-power amplifier techniques*,
sections 2.1.2, 2.2.2, 2.2.3, 5.1 and 5.3.

Every block is at transistor level on the kit's devices. The OTA core is drawn and extracted,
and the stage is simulated with that extracted netlist. The other blocks are schematics with
estimated wire loads.

## 2. Block diagram

Figure 1 shows one side of the signal path; the n side mirrors it.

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

*Figure 1. Signal path of one side (drawn by hand from the stage's netlist).*

In ph1 the sampling capacitors Cs take the input on their bottom plates while the summing nodes
are held at vcm until ph1e opens their reset (bottom-plate sampling), and the outputs are
clamped to vcm so that Cf starts empty. In ph2 the bottom plates go to vcm and the charge moves
onto Cf, so the differential output is (Cs/Cf) times the sampled differential input. Every hold
phase is a full settling event from vcm, and no state carries from one period to the next
except the QFG and common-mode charges.

## 3. Pins

The stage's ports are listed below.

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | input | differential input, common mode vcm |
| voutp, voutn | output | differential output to the SAR sample capacitors, common mode vcm |
| vcm | input | common-mode reference, half the supply, from the chip's filtered reference |
| ph1, ph1e, ph2 | input | sampling phase, its early copy, hold phase (non-overlapping) |
| por | input | power-on reset, high while the supply ramps and 2 us after |
| tst_en, thr_sel, smp, cmp_clk | input | self-test controls from bist_seq |
| cmp_q | output | comparator verdict to bist_seq |
| tstp, tstn | input | self-test levels on the test capacitors |
| thlp, thln, thhp, thhn | input | low and high threshold levels of the self-test window |
| vdd, vss | supply | supply and ground |

The phases follow one 2 us period as below. Settling is read 800 ns after ph2 rises.

| Time in period | 0 to 970 ns | 970 to 1000 ns | 1000 to 1970 ns | 1970 to 2000 ns |
|---|---|---|---|---|
| ph1 (sample, reset) | high, ph1e falls at 960 ns | low | low | low |
| ph2 (hold) | low | low | high | low |
| SAR | converts | | tracks | samples at 1970 ns |

## 4. Operating conditions

The stage is specified at the three corners below, with the common-mode reference at half the
supply. The input-referred noise is read at 85 C at each of them.

<!-- generated: corners -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: corners -->

## 5. Electrical characteristics

### 5.1 Source of the figures

Every figure in this section is a simulation. The runs are named here, and the netlist of each
block in the stage's run is listed after them.

<!-- generated: run -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: run -->

The blocks of the stage's run had these netlists.

<!-- generated: netlists -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: netlists -->

### 5.2 Specification rows

The rows of the specification are listed below with the figure at each corner and the least,
typical and greatest values over the corners. Typical is the tt corner's figure, or the mean of
the mismatch seeds for a row run with seeds. A row holds when every value meets its limit; the
state is the run's own verdict, checked against the values. The model's rows come from the
model (section 8), the logic's and the flow's from Icarus and OpenROAD, at no corner.

<!-- generated: rows -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: rows -->

### 5.3 The project's own rows

The project holds the stage to further rows on the QFG charge, the steady state over many
periods and the self-test's accuracy. They are listed below in the same form.

<!-- generated: own -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: own -->

### 5.4 Definitions of the rows

Each row's figure is printed by the bench named before its dot, and is defined as follows.

<!-- generated: definitions -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: definitions -->

### 5.5 Further figures

The benches print more than their rows judge. The figures below are read from the same runs'
logs at each corner.

<!-- generated: printed -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: printed -->

### 5.6 Rows not met

The rows below are not met in the run, or stand on the project's pending list. Each gives the
run's worst figure and the pending list's reason, which holds the figures of the earlier
attempts.

<!-- generated: unmet -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: unmet -->

The pending list also holds these open items, which are no rows.

<!-- generated: open -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: open -->

### 5.7 Typical characteristics

The settling waveform, the OTA's frequency response, the noise terms and the supply rejection
over the mismatch seeds are drawn from the same runs.

<!-- generated: fig-settle -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: fig-settle -->

<!-- generated: fig-bode -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: fig-bode -->

<!-- generated: fig-noise -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: fig-noise -->

<!-- generated: fig-psr -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: fig-psr -->

## 6. Quasi-floating gates

Each QFG gate holds its charge on a capacitor between two restorations, so its working point is
the fixed point where the net charge it takes over a period is zero. The drift map starts both
islands at five offsets from the preset, runs ten periods of each input pattern (full-scale
steps of alternating sign, and of one sign), and fits the net charge per period against the
gate's voltage. The fit gives the fixed point against the preset, the restoring conductance G,
the island's capacitance C and the time constant C/G. The columns "Projected at 0" and "Fitted
at 0" compare the distance to the fixed point that the bench projects for the run started at the
preset with the distance to the fitted fixed point.

<!-- generated: drift -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: drift -->

<!-- generated: fig-drift -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: fig-drift -->

## 7. Self-test

The self-test is started by a production tester and read back as a pass/fail bit. The
sequencer (bist_seq) raises tst_en, which keeps Cs on vcm and arms the test capacitors Ct.
The p-side Ct sits on tstp in ph1 and on tstn in ph2, so a healthy stage gives a test output
of 2 (Ct/Cf)(tstp - tstn). Each of the two checks is double-sampled. A reference period without
test charge holds the stage's own offset, the next period injects the test charge, and the
comparator judges the step between them against the low threshold and then the high one, so
the stage's offset cancels. The stage passes when its test output lies inside the window of
plus or minus 10 % around 0.5 V. The self-test's rows are in the tables of section 5
(selftest_pass, selftest_fail, selftest_verdict, selftest_rerun, the flip rows and the rows with
mismatch seeds). The flip search of the bench selftest_flip also prints where the verdict
turns, as listed below.

<!-- generated: selftest -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: selftest -->

## 8. The model

The real-number SystemVerilog model of the stage (`model/jamsa.sv`) samples the input in ph1
and, in the hold phase, moves the output towards the ideal charge transfer times
A beta / (1 + A beta) with a slew limit and then a first-order settling time constant, plus an
output offset. The bench `model` takes every parameter from that corner's block runs: the OTA's
gain and the network's capacitances and feedback factor from the hold-phase fixture, the slew
rate, the time constant and the offset from the whole stage's 0.4 V step. It then runs the model
in Icarus on the same step and compares the settled outputs (row model), reads the model's own
gain 965 ns into the hold phase as the main bench reads the transistors' (row model_gain), and
takes the model's noise-free SFDR from a coherent sine (stretch row sfdr_stretch). Those rows
are in the tables of section 5, and their figures come from the model as the tables say.

## 9. Layout

The OTA core is drawn by a Magic script on the kit's device generators. The input pair and the
flipped-voltage followers sit in one common-centroid row with dummies at both ends, the
local common-mode feedback resistors are interdigitated segment by segment, and the QFG
capacitors lie side by side. Every NMOS row is ringed by substrate ties and every PMOS row has
its own N-well ringed by well ties. Tracks run in Metal3 channels between the rows and are
joined by Metal4 spines, and every port is labelled on Metal4. The rows stand flush right
against the spines, and the QFG islands and their restoring followers' nodes run between quiet
nets or vss shields, on tracks nearest their own rows. The project's own measures of
the kit's LU.b rule and of the wide-metal spacing rules run on the drawn core as well.

The drawn core's own sign-off checks it against the kit's DRC deck, compares it with the
schematic, extracts it and holds its gain to its own row, as listed below.

<!-- generated: core -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: core -->

Planted faults check that the sign-off catches a slip. Their results are listed below.

<!-- generated: faults -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: faults -->

<!-- generated: fig-layout -->
_Not generated yet: `make datasheet` fills this block from a sign-off run._
<!-- end: fig-layout -->
