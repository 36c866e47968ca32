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

* Ct bottom plate: test levels under test, vcm otherwise; in ph2 tstn for an
* injection, tstp for a reference (t1o, tinj: self-test comparator section)
XAT1   t1    t1o   tst_en vdd vss sg13g2_and2_1
XIT1   t1b   t1    vdd vss sg13g2_inv_1
XAT2   t2    p2    tinj  vdd vss sg13g2_and2_1
XIT2   t2b   t2    vdd vss sg13g2_inv_1

* Preset release retimed to the fall of ph1e, after one whole ph1, so the QFG
* and CMFB capacitors are released with the summing nodes, never while the
* OTA slews. D is tied high: only the reset moves when por falls (Q = pors,
* Q_N = porq).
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
* Switched-capacitor network
*==============================================================================
* ph1 resets, no auto-zero: summing nodes to vcm until ph1e falls (bottom-plate
* sampling), outputs clamped to vcm through ph1 so Cf starts empty; ph2 puts
* the Cs bottom plates on vcm: vout_diff = (Cs/Cf) vin_diff.
Xnet   vinp  vinn  sump  sumn  voutp voutn tstp  tstn  vcm   vcm   vcm
+      sin   sinb  scm   scmb  p1e   p1eb  p1    p1b   t1    t1b   t2    t2b
+      tstb  tst_en vdd  vss   scnet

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

* Double sampling: smp and not cmp_clk, taken at the rise of ph1, marks an
* injection (Ct on tstp in ph1, tstn in ph2); otherwise the period is a
* reference (Ct on tstp through ph2: no test charge, the output holds the
* stage's offset alone). Cleared when not under test. Placed last so the
* blocks above keep their mismatch draws.
XNIN   injd  cmp_clk smp  vdd vss sg13g2_nor2b_1          ; smp and not cmp_clk
XFIN   inj   injb  p1    injd  tst_en vdd vss sg13g2_dfrbp_1
XOT1   t1o   p2    injb  p1    vdd vss sg13g2_a21o_1       ; ph1, or ph2 of a reference
XATI   tinj  tst_en inj  vdd vss sg13g2_and2_1           ; under test and an injection

*==============================================================================
* Wire load estimates
*==============================================================================
* por comes across the chip from its power-on reset
XWPR   por   vss   cparasitic c=20f
XWPB   porb  vss   cparasitic c=5f
.ends jamsa
