*----------------------------------------------------------------------
* loopfix.spice  Clocked stage and opened-loop fixtures for AC
*----------------------------------------------------------------------
* Used by the noise deck. The clocked stage (Xs) gives the QFG charge;
* fixtures Xh (hold phase) and Xp (sampling phase) carry the injections.
* Both hold the stage's own network cell.
.include cells/jamsa.spice
.include benches/parts/drivers.spice
.include benches/parts/clocks.spice
.include benches/parts/sarload.spice
.include benches/parts/stagebench.spice
.include benches/parts/holdfix.spice

*----------------------------------------------------------------------
* clocked stage: supplies the QFG charge
*----------------------------------------------------------------------
VSUP   vsrc  0     pwl(0 0 100n {vdd})
RSUP   vsrc  vdd   1
CDEC   vdd   0     100p      ; on-chip supply decoupling: 1 Ohm x 100 pF = 0.1 ns, ripple passes whole
VREF   vref  0     {vcm}
XRREF  vref  vcm   0     rppd w=2u l=3.8u b=0
XCREF  vcm   0     cap_cmim w=80u l=80u
VPOR   spor  0     pwl(0 0 1n {vdd} 2.5u {vdd} 2.502u 0)
VINP   sinp  0     {vcm+0.1}
VINN   sinn  0     {vcm-0.1}
Xs     vdd vcm sinp sinn spor voutp voutn stagebench

*----------------------------------------------------------------------
* hold phase (h) and sampling phase (s) with the loop opened
*----------------------------------------------------------------------
* The fixtures have a reference of their own: unpowered during the
* transient, their junctions would otherwise load the stage's vcm. Each
* fixture has its own supply and is solved alone: with Xh and Xp powered
* together the operating point fails at slow (each alone converges).
VDDF   vddf  0     0                   ; Xh
VDDP   vddp  0     0                   ; Xp
VCMF   vcmf  0     {vcm}
Xh     ha hb hsp hsn hop hon hci hco vcmf vcmf vcmf
+      0 vddf 0 vddf vddf 0 vddf 0 holdfix
Xp     sa sb ssp ssn sop son sci sco vcmf prp prn
+      vddp 0 vddp 0 0 vddp vddp 0 holdfix

* island charge of the sampling phase: the current from vcm through each
* summing-node reset, integrated on 0.5 pF (noise bench)
VRSP   vcmf  prp   0
VRSN   vcmf  prn   0
FQP    0     qop   VRSP  1
FQN    0     qon   VRSN  1
CQP    qop   0     0.5p
CQN    qon   0     0.5p
RQP    qop   0     1e15  noisy=0      ; integrator corner 0.3 mHz, below the band
RQN    qon   0     1e15  noisy=0

* voltage injection at the OTA inputs (differential) and at its cmfb pin;
* the two loops are orthogonal in the symmetric stage
VIHA   ha    hsn   dc 0 ac 0.5
VIHB   hb    hsp   dc 0 ac 0.5 180
VISA   sa    ssn   dc 0 ac 0.5
VISB   sb    ssp   dc 0 ac 0.5 180
VHC    hci   hco   dc 0 ac 1
VSC    sci   sco   dc 0 ac 1

*----------------------------------------------------------------------
* DC operating point only (open above 1 Hz)
*----------------------------------------------------------------------
* The fixtures stay unpowered during the transient (uic: the large
* inductors would stall its initial operating point) and are powered for AC.
* floating summing nodes (hold phase) at vcm plus half the differential
* output, a DC loop of the stage's sign (the OTA's inputs are crossed):
* like the stage's own loop it holds them within the OTA's offset of the
* vcm that the reset left (a common-mode path here would admit a dead
* state); in the sampling phase the resets hold them. Common mode held as
* the SC CMFB holds it; QFG gates held at the charge the clocked stage
* reached, and their sampled copies h with them, as each ph1 leaves them
* (free, the picoamp followers on h find no operating point at slow)
EDHP   dhp   0     vol='v(vcmf) + (v(hop)-v(hon))/2'
EDHN   dhn   0     vol='v(vcmf) - (v(hop)-v(hon))/2'
LDHP   dhp   hsp   1e12
LDHN   dhn   hsn   1e12
ECMH   cmh   0     vol='v(xh.vbcm) + (v(hop)+v(hon))/2 - v(vcmf)'
LCMH   cmh   hco   1e12
ECMS   cms   0     vol='v(xp.vbcm) + (v(sop)+v(son))/2 - v(vcmf)'
LCMS   cms   sco   1e12
VDQP   dqp   0     -0.5
VDQN   dqn   0     -0.5
EQHP   qhp   0     vol='v(xh.xota.x) + v(dqp)'
EQHN   qhn   0     vol='v(xh.xota.y) + v(dqn)'
LQHP   qhp   xh.xota.qp 1e12
LQHN   qhn   xh.xota.qn 1e12
LHHP   qhp   xh.xota.hp 1e12
LHHN   qhn   xh.xota.hn 1e12
EQSP   qsp   0     vol='v(xp.xota.x) + v(dqp)'
EQSN   qsn   0     vol='v(xp.xota.y) + v(dqn)'
LQSP   qsp   xp.xota.qp 1e12
LQSN   qsn   xp.xota.qn 1e12
LHSP   qsp   xp.xota.hp 1e12
LHSN   qsn   xp.xota.hn 1e12
.nodeset v(hop)={vcm} v(hon)={vcm} v(hsp)={vcm} v(hsn)={vcm} v(ha)={vcm} v(hb)={vcm}
.nodeset v(xh.xota.sa)={vcm/2} v(xh.xota.sb)={vcm/2} v(xh.xota.x)={vdd-0.45} v(xh.xota.y)={vdd-0.45}
.nodeset v(xh.xota.z)={vdd-0.45} v(hco)=0.3 v(hci)=0.3
.nodeset v(sop)={vcm} v(son)={vcm} v(ssp)={vcm} v(ssn)={vcm} v(sa)={vcm} v(sb)={vcm}
.nodeset v(xp.xota.sa)={vcm/2} v(xp.xota.sb)={vcm/2} v(xp.xota.x)={vdd-0.45} v(xp.xota.y)={vdd-0.45}
.nodeset v(xp.xota.z)={vdd-0.45} v(sco)=0.3 v(sci)=0.3

* the fixtures' constant-gm cores at their intended state, not the
* zero-current one
.nodeset v(xh.xbias.vn)=0.35 v(xh.xbias.vc)=0.7 v(xh.xbias.vp)={vdd-0.55}
.nodeset v(xh.xbias.sense)={vdd} v(xh.xbias.start)=0 v(xh.ib)=0.35 v(xh.vbcm)=0.35
.nodeset v(xp.xbias.vn)=0.35 v(xp.xbias.vc)=0.7 v(xp.xbias.vp)={vdd-0.55}
.nodeset v(xp.xbias.sense)={vdd} v(xp.xbias.start)=0 v(xp.ib)=0.35 v(xp.vbcm)=0.35

