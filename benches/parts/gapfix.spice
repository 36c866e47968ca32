*----------------------------------------------------------------------
* gapfix.spice  Opened loop in the non-overlap gap, for the loop deck
*----------------------------------------------------------------------
* Included after loopfix.spice. Between ph1 and ph2 every switch is
* open: Cs floats, the SAR is off, the summing node sees Ct, the OTA
* input and wiring. Own supply and reference, both 0 V until the deck
* solves this fixture alone, as each fixture is (loopfix.spice).
VDDG   vddg  0     0
EVCG   vcmg  0     vcmf  0     0       ; gain 1 when solved
Xg     ga gb gsp gsn gop gon gci gco vcmg vcmg vcmg
+      0 vddg 0 vddg 0 vddg vddg 0 holdfix

* differential injection at the OTA inputs, common-mode pin opened
VIGA   ga    gsn   dc 0 ac 0.5
VIGB   gb    gsp   dc 0 ac 0.5 180
VGC    gci   gco   dc 0 ac 1

*----------------------------------------------------------------------
* DC operating point only (open above 1 Hz), as in loopfix.spice
*----------------------------------------------------------------------
EDGP   dgp   0     vol='v(vcmg) + (v(gop)-v(gon))/2'
EDGN   dgn   0     vol='v(vcmg) - (v(gop)-v(gon))/2'
LDGP   dgp   gsp   1e12
LDGN   dgn   gsn   1e12
ECMG   cmg   0     vol='v(xg.vbcm) + (v(gop)+v(gon))/2 - v(vcmg)'
LCMG   cmg   gco   1e12
EQGP   qgp   0     vol='v(xg.xota.x) + v(dqp)'
EQGN   qgn   0     vol='v(xg.xota.y) + v(dqn)'
LQGP   qgp   xg.xota.qp 1e12
LQGN   qgn   xg.xota.qn 1e12
EMGP   mgp   0     vol='(v(xg.xota.qp) + v(xg.ib))/2'
EMGN   mgn   0     vol='(v(xg.xota.qn) + v(xg.ib))/2'
LMGP   mgp   xg.xota.mp 1e12
LMGN   mgn   xg.xota.mn 1e12
* the floating plates, held where the phase before left them
LGBP   vcmg  xg.xnet.bsp    1e12
LGBN   vcmg  xg.xnet.bsn    1e12
LGSP   vcmg  xg.xsar.sampp  1e12
LGSN   vcmg  xg.xsar.sampn  1e12
LGRTP  vcmg  xg.xcmfb.rtp   1e12
LGRTN  vcmg  xg.xcmfb.rtn   1e12
LGRBP  xg.vbcm xg.xcmfb.rbp 1e12
LGRBN  xg.vbcm xg.xcmfb.rbn 1e12
.nodeset v(xg.xota.sa)={vcm/2} v(xg.xota.sb)={vcm/2} v(xg.xota.x)={vdd-0.45} v(xg.xota.y)={vdd-0.45}
.nodeset v(xg.xota.z)={vdd-0.45} v(gco)=0.3 v(gci)=0.3
.nodeset v(xg.xbias.vn)=0.35 v(xg.xbias.vc)=0.7 v(xg.xbias.vp)={vdd-0.55}
.nodeset v(xg.xbias.sense)={vdd} v(xg.xbias.start)=0 v(xg.ib)=0.35 v(xg.vbcm)=0.35
