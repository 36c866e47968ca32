*------------------------------------------------------------------------------
* jamsa.spice  Switched-capacitor gain-of-2 stage with self-test
*------------------------------------------------------------------------------
.subckt jamsa vinp vinn voutp voutn vcm ph1 ph1e ph2 por tst_en thr_sel smp
+ cmp_clk cmp_q tstp tstn thlp thln thhp thhn vdd vss

*==============================================================================
* Clocks and control
*==============================================================================
Xclk   ph1 ph1e ph2 p1 p1b p1e p1eb p2 p2b vdd vss clkbuf

XITE   tstb  tst_en vdd vss sg13g2_inv_1
XITR   thrb  thr_sel vdd vss sg13g2_inv_1

* Cs bottom plate: input in ph1 unless under test, vcm otherwise
XASI   sin   p1    tstb  vdd vss sg13g2_and2_1
XISI   sinb  sin   vdd vss sg13g2_inv_1
XOSC   scm   p2    tst_en vdd vss sg13g2_or2_1
XISC   scmb  scm   vdd vss sg13g2_inv_1

* Ct bottom plate: test levels under test, vcm otherwise
XAT1   t1    p1    tst_en vdd vss sg13g2_and2_1
XIT1   t1b   t1    vdd vss sg13g2_inv_1
XAT2   t2    p2    tst_en vdd vss sg13g2_and2_1
XIT2   t2b   t2    vdd vss sg13g2_inv_1

* Preset release retimed to the fall of ph1e, after one whole ph1, so the QFG
* and CMFB capacitors are never released while the OTA slews. D is tied high:
* only the reset moves when por falls (Q = pors, Q_N = porq).
XIPR   porb  por   vdd vss sg13g2_inv_1
XFPR   pors  porq  p1eb  vdd   porb  vdd vss sg13g2_dfrbp_1

* Outputs held at vcm during the preset, so the CMFB sense capacitors store
* (vcm - vbcm) and each QFG capacitor the quiescent load-node voltage; the
* common-mode loop is never opened with the outputs free.
XPOP   voutp vcm   porq  pors  vdd vss tgate w_n=2u w_p=4u l=0.13u
XPON   voutn vcm   porq  pors  vdd vss tgate w_n=2u w_p=4u l=0.13u

*==============================================================================
* Bias, OTA, CMFB
*==============================================================================
Xbias  ib    vbcm  vdd   vss   bias
Xota   sumn  sump  voutp voutn cmfb ib porq p1 p1b vdd vss ota
Xcmfb  voutp voutn cmfb vcm vbcm p1 p1b p2 p2b porq vdd vss cmfb

*==============================================================================
* Side p: output voutp, samples vinp
*==============================================================================
XCSP1  sump  bsp   cap_cmim w=18.2u l=18.2u              ; Cs, two units of Cf
XCSP2  sump  bsp   cap_cmim w=18.2u l=18.2u
XCFP   sump  voutp cap_cmim w=18.2u l=18.2u              ; Cf 0.5 pF unit
XCTP   sump  btp   cap_cmim w=12.87u l=12.87u            ; Ct 0.25 pF
XCZP   czp   vss   cap_cmim w=36.5u l=36.5u              ; Cz 2 pF, ph1 only

XS1P   vinp  bsp   sin   sinb  vdd vss tgate w_n=4u w_p=8u l=0.13u ; 1 pF: 6 kOhm at slow near vcm
XS2P   vcm   bsp   scm   scmb  vdd vss tgate w_n=4u w_p=8u l=0.13u ; 12 kOhm at vcm at slow
XS3P   sump  voutp p1e   p1eb  vdd vss tgate w_n=8u w_p=16u l=0.13u ; reset: 6 kOhm at slow, pole above the ph1 loop
XS4P   voutp czp   p1    p1b   vdd vss tgate w_n=8u w_p=16u l=0.13u ; 2 pF: 6 kOhm at slow
XS5P   vcm   czp   p2    p2b   vdd vss tgate w_n=2u w_p=4u l=0.13u
XT1P   tstp  btp   t1    t1b   vdd vss tgate w_n=2u w_p=4u l=0.13u
XT2P   tstn  btp   t2    t2b   vdd vss tgate w_n=2u w_p=4u l=0.13u
XT0P   vcm   btp   tstb  tst_en vdd vss tgate w_n=2u w_p=4u l=0.13u

*==============================================================================
* Side n: output voutn, samples vinn
*==============================================================================
XCSN1  sumn  bsn   cap_cmim w=18.2u l=18.2u
XCSN2  sumn  bsn   cap_cmim w=18.2u l=18.2u
XCFN   sumn  voutn cap_cmim w=18.2u l=18.2u
XCTN   sumn  btn   cap_cmim w=12.87u l=12.87u
XCZN   czn   vss   cap_cmim w=36.5u l=36.5u

XS1N   vinn  bsn   sin   sinb  vdd vss tgate w_n=4u w_p=8u l=0.13u
XS2N   vcm   bsn   scm   scmb  vdd vss tgate w_n=4u w_p=8u l=0.13u
XS3N   sumn  voutn p1e   p1eb  vdd vss tgate w_n=8u w_p=16u l=0.13u
XS4N   voutn czn   p1    p1b   vdd vss tgate w_n=8u w_p=16u l=0.13u
XS5N   vcm   czn   p2    p2b   vdd vss tgate w_n=2u w_p=4u l=0.13u
XT1N   tstn  btn   t1    t1b   vdd vss tgate w_n=2u w_p=4u l=0.13u
XT2N   tstp  btn   t2    t2b   vdd vss tgate w_n=2u w_p=4u l=0.13u
XT0N   vcm   btn   tstb  tst_en vdd vss tgate w_n=2u w_p=4u l=0.13u

*==============================================================================
* Self-test comparator
*==============================================================================
XCMP   cop   con   thp   thn   vcm smp cmp_clk cmp_q vdd vss comparator
XK1P   voutp cop   tst_en tstb vdd vss tgate w_n=2u w_p=4u l=0.13u
XK1N   voutn con   tst_en tstb vdd vss tgate w_n=2u w_p=4u l=0.13u
XKLP   thlp  thp   thrb  thr_sel vdd vss tgate w_n=2u w_p=4u l=0.13u
XKLN   thln  thn   thrb  thr_sel vdd vss tgate w_n=2u w_p=4u l=0.13u
XKHP   thhp  thp   thr_sel thrb vdd vss tgate w_n=2u w_p=4u l=0.13u
XKHN   thhn  thn   thr_sel thrb vdd vss tgate w_n=2u w_p=4u l=0.13u

*==============================================================================
* Plate and wire load estimates
*==============================================================================
* cap_cmim carries no plate parasitics: bottom plates about 5 %
XPBSP  bsp   vss   cparasitic c=50f
XPBSN  bsn   vss   cparasitic c=50f
XPBTP  btp   vss   cparasitic c=13f
XPBTN  btn   vss   cparasitic c=13f
XPBZP  czp   vss   cparasitic c=20f
XPBZN  czn   vss   cparasitic c=20f
XPBFP  voutp vss   cparasitic c=25f
XPBFN  voutn vss   cparasitic c=25f
XWSP   sump  vss   cparasitic c=15f
XWSN   sumn  vss   cparasitic c=15f
XWOP   voutp vss   cparasitic c=30f
XWON   voutn vss   cparasitic c=30f

* por comes across the chip from its power-on reset
XWPR   por   vss   cparasitic c=20f
XWPB   porb  vss   cparasitic c=5f
.ends jamsa
