*----------------------------------------------------------------------
* holdfix.spice  Stage around the OTA with its loop opened
*----------------------------------------------------------------------
* The stage's own network cell (scnet), CMFB, bias and SAR load, with the
* OTA inputs (ina, inb) and its cmfb pin (cmfbi) brought out so that a
* bench can inject at them. Phases are static levels: the hold phase
* (p2 high), the sampling phase (p1, p1e high) or the non-overlap gap
* (all low); self-test off, so the network's controls are the stage's
* with tst_en low. rsp, rsn: the summing-node resets' vcm ends, brought
* out for the noise bench's charge probes.
.subckt holdfix ina inb sump sumn voutp voutn cmfbi cmfbo vcm rsp rsn
+ p1 p1b p1e p1eb p2 p2b vdd vss

Xbias  ib    vbcm  vdd   vss   bias
Xota   ina   inb   voutp voutn cmfbi ib vss p1 p1b vdd vss ota
Xcmfb  voutp voutn cmfbo vcm vbcm p1 p1b p2 p2b vss vdd vss cmfb

* network: inputs and test levels at vcm; Cs on the input in p1, on vcm
* in p2; summing nodes reset in p1e, outputs clamped in p1; Ct on vcm
Xnet   vcm   vcm   sump  sumn  voutp voutn vcm   vcm   vcm   rsp   rsn
+      p1    p1b   p2    p2b   p1e   p1eb  p1    p1b   vss   vdd   vss   vdd
+      vdd   vss   vdd   vss   scnet

* test-mode switches, off
XK1P   voutp cop   vss   vdd   vdd vss tgate w_n=2u w_p=4u l=0.13u
XK1N   voutn con   vss   vdd   vdd vss tgate w_n=2u w_p=4u l=0.13u

* SAR converter input
Xsar   voutp voutn vcm p2 p2b p1 p1b vdd vss sarload
.ends holdfix
