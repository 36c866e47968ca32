*------------------------------------------------------------------------------
* cmfb.spice  Switched-capacitor common-mode feedback
*------------------------------------------------------------------------------
.subckt cmfb outp outn cmfb vcm vbcm ph1 ph1b ph2 ph2b por vdd vss

*==============================================================================
* Sense capacitors
*==============================================================================
* cmfb follows vbcm + (output common mode - vcm). Reset in ph1, when the
* stage clamps its outputs to vcm: each capacitor leaves ph1 holding
* (vcm - vbcm), so a disturbance (outputs pulled below vss, which forward
* biases the junctions on cmfb) is gone at the next ph1, not 25 % a period.
XCCP   outp  cmfb  cap_cmim w=10u  l=10u                 ; 150 fF
XCCN   outn  cmfb  cap_cmim w=10u  l=10u                 ; matches XCCP

*==============================================================================
* Refresh capacitors
*==============================================================================
* ph1: Cr holds (vcm - vbcm), as Cc does; ph2: Cr adds to the sense
XCRP   rtp   rbp   cap_cmim w=5.8u l=5.8u                ; 50 fF
XCRN   rtn   rbn   cap_cmim w=5.8u l=5.8u                ; matches XCRP

* ph1: Cr between vcm and vbcm
XNS1P  rtp   ph1   vcm   vss   sg13_lv_nmos w=0.5u l=0.13u ; small: 50 fF, 2 ns settling
XPS1P  rtp   ph1b  vcm   vdd   sg13_lv_pmos w=1u   l=0.13u ; twice the NMOS: vcm is mid-supply
XNS1N  rtn   ph1   vcm   vss   sg13_lv_nmos w=0.5u l=0.13u
XPS1N  rtn   ph1b  vcm   vdd   sg13_lv_pmos w=1u   l=0.13u
XNS2P  rbp   ph1   vbcm  vss   sg13_lv_nmos w=0.5u l=0.13u ; vbcm near 0.3 V: NMOS alone conducts
XNS2N  rbn   ph1   vbcm  vss   sg13_lv_nmos w=0.5u l=0.13u

* ph2: Cr across the sense capacitors
XNS3P  rtp   ph2   outp  vss   sg13_lv_nmos w=0.5u l=0.13u ; full TG: outputs swing 0.4 V either way
XPS3P  rtp   ph2b  outp  vdd   sg13_lv_pmos w=1u   l=0.13u
XNS3N  rtn   ph2   outn  vss   sg13_lv_nmos w=0.5u l=0.13u
XPS3N  rtn   ph2b  outn  vdd   sg13_lv_pmos w=1u   l=0.13u
XNS4P  rbp   ph2   cmfb  vss   sg13_lv_nmos w=0.5u l=0.13u ; cmfb near vbcm: NMOS alone conducts
XNS4N  rbn   ph2   cmfb  vss   sg13_lv_nmos w=0.5u l=0.13u

* ph1: cmfb on vbcm, the outputs on vcm through the stage's clamps
XNS5   cmfb  ph1   vbcm  vss   sg13_lv_nmos w=0.3u l=0.13u ; 450 fF in 3 ns; small: 0.5 mV of injection at cmfb

*==============================================================================
* Preset
*==============================================================================
* por high holds cmfb on vbcm, so Cc leaves reset holding (vcm - vbcm)
XNPR   cmfb  por   vbcm  vss   sg13_lv_nmos w=1u   l=0.13u ; settles 300 fF well inside the 2 us por

*==============================================================================
* Wire load estimate
*==============================================================================
XCWC   cmfb  vss   cparasitic c=5f
XCWRP  rbp   vss   cparasitic c=3f
XCWRN  rbn   vss   cparasitic c=3f
.ends cmfb
