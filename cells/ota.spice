*------------------------------------------------------------------------------
* ota.spice  Super class-AB QFG OTA, fully differential
*------------------------------------------------------------------------------
.subckt ota inp inn outp outn cmfb ib por sh shb vdd vss

*==============================================================================
* Bias references
*==============================================================================
* ib carries 2.5 uA from the bias block; vbn and vbp serve every mirror below
XMREF  ib    ib    vss   vss   sg13_lv_nmos w=8u   l=4u  ng=2 ; 2.5 uA reference diode, long: lv NMOS VA is 1.5 V at 1 um
XMNB   vbp   ib    vss   vss   sg13_lv_nmos w=16u  l=4u  ng=4 ; 5 uA into the PMOS reference
XMPREF vbp   vbp   vdd   vdd   sg13_lv_pmos w=8u   l=1u  ng=2 ; 5 uA diode, Vdsat about 0.1 V

*==============================================================================
* FVF level shifters, cross-coupled adaptive bias
*==============================================================================
* Flipped voltage followers hold the sources of the input pair at the opposite
* input less one VGS, so the pair sees twice the input and its current is not
* limited by the bias (thesis, sections 2.2.2 and 2.2.3.1).
* side a follows inn, side b follows inp
XM1A   da    inn   sa    vss   sg13_lv_nmos w=5u   l=0.5u ; follower, matched to the pair
XMPA   da    vbp   vdd   vdd   sg13_lv_pmos w=12u  l=1u  ng=3 ; 10 uA follower + 2.5 uA shift
XRLA   da    ga    vss   rppd  w=0.5u l=270u b=0     ; 140 kOhm, 0.35 V shift keeps M1A saturated at fast
XCLA   da    ga    cap_cmim w=8.2u l=8.2u               ; 100 fF: damps the 110 MHz FVF ringing in slew
XMLA   ga    ib    vss   vss   sg13_lv_nmos w=8u   l=4u  ng=2 ; 2.5 uA through the level shift: half its noise
XM2A   sa    ga    vss   vss   sg13_lv_nmos w=10u  l=0.5u  ng=2 ; FVF shunt, sinks follower plus pair current

XM1B   db    inp   sb    vss   sg13_lv_nmos w=5u   l=0.5u
XMPB   db    vbp   vdd   vdd   sg13_lv_pmos w=12u  l=1u  ng=3
XRLB   db    gb    vss   rppd  w=0.5u l=270u b=0
XCLB   db    gb    cap_cmim w=8.2u l=8.2u
XMLB   gb    ib    vss   vss   sg13_lv_nmos w=8u   l=4u  ng=2
XM2B   sb    gb    vss   vss   sg13_lv_nmos w=10u  l=0.5u  ng=2

*==============================================================================
* Input pair
*==============================================================================
* gate inp, source held at inn - VGS: quiescent current equals the follower's.
* The source moves against the gate, so Cgs counts twice in Cin, and Cgd
* once per unit of gain at x: the gate is kept near 2.5 um2 for Cin + Cp
* under 0.15 pF (first cut, 20u/2u: Cin 0.76 pF).
XM1    x     inp   sa    vss   sg13_lv_nmos w=5u   l=0.5u ; 10 uA, gm 170 uS, small gate for Cin
XM2    y     inn   sb    vss   sg13_lv_nmos w=5u   l=0.5u

*==============================================================================
* Active load with local common-mode feedback
*==============================================================================
XM6    x     z     vdd   vdd   sg13_lv_pmos w=20u  l=1u  ng=4 ; 10 uA load, ro 1.5 MOhm
XM7    y     z     vdd   vdd   sg13_lv_pmos w=20u  l=1u  ng=4
XR1    x     z     vss   rppd  w=0.5u l=326.4u b=0   ; 170 kOhm: gain at x with the short pair, and the load node's pole (R1 on Cq in series with Ca) far enough above the hold loop's crossover with cold fast devices at 1.32 V
XR2    y     z     vss   rppd  w=0.5u l=326.4u b=0

* In ph1 the OTA runs open loop with both inputs at vcm: shorting the load
* nodes keeps them at balance instead of at the gain times the offset.
XMSHN  x     sh    y     vss   sg13_lv_nmos w=1u   l=0.13u ; 5 kOhm against 170 kOhm at x
XMSHP  x     shb   y     vdd   sg13_lv_pmos w=2u   l=0.13u

*==============================================================================
* Output stage
*==============================================================================
* PMOS mirrors of the load; x drives outp, y drives outn
XM5    outp  x     vdd   vdd   sg13_lv_pmos w=2.6u l=2u  ; 0.6 uA, 2 um: ro sets the gain at true DC; width: spare current for the common-mode sinks at slow
XM8    outn  y     vdd   vdd   sg13_lv_pmos w=2.6u l=2u

* Quasi-floating-gate sinks, coupled to the same load node as the PMOS above.
* Thick oxide: no gate tunnelling on q (a thin-oxide sink of this size leaks
* 9 pA at 85 C), and q sits near 0.6 V, so its slewing swing stays above vss.
XMQP   outp  qp    vss   vss   sg13_hv_nmos w=1.2u l=2u  ; takes most of the PMOS's current, and leaves the common-mode sinks theirs: least at slow, where they recover the common mode after each slewing start
XMQN   outn  qn    vss   vss   sg13_hv_nmos w=1.2u l=2u
XCQP   x     qp    cap_cmim w=14.1u l=14.1u             ; 300 fF
XCQN   y     qn    cap_cmim w=14.1u l=14.1u
* Cq against Ca passes 0.55 of the load node's swing: x slews from about
* 0.4 V below rest to vdd, and the whole swing on q would cross vdd at slow
* and vss at fast, where the restoring element's outputs turn round; a
* 0.25 V step on q still raises the sink's current a thousand times.
XCAP   qp    vss   cap_cmim w=12.5u l=12.5u             ; Ca 235 fF
XCAN   qn    vss   cap_cmim w=12.5u l=12.5u

* common-mode sinks, driven by the common-mode error amplifier. Thick oxide:
* a thin-oxide sink's current moves far more with its drain voltage, so the
* pair, one at the low output and one at the high, carried a differential
* current that vanished while the loop cut them off after each slewing
* start, and the differential output moved with it past the settling read
* (design notes, settling at slow with device mismatch).
XMCP   outp  ncm   vss   vss   sg13_hv_nmos w=2u   l=1u  ; the rest of the PMOS's current; W/L 2 for the mirror's current density, short for a small gate on ncm, whose pole on Rz lies near the common-mode loop's crossover
XMCN   outn  ncm   vss   vss   sg13_hv_nmos w=2u   l=1u

*==============================================================================
* QFG reference
*==============================================================================
XMHP   href  vbp   vdd   vdd   sg13_lv_pmos w=1.6u l=1u  ; 1 uA
XMHD   href  href  vss   vss   sg13_hv_nmos w=4u   l=1u  ; sink replica: sets q and, through XMT1, the restoring tails

*==============================================================================
* QFG restoring elements
*==============================================================================
* A bounded transconductor returns each island q + h to href:
* I = It tanh(dv / 2 n Ut), G = It / 2 n Ut, set by the tail current It
* (about 190 pA at tt; with l = 5 um, G was 5.1 nS at fast, 0.14 ms). It is a
* five-transistor follower whose input and output are h, which samples q in
* ph1, when the load nodes are shorted and q is at rest: the 0.3 V slewing
* swings of q reach neither the pair (a follower input on q is dragged
* along and pumps its tail capacitance from q) nor the mirror (drain-gate
* kicks on a picoamp gate rectify in the exponential). In ph2 the element
* charges h alone, and h shares that charge with q in the next ph1.
* On q: only switches to h, the sampling switch (off in ph2 with its gate
* 0.3 V or more above q) and the preset switch; their channel currents stay
* inside the island. Picoamp nodes are kept small: each settles on C n Ut / I.
* The sampling switch is a PMOS alone: an lv NMOS beside it, on in ph1 with
* its gate at vdd, tunnels 20 pA into the island at fast, and is off at slow.
* The preset switches are of least width: a thin-oxide PMOS gives the island
* about 1.6 pA a 0.3 um side at fast (junction from the well at vdd, gate
* overlap from porb), which moves the fixed point away from the preset.
* Without a q-h preset, q floats while the OTA saturates under por and
* dumps 0.4 pC on href at the last ph1 before the release (5.98 mV at slow).
* An NMOS with source and drain on h and gate at vss draws about what the
* PMOS give (3 pA at fast, 0.4 pA at tt, 0.04 pA at slow), mostly through its
* gate overlaps, so the fixed point stays near the preset.
* side p
XMSWP  qp    shb   hp    vdd   sg13_lv_pmos w=0.15u l=0.5u ; samples q in ph1: about 100 kOhm at every corner, least injection
XMPPP  qp    porb  hp    vdd   sg13_lv_pmos w=0.15u l=0.5u ; preset: q and h on href while por is high
XMPNP  qp    por   hp    vss   sg13_lv_nmos w=0.15u l=0.5u ; least w; l as the sampling switch, for the drawn gate contact
XMRPP  hp    porb  href  vdd   sg13_lv_pmos w=0.15u l=0.5u
XMRNP  hp    por   href  vss   sg13_lv_nmos w=0.15u l=0.5u
XCHP   hp    vss   cap_cmim w=11.5u l=11.5u             ; Ch 200 fF: holds h in ph2, about 1 mV of charge injection
XMDP   hp    vss   hp    vss   sg13_lv_nmos w=2u   l=0.5u ; leakage balance, 3 pA out of h at fast
XMGAP  lap   href  tp    vss   sg13_hv_nmos w=1u   l=4u  ; pair, long: 0.4 V between the drains, DIBL
XMGBP  hp    hp    tp    vss   sg13_hv_nmos w=1u   l=4u  ; gate and drain on h: unity feedback
XMLAP  lap   lap   vdd   vdd   sg13_hv_pmos w=0.3u l=1u  ; mirror, small: its gate settles on little charge
XMPUP  hp    lap   vdd   vdd   sg13_hv_pmos w=0.3u l=1u  ; push; l = 4 um starts too slowly at slow
XMTP   tp    t2    vss   vss   sg13_hv_nmos w=0.45u l=8u ; It: G 1.8 / 2.8 / 4.0 nS at slow / tt / fast, tau 215 to 580 us; at 0.3 um the islands read 3.7 mV off at slow after 20 periods
* side n
XMSWN  qn    shb   hn    vdd   sg13_lv_pmos w=0.15u l=0.5u
XMPPN  qn    porb  hn    vdd   sg13_lv_pmos w=0.15u l=0.5u
XMPNN  qn    por   hn    vss   sg13_lv_nmos w=0.15u l=0.5u
XMRPN  hn    porb  href  vdd   sg13_lv_pmos w=0.15u l=0.5u
XMRNN  hn    por   href  vss   sg13_lv_nmos w=0.15u l=0.5u
XCHN   hn    vss   cap_cmim w=11.5u l=11.5u
XMDN   hn    vss   hn    vss   sg13_lv_nmos w=2u   l=0.5u
XMGAN  lan   href  tn    vss   sg13_hv_nmos w=1u   l=4u
XMGBN  hn    hn    tn    vss   sg13_hv_nmos w=1u   l=4u
XMLAN  lan   lan   vdd   vdd   sg13_hv_pmos w=0.3u l=1u
XMPUN  hn    lan   vdd   vdd   sg13_hv_pmos w=0.3u l=1u
XMTN   tn    t2    vss   vss   sg13_hv_nmos w=0.45u l=8u

* Tail current: 1 uA divided about 12000 times in three mirrors. Thick oxide
* throughout: a thin-oxide NMOS of this size carries 1 nA at VGS = 0 at 85 C.
* The t2 gates are kept small: at slow, 0.3 nA into 20 fF of tail gates (tried)
* took 25 us to start the tails.
XMT1   t1    href  vss   vss   sg13_hv_nmos w=0.3u l=10u ; 7.5 nA, 1/133 of XMHD
XMT2   t1    t1    vdd   vdd   sg13_hv_pmos w=0.3u l=1u  ; diode
XMT3   t2    t1    vdd   vdd   sg13_hv_pmos w=0.3u l=2.5u ; 1 to 3 nA: charges the t2 gates within the preset
XMT4   t2    t2    vss   vss   sg13_hv_nmos w=3u   l=1u  ; diode

* Wake-up: while por is high a bounded current charges the t2 gates in
* tens of nanoseconds and runs the tails far over their working current, so each
* mirror gate (lap, lan) is pulled below its working level during the
* preset instead of slewing down to it at It/2 afterwards (at slow, 16 mV/us
* over 0.3 V: the follower woke 15 to 20 us after power-up). From below,
* the overdriven diode returns it within a few C n Ut / (It/2).
XMWK   wk    vbp   vdd   vdd   sg13_lv_pmos w=0.6u l=4u  ; about 100 nA: at 50 nA the islands read 0.2 to 0.4 mV farther at slow
XMWS   t2    porb  wk    vdd   sg13_hv_pmos w=0.3u l=1u  ; thick oxide: off, it leaks nothing into t2

* Preset: por ties each island to href through the switches above, in tens
* of nanoseconds. A tail boosted to 600 nA (tried) left the mirror gates far
* off, and their charge drained at C n Ut / t, some 40 aC a period 40 us
* later; the wake-up above feeds t2 about 100 nA and runs them less far. Once
* por falls the h-href switch holds the millivolts between h and href.
XMIPP  porb  por   vdd   vdd   sg13_lv_pmos w=0.3u l=0.13u ; por inverted for the preset switches
XMIPN  porb  por   vss   vss   sg13_lv_nmos w=0.3u l=0.13u

*==============================================================================
* Common-mode error amplifier
*==============================================================================
* cmfb (vbcm plus the output common-mode error, from the SC CMFB) is compared
* with ib, the replica of vbcm; the gain ahead of the sinks gives the loop DC
* gain, so the error no longer equals the sink's current change over its gm.
XMET   et    vbp   vdd   vdd   sg13_lv_pmos w=3.2u l=1u  ; tail, 0.4 of XMPREF: 3.2 uA at tt
XME1   ed    cmfb  et    vdd   sg13_lv_pmos w=4u   l=1u  ; sense side
XME2   ncm   ib    et    vdd   sg13_lv_pmos w=4u   l=1u  ; reference side, output
XMEL1  ed    ed    vss   vss   sg13_hv_nmos w=18u  l=1u  ng=9 ; 1.6 uA diode at tt, near the sinks' current density: ed sits near ncm
XMEL2  ncm   ed    vss   vss   sg13_hv_nmos w=18u  l=1u  ng=9 ; output; thick oxide as the sinks, so the mirror is balanced at ncm's level; short, for little capacitance on ncm
* lead-lag: integrator on Ci, zero at 1/(2 pi Rz Ci), about 500 kHz, under
* the loop's crossover. Above it the loop gain is Rz times the sinks' gm,
* which follows their current, a remainder of the PMOS's: several times more
* with cold fast devices at 1.32 V than at slow. The loop crosses highest
* there, near the pole of Rz on ncm (the sinks' gates, the mirror's drain
* and their wiring), and Rz is rhigh, 11 % over its 27 C value at -20 C; Rz
* is sized for margin there. Each hold phase starts with a common-mode
* spike of some 100 mV while the outputs slew, which the integrator takes
* in; the hold-end error at slow is what remains of it when the read comes,
* a tail on Rz Ci that the small Ci keeps short.
XRZ    ncm   cz    vss   rhigh w=0.5u l=123.2u b=0   ; 400 kOhm at tt
XCI1   cz    vss   cap_cmim w=23.1u l=23.1u             ; Ci 0.8 pF

.ends ota
