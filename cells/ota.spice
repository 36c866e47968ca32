*------------------------------------------------------------------------------
* ota.spice  Super class-AB QFG OTA, fully differential
*------------------------------------------------------------------------------
.subckt ota inp inn outp outn cmfb ib por sh shb vdd vss

*==============================================================================
* Bias references
*==============================================================================
* ib carries 2.5 uA from the bias block; vbn and vbp serve every mirror below
XMREF  ib    ib    vss   vss   sg13_lv_nmos w=8u   l=4u  ; 2.5 uA reference diode, long: lv NMOS VA is 1.5 V at 1 um
XMNB   vbp   ib    vss   vss   sg13_lv_nmos w=16u  l=4u  ; 5 uA into the PMOS reference
XMPREF vbp   vbp   vdd   vdd   sg13_lv_pmos w=8u   l=1u  ; 5 uA diode, Vdsat about 0.1 V

*==============================================================================
* FVF level shifters, cross-coupled adaptive bias
*==============================================================================
* Flipped voltage followers hold the sources of the input pair at the opposite
* input less one VGS, so the pair sees twice the input and its current is not
* limited by the bias (thesis, sections 2.2.2 and 2.2.3.1).
* side a follows inn, side b follows inp
XM1A   da    inn   sa    vss   sg13_lv_nmos w=20u  l=2u  ; follower, matched to the pair
XMPA   da    vbp   vdd   vdd   sg13_lv_pmos w=16u  l=1u  ng=4 ; 10 uA follower + 5 uA shift
XRLA   da    ga    vss   rppd  w=0.5u l=135u b=0     ; 70 kOhm, 0.35 V shift keeps M1A saturated at fast
XMLA   ga    ib    vss   vss   sg13_lv_nmos w=16u  l=4u  ; 5 uA through the level shift
XM2A   sa    ga    vss   vss   sg13_lv_nmos w=10u  l=0.5u ; FVF shunt, sinks follower plus pair current

XM1B   db    inp   sb    vss   sg13_lv_nmos w=20u  l=2u
XMPB   db    vbp   vdd   vdd   sg13_lv_pmos w=16u  l=1u  ng=4
XRLB   db    gb    vss   rppd  w=0.5u l=135u b=0
XMLB   gb    ib    vss   vss   sg13_lv_nmos w=16u  l=4u
XM2B   sb    gb    vss   vss   sg13_lv_nmos w=10u  l=0.5u

*==============================================================================
* Input pair
*==============================================================================
* gate inp, source held at inn - VGS: quiescent current equals the follower's
XM1    x     inp   sa    vss   sg13_lv_nmos w=20u  l=2u  ; 10 uA, gm 200 uS, 2 um for ro
XM2    y     inn   sb    vss   sg13_lv_nmos w=20u  l=2u

*==============================================================================
* Active load with local common-mode feedback
*==============================================================================
XM6    x     z     vdd   vdd   sg13_lv_pmos w=20u  l=1u  ; 10 uA load, ro 1.5 MOhm
XM7    y     z     vdd   vdd   sg13_lv_pmos w=20u  l=1u
XR1    x     z     vss   rppd  w=0.5u l=384u b=0     ; 200 kOhm: sets the gain at x, X pole near 16 MHz
XR2    y     z     vss   rppd  w=0.5u l=384u b=0

* In ph1 the OTA runs open loop with both inputs at vcm: shorting the load
* nodes keeps them at balance instead of at the gain times the offset.
XMSHN  x     sh    y     vss   sg13_lv_nmos w=1u   l=0.13u ; 5 kOhm against 200 kOhm at x
XMSHP  x     shb   y     vdd   sg13_lv_pmos w=2u   l=0.13u

*==============================================================================
* Output stage
*==============================================================================
* PMOS mirrors of the load; x drives outp, y drives outn
XM5    outp  x     vdd   vdd   sg13_lv_pmos w=1.2u l=1u  ; 0.6 uA, PMOS VA 20 V
XM8    outn  y     vdd   vdd   sg13_lv_pmos w=1.2u l=1u

* quasi-floating-gate sinks, coupled to the same load node as the PMOS above
XMQP   outp  qp    vss   vss   sg13_lv_nmos w=2.4u l=4u  ; 0.55 uA at vbn, long: lv NMOS VA
XMQN   outn  qn    vss   vss   sg13_lv_nmos w=2.4u l=4u
XCQP   x     qp    cap_cmim w=14.1u l=14.1u             ; 300 fF, four times the gate
XCQN   y     qn    cap_cmim w=14.1u l=14.1u

* common-mode control sinks
XMCP   outp  cmfb  vss   vss   sg13_lv_nmos w=1.6u l=4u  ; 0.3 uA at vbcm, a third of the sink
XMCN   outn  cmfb  vss   vss   sg13_lv_nmos w=1.6u l=4u

*==============================================================================
* QFG bias: anti-series pseudo-resistors and preset
*==============================================================================
* Each pair has its gates on the middle node: whichever the polarity, one
* device sits at VSG = 0 and limits the current, so a swing is not rectified.
* PMOS in the vdd well keep their junctions reverse biased while the gate
* swings below vss during slewing.
XMRP1  qp    mp    mp    vdd   sg13_lv_pmos w=0.3u l=1u  ; about 100 GOhm at VSG = 0
XMRP2  ib    mp    mp    vdd   sg13_lv_pmos w=0.3u l=1u
XMRN1  qn    mn    mn    vdd   sg13_lv_pmos w=0.3u l=1u
XMRN2  ib    mn    mn    vdd   sg13_lv_pmos w=0.3u l=1u
* por high ties each gate to its bias. The gate swings 0.25 V below vss while
* the OTA slews, which turns an off NMOS on: two long devices in series keep
* that leakage small.
XMSP1  qp    por   sp    vss   sg13_lv_nmos w=0.15u l=4u
XMSP2  sp    por   ib    vss   sg13_lv_nmos w=0.15u l=4u
XMSN1  qn    por   sn    vss   sg13_lv_nmos w=0.15u l=4u
XMSN2  sn    por   ib    vss   sg13_lv_nmos w=0.15u l=4u

*==============================================================================
* Wire load estimate
*==============================================================================
XCWX   x     vss   cparasitic c=10f
XCWY   y     vss   cparasitic c=10f
XCWO1  outp  vss   cparasitic c=15f
XCWO2  outn  vss   cparasitic c=15f
.ends ota
