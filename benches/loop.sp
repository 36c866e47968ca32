Jamsa loop: phase margin of the differential loop in the hold phase and the gap
*----------------------------------------------------------------------
* loop.sp  Hold-phase and gap differential loop gain, QFG gates held at href
*----------------------------------------------------------------------
* hold: Cs on vcm, SAR tracking (beta about 0.26). Gap between ph1 and
* ph2: Cs floating, SAR off, so only Ct, the OTA input and the wiring
* load the summing node (beta about 0.53) and the loop crosses far
* higher; the OTA is closed-loop there for 30 ns at every period.
* The gap's margin is printed, held to no limit: its second pole is the
* load node's (about 5 MHz: the LCMFB resistors on Cq in series with Ca),
* under the gap's crossover (12 to 19 MHz, drawn core). Tried: 1.25 pF
* between the outputs gave 49 / 53 / 50 deg at tt / slow / fast
* (schematic), hold 75 deg, settling at slow 0.106 mV, but the slower
* differential steps left the output common mode 2.2 mV lower at the hold's
* end (steady_alt -4.9 mV at tt, against 5 mV); 2.5 pF a side to vss gave
* the same margins (drawn core) and loads the common-mode loop too.
* The injection sits between the summing node and the OTA gate, so its
* source drives the gate: beta_hold and beta_gap leave Cin out, and the
* crossovers read high by Cin over the rest of the summing node.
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

* voltage injection at the OTA inputs (differential) and at the cmfb pins
VIHA   ha    hsn   dc 0 ac 0.5
VIHB   hb    hsp   dc 0 ac 0.5 180
VHC    hci   hco   dc 0
VIGA   ga    gsn   dc 0 ac 0.5
VIGB   gb    gsp   dc 0 ac 0.5 180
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
ac dec 20 1k 1g
let th = -(v(hsn) - v(hsp))/(v(ha) - v(hb))
let thdb = db(th)
let thph = 180/pi*cph(th)
meas ac t0_db find thdb at=1k
meas ac ugf_hz when thdb=0
meas ac ph_u find thph when thdb=0
* feedback factor: loop gain over the OTA's own gain, at 10 kHz
let aota = (v(hop) - v(hon))/(v(hb) - v(ha))
let bh = abs(th/aota)
meas ac beta_hold find bh at=10k
let pm_deg = 180 + ph_u
let ugf_mhz = ugf_hz/1e6
if $hold_ok > 0
  echo "t0_db = $&t0_db"
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
  echo "beta_hold = $&beta_hold"
else
  echo "hold fixture: operating point failed"
end

let tg = -(v(gsn) - v(gsp))/(v(ga) - v(gb))
let tgdb = db(tg)
let tgph = 180/pi*cph(tg)
meas ac ugf_gap_hz when tgdb=0
meas ac ph_gap find tgph when tgdb=0
let agap = (v(gop) - v(gon))/(v(gb) - v(ga))
let bg = abs(tg/agap)
meas ac beta_gap find bg at=10k
let pm_gap_deg = 180 + ph_gap
let ugf_gap_mhz = ugf_gap_hz/1e6
if $gap_ok > 0
  echo "pm_gap_deg = $&pm_gap_deg"
  echo "ugf_gap_mhz = $&ugf_gap_mhz"
  echo "beta_gap = $&beta_gap"
else
  echo "gap fixture: operating point failed"
end
.endc
.end
