Jamsa ota_core: differential DC gain of the OTA core alone
*----------------------------------------------------------------------
* ota_core.sp  OTA alone: gain at true DC and at the plateau
*----------------------------------------------------------------------
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* supply, bias, phases
*----------------------------------------------------------------------
* The bias block's 2.5 uA comes from a bench source here; the core is in
* its hold state (load-node short off, preset released).
VDD    vdd   0     {vdd}
VCM    vcm   0     {vcm}
IB     vdd   ib    2.5u
VSH    sh    0     0
VSHB   shb   0     {vdd}
VPOR   por   0     0

*----------------------------------------------------------------------
* core and its load
*----------------------------------------------------------------------
Xota   inp inn outp outn cmfb ib por sh shb vdd 0 ota
XCLP   outp  0     cap_cmim w=36.5u l=36.5u               ; 2 pF, the SAR's sample
XCLN   outn  0     cap_cmim w=36.5u l=36.5u

* differential injection at the inputs, around vcm
VIP    inp   dip   dc 0 ac 0.5
VIN    inn   din   dc 0 ac 0.5 180

*----------------------------------------------------------------------
* DC operating point only (open above 1 mHz)
*----------------------------------------------------------------------
* Inputs fed back from the outputs, common mode held as the SC CMFB holds
* it (cmfb = vbcm + output common-mode error, with the OTA's reference
* diode voltage for vbcm), and the QFG gates with their sampled copies
* held at href, where the restoring elements hold them with no signal.
EDIP   edp   0     vol='v(vcm) - (v(outp)-v(outn))/2'
EDIN   edn   0     vol='v(vcm) + (v(outp)-v(outn))/2'
LDIP   edp   dip   1e12
LDIN   edn   din   1e12
ECM    ecm   0     vol='v(ib) + (v(outp)+v(outn))/2 - v(vcm)'
LCM    ecm   cmfb  1e12
EQH    qh    0     vol='v(xota.href)'
LQHP   qh    xota.qp 1e12
LQHN   qh    xota.qn 1e12
LHHP   qh    xota.hp 1e12
LHHN   qh    xota.hn 1e12
.nodeset v(outp)={vcm} v(outn)={vcm} v(inp)={vcm} v(inn)={vcm}
.nodeset v(xota.x)={vdd-0.45} v(xota.y)={vdd-0.45} v(xota.z)={vdd-0.45}

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* a0_db at 1 mHz, below the QFG corner, where the sinks carry no signal;
* the plateau above it printed beside it
.control
set num_threads=1
op
let href_v = v(xota.href)
let out_cm_v = (v(outp) + v(outn))/2
echo "href_v = $&href_v"
echo "out_cm_v = $&out_cm_v"
ac dec 10 1m 1g
let adiff = (v(outp) - v(outn))/(v(inp) - v(inn))
let adb = db(adiff)
meas ac a0_db find adb at=1m
meas ac aplat_db max adb from=10 to=100k
meas ac ugf_hz when adb=0
let ugf_mhz = ugf_hz/1e6
echo "a0_db = $&a0_db"
echo "a_plateau_db = $&aplat_db"
echo "ota_ugf_mhz = $&ugf_mhz"
.endc
.end
