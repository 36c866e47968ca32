*----------------------------------------------------------------------
* holdfix.spice  Stage around the OTA with its loop opened
*----------------------------------------------------------------------
* The capacitors, switches, CMFB, bias and SAR load of jamsa.spice, with
* the OTA inputs (ina, inb) and its cmfb pin (cmfbi) brought out so that a
* bench can inject at them. Phases are static levels: the hold phase
* (p2 high) or the sampling phase (p1, p1e high). Keep it equal to the
* stage netlist.
.subckt holdfix ina inb sump sumn voutp voutn cmfbi cmfbo vcm
+ p1 p1b p1e p1eb p2 p2b vdd vss

Xbias  ib    vbcm  vdd   vss   bias
Xota   ina   inb   voutp voutn cmfbi ib vss p1 p1b vdd vss ota
Xcmfb  voutp voutn cmfbo vcm vbcm p1 p1b p2 p2b vss vdd vss cmfb

* side p
XCSP1  sump  bsp   cap_cmim w=18.2u l=18.2u
XCSP2  sump  bsp   cap_cmim w=18.2u l=18.2u
XCFP   sump  voutp cap_cmim w=18.2u l=18.2u
XCTP   sump  btp   cap_cmim w=12.87u l=12.87u
XCZP   czp   vss   cap_cmim w=36.5u l=36.5u
XS1P   vcm   bsp   p1    p1b   vdd vss tgate w_n=4u w_p=8u l=0.13u
XS2P   vcm   bsp   p2    p2b   vdd vss tgate w_n=4u w_p=8u l=0.13u
XS3P   sump  voutp p1e   p1eb  vdd vss tgate w_n=8u w_p=16u l=0.13u
XS4P   voutp czp   p1    p1b   vdd vss tgate w_n=8u w_p=16u l=0.13u
XS5P   vcm   czp   p2    p2b   vdd vss tgate w_n=2u w_p=4u l=0.13u
XT0P   vcm   btp   vdd   vss   vdd vss tgate w_n=2u w_p=4u l=0.13u

* side n
XCSN1  sumn  bsn   cap_cmim w=18.2u l=18.2u
XCSN2  sumn  bsn   cap_cmim w=18.2u l=18.2u
XCFN   sumn  voutn cap_cmim w=18.2u l=18.2u
XCTN   sumn  btn   cap_cmim w=12.87u l=12.87u
XCZN   czn   vss   cap_cmim w=36.5u l=36.5u
XS1N   vcm   bsn   p1    p1b   vdd vss tgate w_n=4u w_p=8u l=0.13u
XS2N   vcm   bsn   p2    p2b   vdd vss tgate w_n=4u w_p=8u l=0.13u
XS3N   sumn  voutn p1e   p1eb  vdd vss tgate w_n=8u w_p=16u l=0.13u
XS4N   voutn czn   p1    p1b   vdd vss tgate w_n=8u w_p=16u l=0.13u
XS5N   vcm   czn   p2    p2b   vdd vss tgate w_n=2u w_p=4u l=0.13u
XT0N   vcm   btn   vdd   vss   vdd vss tgate w_n=2u w_p=4u l=0.13u

* test-mode switches, off
XK1P   voutp cop   vss   vdd   vdd vss tgate w_n=2u w_p=4u l=0.13u
XK1N   voutn con   vss   vdd   vdd vss tgate w_n=2u w_p=4u l=0.13u

* SAR converter input
Xsar   voutp voutn vcm p2 p2b p1 p1b vdd vss sarload

* plate and wire load estimates, as in the stage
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
.ends holdfix
