Jamsa loop: phase margin of the differential loop in the hold phase and the gap
*----------------------------------------------------------------------
* loop.sp  Hold-phase and gap differential loop gain, QFG gates held at href
*----------------------------------------------------------------------
* hold: Cs on vcm, SAR tracking (beta about 0.25). Gap between ph1 and
* ph2: Cs floating, SAR off, so only Ct, the OTA input and the wiring
* load the summing node (beta about 0.47) and the loop crosses far
* higher; the OTA is closed-loop there for 30 ns at every period.
* The gap's margin is printed, held to no limit: its second pole is the
* load node's (the LCMFB resistors on Cq in series with Ca), under the
* gap's crossover (10 to 21 MHz, drawn core). The remedies tried are in
* the design notes (the loop in the non-overlap gap).
* The break lies between the summing node and the OTA gate. A voltage
* injected there alone reads high by Cin over the rest of the summing
* node, so a current injection at the same break joins it (double
* injection): pm_deg, the crossovers and beta_hold, beta_gap (|T| over
* the OTA's own gain at 10 kHz, Cin included) are the loop's own.
* No clocked stage: as in ota_ac, the restoring elements hold each QFG
* gate and its sampled copy h at href (steady_alt and steady_one print the
* fixed points within about 2 mV of it). With the clocked stage in the
* deck, or with h free, the fixtures found no operating point at slow.
.include benches/parts/holdfix.spice
.include benches/parts/sarload.spice
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* the two fixtures, each with its own supply, solved together
*----------------------------------------------------------------------
VDDF   vddf  0     {vdd}               ; hold fixture Xh
VDDG   vddg  0     {vdd}               ; gap fixture Xg, solved with Xh
VCMF   vcmf  0     {vcm}
Xh     ha hb hsp hsn hop hon hci hco vcmf vcmf vcmf
+      0 vddf 0 vddf vddf 0 vddf 0 holdfix
Xg     ga gb gsp gsn gop gon gci gco vcmf vcmf vcmf
+      0 vddg 0 vddg 0 vddg vddg 0 holdfix

* the break at the OTA inputs (differential): a voltage in series with it
* in the first sweep, a current into the OTA's side in the second, with
* the series sources at 0 V (double injection, scripts/loopgain.tcl); the
* cmfb pins closed through 0 V
VIHA   ha    hsn   dc 0 ac 0.5
VIHB   hb    hsp   dc 0 ac 0.5 180
IIHA   0     ha    dc 0 ac 0
IIHB   0     hb    dc 0 ac 0 180
VHC    hci   hco   dc 0
VIGA   ga    gsn   dc 0 ac 0.5
VIGB   gb    gsp   dc 0 ac 0.5 180
IIGA   0     ga    dc 0 ac 0
IIGB   0     gb    dc 0 ac 0 180
VGC    gci   gco   dc 0

*----------------------------------------------------------------------
* DC operating point only: 1 Ohm at DC, 1e15 Ohm in the AC sweep (ac=), so
* a transient operating point, should the DC iteration stop, keeps them too
*----------------------------------------------------------------------
* floating summing nodes at vcm plus half the differential output (the
* stage's own DC loop, inputs crossed); common mode held as the SC CMFB
* holds it; QFG gates and h at href; in the gap the floating plates are
* held where the phase before left them
EDHP   dhp   0     vol='v(vcmf) + (v(hop)-v(hon))/2'
EDHN   dhn   0     vol='v(vcmf) - (v(hop)-v(hon))/2'
RDHP   dhp   hsp   1 ac=1e15
RDHN   dhn   hsn   1 ac=1e15
ECMH   cmh   0     vol='v(xh.vbcm) + (v(hop)+v(hon))/2 - v(vcmf)'
RCMH   cmh   hco   1 ac=1e15
EQH    qh    0     vol='v(xh.xota.href)'
RQHP   qh    xh.xota.qp 1 ac=1e15
RQHN   qh    xh.xota.qn 1 ac=1e15
RHHP   qh    xh.xota.hp 1 ac=1e15
RHHN   qh    xh.xota.hn 1 ac=1e15

EDGP   dgp   0     vol='v(vcmf) + (v(gop)-v(gon))/2'
EDGN   dgn   0     vol='v(vcmf) - (v(gop)-v(gon))/2'
RDGP   dgp   gsp   1 ac=1e15
RDGN   dgn   gsn   1 ac=1e15
ECMG   cmg   0     vol='v(xg.vbcm) + (v(gop)+v(gon))/2 - v(vcmf)'
RCMG   cmg   gco   1 ac=1e15
EQG    qg    0     vol='v(xg.xota.href)'
RQGP   qg    xg.xota.qp 1 ac=1e15
RQGN   qg    xg.xota.qn 1 ac=1e15
RHGP   qg    xg.xota.hp 1 ac=1e15
RHGN   qg    xg.xota.hn 1 ac=1e15
RGBP   vcmf  xg.xnet.bsp    1 ac=1e15
RGBN   vcmf  xg.xnet.bsn    1 ac=1e15
RGSP   vcmf  xg.xsar.sampp  1 ac=1e15
RGSN   vcmf  xg.xsar.sampn  1 ac=1e15
RGRTP  vcmf  xg.xcmfb.rtp   1 ac=1e15
RGRTN  vcmf  xg.xcmfb.rtn   1 ac=1e15
RGRBP  xg.vbcm xg.xcmfb.rbp 1 ac=1e15
RGRBN  xg.vbcm xg.xcmfb.rbn 1 ac=1e15

.nodeset v(hop)={vcm} v(hon)={vcm} v(hsp)={vcm} v(hsn)={vcm} v(ha)={vcm} v(hb)={vcm}
.nodeset v(xh.xota.sa)={vcm/2} v(xh.xota.sb)={vcm/2} v(xh.xota.x)={vdd-0.45} v(xh.xota.y)={vdd-0.45}
.nodeset v(xh.xota.z)={vdd-0.45} v(hco)=0.3 v(hci)=0.3
.nodeset v(gop)={vcm} v(gon)={vcm} v(gsp)={vcm} v(gsn)={vcm} v(ga)={vcm} v(gb)={vcm}
.nodeset v(xg.xota.sa)={vcm/2} v(xg.xota.sb)={vcm/2} v(xg.xota.x)={vdd-0.45} v(xg.xota.y)={vdd-0.45}
.nodeset v(xg.xota.z)={vdd-0.45} v(gco)=0.3 v(gci)=0.3

* the OTAs' inner nodes near their working levels: from the nodesets
* above alone, Newton stopped at tt, 1.32 V, -20 C, and the transient
* fallback left the gap fixture off its DC solution
.nodeset v(xh.xota.ncm)=0.65 v(xh.xota.cz)=0.65 v(xh.xota.ed)=0.62 v(xh.xota.et)={vdd-0.52}
.nodeset v(xh.xota.ga)=0.33 v(xh.xota.gb)=0.33 v(xh.xota.da)={vdd-0.69} v(xh.xota.db)={vdd-0.69}
.nodeset v(xg.xota.ncm)=0.65 v(xg.xota.cz)=0.65 v(xg.xota.ed)=0.62 v(xg.xota.et)={vdd-0.52}
.nodeset v(xg.xota.ga)=0.33 v(xg.xota.gb)=0.33 v(xg.xota.da)={vdd-0.69} v(xg.xota.db)={vdd-0.69}

* the fixtures' constant-gm cores at their intended state, not the
* zero-current one
.nodeset v(xh.xbias.vn)=0.35 v(xh.xbias.vc)=0.7 v(xh.xbias.vp)={vdd-0.55}
.nodeset v(xh.xbias.sense)={vdd} v(xh.xbias.start)=0 v(xh.ib)=0.35 v(xh.vbcm)=0.35
.nodeset v(xg.xbias.vn)=0.35 v(xg.xbias.vc)=0.7 v(xg.xbias.vp)={vdd-0.55}
.nodeset v(xg.xbias.sense)={vdd} v(xg.xbias.start)=0 v(xg.ib)=0.35 v(xg.vbcm)=0.35

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* A fixture prints its margin only if its outputs sit within 20 mV of vcm
* and q at href, as the holds set them.
.control
set num_threads=1
save all

* both fixtures at once: the DC solution of each alone, the other
* unpowered with its held nodes forward-biasing its wells, stopped at some
* supply and temperature crossings
op
let hold_cm_mv = 1000*((v(hop) + v(hon))/2 - v(vcmf))
let hold_q_mv = 1000*(v(xh.xota.qp) - v(xh.xota.href))
let gap_cm_mv = 1000*((v(gop) + v(gon))/2 - v(vcmf))
let gap_q_mv = 1000*(v(xg.xota.qp) - v(xg.xota.href))
echo "hold_out_cm_mv = $&hold_cm_mv"
echo "gap_out_cm_mv = $&gap_cm_mv"
set hold_ok = 0
if abs(hold_cm_mv) < 20
  if abs(hold_q_mv) < 1
    set hold_ok = 1
  end
end
set gap_ok = 0
if abs(gap_cm_mv) < 20
  if abs(gap_q_mv) < 1
    set gap_ok = 1
  end
end
* first sweep: voltage injection. Tv = -v(summing side) / v(OTA side);
* the OTA's own gain from its inputs, to refer the loop gain by
ac dec 40 1 1g
set vplot = $curplot
let tvh = -(v(hsn) - v(hsp))/(v(ha) - v(hb))
let aoh = (v(hop) - v(hon))/(v(hb) - v(ha))
let tvg = -(v(gsn) - v(gsp))/(v(ga) - v(gb))
let aog = (v(gop) - v(gon))/(v(gb) - v(ga))
* second sweep: 1 A of differential current into the OTA's side; what
* flows back through the series sources over what enters the OTA
alter @viha[acmag]=0
alter @vihb[acmag]=0
alter @iiha[acmag]=0.5
alter @iihb[acmag]=0.5
alter @viga[acmag]=0
alter @vigb[acmag]=0
alter @iiga[acmag]=0.5
alter @iigb[acmag]=0.5
ac dec 40 1 1g
let iyh = i(viha) - i(vihb)
let tih = iyh/(1 - iyh)
let iyg = i(viga) - i(vigb)
let tig = iyg/(1 - iyg)
let tvh = {$vplot}.tvh
let aoh = {$vplot}.aoh
let tvg = {$vplot}.tvg
let aog = {$vplot}.aog
* rows: frequency, Tv, Ti, A (real and imaginary parts), for the post
* script; a fixture off its operating point writes none
set wr_singlescale
if $hold_ok > 0
  wrdata loop_hold.txt tvh tih aoh
else
  echo "hold fixture: operating point failed"
end
if $gap_ok > 0
  wrdata loop_gap.txt tvg tig aog
else
  echo "gap fixture: operating point failed"
end
.endc
.end
