*------------------------------------------------------------------------------
* scnet.spice  Switched-capacitor network of the gain-of-2 stage
*------------------------------------------------------------------------------
* Cs, Cf and Ct of both sides with their switches and plate estimates. The
* stage drives the switch controls from its phases; the opened-loop fixtures
* tie them to static levels.
*   sin   Cs bottom plate on the input         (ph1, not under test)
*   scm   Cs bottom plate on vcm               (ph2, or always under test)
*   rs    summing node on rsp/rsn (vcm)        (ph1e: opens first)
*   cl    output clamp to vcm                  (ph1)
*   t1    Ct on tstp (p side), tstn (n side)   (ph1 under test)
*   t2    Ct on tstn (p side), tstp (n side)   (ph2 under test)
*   t0    Ct on vcm                            (not under test)
* rsp, rsn: reference ends of the summing-node resets, vcm in the stage; a
* noise fixture reads the island charge through them.
.subckt scnet vinp vinn sump sumn voutp voutn tstp tstn vcm rsp rsn
+ sin sinb scm scmb rs rsb cl clb t1 t1b t2 t2b t0 t0b vdd vss

*==============================================================================
* Side p: summing node sump, output voutp, samples vinp
*==============================================================================
XCSP1  sump  bsp   cap_cmim w=18.2u l=18.2u                 ; Cs 1 pF: two Cf units, gain 2
XCSP2  sump  bsp   cap_cmim w=18.2u l=18.2u                 ; second unit
XCFP   sump  voutp cap_cmim w=18.2u l=18.2u                 ; Cf 0.5 pF unit, bottom plate on the output
XCTP   sump  btp   cap_cmim w=12.87u l=12.87u               ; Ct 0.25 pF: test output 2 Ct/Cf = 1 per volt

XS1P   vinp  bsp   sin   sinb  vdd vss tgate w_n=4u  w_p=8u  l=0.13u ; 1 pF tracks the input in 970 ns
XS2P   vcm   bsp   scm   scmb  vdd vss tgate w_n=4u  w_p=8u  l=0.13u ; bottom plate to vcm: ph2 settling, not Ron, limits
XS3P   rsp   sump  rs    rsb   vdd vss tgate w_n=4u  w_p=8u  l=0.13u ; reset: 12 kOhm at slow, tau 25 ns on the 1.9 pF island; p = 2n, least injection
XS4P   vcm   voutp cl    clb   vdd vss tgate w_n=32u w_p=16u l=0.13u ; clamp at most 1 kOhm: 0.60 kOhm at slow vcm; NMOS carries it
XT1P   tstp  btp   t1    t1b   vdd vss tgate w_n=2u  w_p=4u  l=0.13u ; 0.25 pF, static test level
XT2P   tstn  btp   t2    t2b   vdd vss tgate w_n=2u  w_p=4u  l=0.13u ; as XT1P
XT0P   vcm   btp   t0    t0b   vdd vss tgate w_n=2u  w_p=4u  l=0.13u ; as XT1P

*==============================================================================
* Side n: summing node sumn, output voutn, samples vinn
*==============================================================================
XCSN1  sumn  bsn   cap_cmim w=18.2u l=18.2u                 ; as side p
XCSN2  sumn  bsn   cap_cmim w=18.2u l=18.2u                 ; as side p
XCFN   sumn  voutn cap_cmim w=18.2u l=18.2u                 ; as side p
XCTN   sumn  btn   cap_cmim w=12.87u l=12.87u               ; as side p

XS1N   vinn  bsn   sin   sinb  vdd vss tgate w_n=4u  w_p=8u  l=0.13u ; as side p
XS2N   vcm   bsn   scm   scmb  vdd vss tgate w_n=4u  w_p=8u  l=0.13u ; as side p
XS3N   rsn   sumn  rs    rsb   vdd vss tgate w_n=4u  w_p=8u  l=0.13u ; as side p
XS4N   vcm   voutn cl    clb   vdd vss tgate w_n=32u w_p=16u l=0.13u ; as side p
XT1N   tstn  btn   t1    t1b   vdd vss tgate w_n=2u  w_p=4u  l=0.13u ; as side p
XT2N   tstp  btn   t2    t2b   vdd vss tgate w_n=2u  w_p=4u  l=0.13u ; as side p
XT0N   vcm   btn   t0    t0b   vdd vss tgate w_n=2u  w_p=4u  l=0.13u ; as side p

*==============================================================================
* Plate and wire load estimates
*==============================================================================
* cap_cmim carries no plate parasitics: bottom plates about 5 %
XPBSP  bsp   vss   cparasitic c=50f
XPBSN  bsn   vss   cparasitic c=50f
XPBTP  btp   vss   cparasitic c=13f
XPBTN  btn   vss   cparasitic c=13f
XPBFP  voutp vss   cparasitic c=25f
XPBFN  voutn vss   cparasitic c=25f
XWSP   sump  vss   cparasitic c=15f
XWSN   sumn  vss   cparasitic c=15f
XWOP   voutp vss   cparasitic c=30f
XWON   voutn vss   cparasitic c=30f
.ends scnet
