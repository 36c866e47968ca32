Jamsa cmloop: phase margin of the common-mode loop in the hold phase
*----------------------------------------------------------------------
* cmloop.sp  Common-mode loop gain through the SC CMFB
*----------------------------------------------------------------------
.include benches/parts/holdfix.spice
.include benches/parts/sarload.spice
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* hold phase with the loop opened (the hold-phase fixture of loopfix.spice)
*----------------------------------------------------------------------
* No clocked stage: the restoring elements and the preset hold each QFG
* gate at href (steady_alt and steady_one print the fixed points within a
* few millivolts of it), so the fixture holds q and its sampled copy h at
* href. The clocked stage's own operating point at t = 0, unpowered, also
* stopped the DC solution of the fixture.
VDDF   vddf  0     {vdd}
VCMF   vcmf  0     {vcm}
Xh     ha hb hsp hsn hop hon hci hco vcmf vcmf vcmf 0 vddf 0 vddf vddf 0 vddf 0 holdfix

* the break at the OTA's cmfb pin: a voltage in series with it in the
* first sweep, a current into the OTA's side in the second, with the series
* source at 0 V (double injection, scripts/loopgain.tcl). A voltage
* injected there alone reads high: the CMFB's sense capacitors behind the
* break are no low impedance against the amplifier's gate and its wiring.
* The differential loop is closed through 0 V at the OTA inputs.
VIHA   ha    hsn   dc 0
VIHB   hb    hsp   dc 0
VHC    hci   hco   dc 0 ac 1
IHC    0     hci   dc 0 ac 0

*----------------------------------------------------------------------
* DC operating point only: 1 Ohm at DC, 1e15 Ohm in the AC sweep (ac=), so
* a transient operating point, should the DC iteration stop, keeps them too
*----------------------------------------------------------------------
* summing nodes at vcm plus the differential output; common mode held as
* the SC CMFB holds it; QFG gates and their sampled copies at href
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
.nodeset v(hop)={vcm} v(hon)={vcm} v(hsp)={vcm} v(hsn)={vcm} v(ha)={vcm} v(hb)={vcm}
.nodeset v(xh.xota.sa)={vcm/2} v(xh.xota.sb)={vcm/2} v(xh.xota.x)={vdd-0.45} v(xh.xota.y)={vdd-0.45}
.nodeset v(xh.xota.z)={vdd-0.45} v(hco)=0.3 v(hci)=0.3

* the fixture's constant-gm core at its intended state, not the
* zero-current one
.nodeset v(xh.xbias.vn)=0.35 v(xh.xbias.vc)=0.7 v(xh.xbias.vp)={vdd-0.55}
.nodeset v(xh.xbias.sense)={vdd} v(xh.xbias.start)=0 v(xh.ib)=0.35 v(xh.vbcm)=0.35

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
.control
set num_threads=1
save all
op
let qfg_held_p_mv = 1000*(v(xh.xota.qp) - v(xh.xota.x))
let qfg_held_n_mv = 1000*(v(xh.xota.qn) - v(xh.xota.y))
let href_v = v(xh.xota.href)
echo "href_v = $&href_v"
echo "qfg_held_p_mv = $&qfg_held_p_mv"
echo "qfg_held_n_mv = $&qfg_held_n_mv"
* first sweep: voltage injection, Tv = -v(CMFB side) / v(OTA side)
ac dec 40 1 1g
set vplot = $curplot
let tv = -v(hco)/v(hci)
* second sweep: 1 A into the OTA's side; what flows back through the
* series source over what enters the OTA
alter @vhc[acmag]=0
alter @ihc[acmag]=1
ac dec 40 1 1g
let iy = i(vhc)
let ti = iy/(1 - iy)
let tv = {$vplot}.tv
* rows: frequency, Tv, Ti (real and imaginary parts), for the post script
set wr_singlescale
wrdata cmloop.txt tv ti
.endc
.end
