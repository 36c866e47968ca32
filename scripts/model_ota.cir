Jamsa model bench, block run: OTA gain and feedback factor in the hold phase
*----------------------------------------------------------------------
* model_ota.cir  written out by scripts/model.tcl at each corner
*----------------------------------------------------------------------
* The include paths and the probes are filled in by model.tcl:
* the corner's models and cells, the project's root, and one kit
* capacitor probe per capacitor class of the stage's network cell.
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/parts/holdfix.spice"
.include "@ROOT@/benches/parts/sarload.spice"

*----------------------------------------------------------------------
* hold phase with the loop opened: the fixture of the ota_ac bench
*----------------------------------------------------------------------
* The restoring elements and the preset hold each QFG gate and its
* sampled copy at href, as in the ota_ac bench.
VDDF   vddf  0     {vdd}
VCMF   vcmf  0     {vcm}
Xh     ha hb hsp hsn hop hon hci hco vcmf vcmf vcmf 0 vddf 0 vddf vddf 0 vddf 0 holdfix

* voltage injection at the OTA inputs (differential) and at its cmfb pin
VIHA   ha    hsn   dc 0 ac 0.5
VIHB   hb    hsp   dc 0 ac 0.5 180
VHC    hci   hco   dc 0

* DC operating point only (open above 1 mHz): summing nodes at vcm plus
* the differential output, common mode as the SC CMFB holds it, QFG
* gates and their sampled copies at href
EDHP   dhp   0     vol='v(vcmf) + (v(hop)-v(hon))/2'
EDHN   dhn   0     vol='v(vcmf) - (v(hop)-v(hon))/2'
LDHP   dhp   hsp   1e12
LDHN   dhn   hsn   1e12
ECMH   cmh   0     vol='v(xh.vbcm) + (v(hop)+v(hon))/2 - v(vcmf)'
LCMH   cmh   hco   1e12
EQH    qh    0     vol='v(xh.xota.href)'
LQHP   qh    xh.xota.qp 1e12
LQHN   qh    xh.xota.qn 1e12
LHHP   qh    xh.xota.hp 1e12
LHHN   qh    xh.xota.hn 1e12
.nodeset v(hop)={vcm} v(hon)={vcm} v(hsp)={vcm} v(hsn)={vcm} v(ha)={vcm} v(hb)={vcm}
.nodeset v(xh.xota.sa)={vcm/2} v(xh.xota.sb)={vcm/2} v(xh.xota.x)={vdd-0.45} v(xh.xota.y)={vdd-0.45}
.nodeset v(xh.xota.z)={vdd-0.45} v(hco)=0.3 v(hci)=0.3
.nodeset v(xh.xbias.vn)=0.35 v(xh.xbias.vc)=0.7 v(xh.xbias.vp)={vdd-0.55}
.nodeset v(xh.xbias.sense)={vdd} v(xh.xbias.start)=0 v(xh.ib)=0.35 v(xh.vbcm)=0.35

*----------------------------------------------------------------------
* capacitance probes: the network's kit capacitors at this corner
*----------------------------------------------------------------------
@PROBES@

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* op: the fixture is valid only with its outputs within 20 mV of vcm and
* q at href (a failed operating point falls back to a transient one,
* which ignores the holds).
* 10 kHz, between the QFG corner and the dominant pole: the capacitances
* and the feedback factor, as the noise bench reads them: Cin at the OTA
* gate from the injection sources' current, the rest of the summing
* node (Cs, Ct, switches, wiring) from Cf's current.
* Sweep: a0_db at 1 mHz (below the QFG corner); a_plateau_db, the largest
* gain from 10 Hz to 100 kHz, is the single-pole gain that a hold phase
* sees, whose settling ends in a microsecond, long before the QFG
* corner's milliseconds.
.control
set num_threads=1
save all
op
let out_cm_mv = 1000*((v(hop) + v(hon))/2 - v(vcmf))
let q_off_mv = 1000*(v(xh.xota.qp) - v(xh.xota.href))
echo "out_cm_mv = $&out_cm_mv"
echo "q_off_mv = $&q_off_mv"

ac lin 1 10k 10k
let w = 2*pi*10e3
let cs = abs(imag(i(vpcs)))/w
let cf = abs(imag(i(vpcf)))/w
let ct = abs(imag(i(vpct)))/w
let vo = v(hop) - v(hon)
let vs = v(hsp) - v(hsn)
let vg = v(hb) - v(ha)
let ig = i(viha) - i(vihb)
let cin = imag(ig/vg)/w
let crest = cf*real(vo/vs - 1) - imag(ig/vs)/w
let cpin = crest - cs - ct + cin
let beta = cf/(cf + crest + cin)
let cs_ff = 1e15*real(cs)
let cf_ff = 1e15*real(cf)
let ct_ff = 1e15*real(ct)
let cin_ff = 1e15*real(cin)
let cpin_ff = 1e15*real(cpin)
let beta_r = real(beta)
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
echo "ct_ff = $&ct_ff"
echo "cin_ff = $&cin_ff"
echo "cpin_ff = $&cpin_ff"
echo "beta = $&beta_r"

ac dec 10 1m 1g
let adiff = (v(hop) - v(hon))/(v(ha) - v(hb))
let adb = db(adiff)
meas ac a0_db find adb at=1m
meas ac aplat_db max adb from=10 to=100k
meas ac ugf_hz when adb=0
let a_dc_db = a0_db
let a_plateau_db = aplat_db
let ota_ugf_mhz = ugf_hz/1e6
echo "a_dc_db = $&a_dc_db"
echo "a_plateau_db = $&a_plateau_db"
echo "ota_ugf_mhz = $&ota_ugf_mhz"
.endc
.end
