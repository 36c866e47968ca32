Jamsa noise: input-referred noise estimate, .noise plus kT/C
*----------------------------------------------------------------------
* noise.sp  Input-referred noise estimate, QFG held from a transient
*----------------------------------------------------------------------
.include benches/parts/loopfix.spice
.options method=gear reltol=1e-4
* KLU gives wrong .noise results: keep the sparse solver
.options sparse

*----------------------------------------------------------------------
* capacitance probes: the stage's kit capacitors at this corner
*----------------------------------------------------------------------
VPCS   pcs   0     dc 0 ac 1
XPCS1  pcs   0     cap_cmim w=18.2u l=18.2u               ; Cs, two units
XPCS2  pcs   0     cap_cmim w=18.2u l=18.2u
VPCF   pcf   0     dc 0 ac 1
XPCF   pcf   0     cap_cmim w=18.2u l=18.2u               ; Cf
VPCT   pct   0     dc 0 ac 1
XPCT   pct   0     cap_cmim w=12.87u l=12.87u             ; Ct
VPCA   pca   0     dc 0 ac 1
XPCA   pca   0     cap_cmim w=36.5u l=36.5u               ; SAR sample
XPWA   pca   0     cparasitic c=10f                       ; its wiring

*----------------------------------------------------------------------
* resistor noise check and the run's temperature
*----------------------------------------------------------------------
* an rppd into 1 pF must show kT/C; the kit's resistor is a compiled
* model whose noise is easy to lose
VPR    prs   0     dc 0 ac 1
XRPR   prs   prr   0     rppd w=0.5u l=19.2u b=0          ; 10 kOhm
XCPR   prr   0     cap_cmim w=18.2u l=18.2u
VPRC   prc   0     dc 0 ac 1
XCPC   prc   0     cap_cmim w=18.2u l=18.2u               ; the same 1 pF, read
BTEMP  tdeg  0     v=temper

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* terms, each differential and input-referred by the measured gain:
*   kT/C of Cs, Ct (through Ct/Cf) and the SAR sample capacitor
*   auto-zero sample: summing-node noise of the sampling-phase loop,
*   stored at the end of ph1 and carried out by (Cs+Ct+Cp)/Cf = 1/beta-1
*   hold phase: noise on the SAR sample capacitors in the hold-phase
*   loop; it holds the track switch's kT/C as well, so the SAR term is
*   counted twice (about 5 uV on the sum)
* Every noise is sampled, so each band is integrated whole. Band: a
* switch opens over its gate edge, which averages noise above about
* 1 GHz; below 1 kHz the OTA's flicker noise is drift that the
* auto-zero largely removes.
.control
set num_threads=1
let band_lo_hz = 1e3
let band_hi_hz = 1e9
save v(xs.xdut.xota.qp) v(xs.xdut.xota.x) v(xs.xdut.xota.qn) v(xs.xdut.xota.y) v(vdd)
save v(voutp) v(voutn) v(sinp) v(sinn)
* 1 ns steps: with 2 ns the run stalls at the por release at 85 C
* (timestep too small at 2.5006 us)
tran 1n 10u 0 1n uic
let dp = v(xs.xdut.xota.qp) - v(xs.xdut.xota.x)
let dn = v(xs.xdut.xota.qn) - v(xs.xdut.xota.y)
meas tran qfg_tran_p find dp at=8.95u
meas tran qfg_tran_n find dn at=8.95u
meas tran vdd_run find v(vdd) at=8.95u
let vod = v(voutp) - v(voutn)
let vid = v(sinp) - v(sinn)
meas tran vod_end find vod at=9.965u
meas tran vid_end find vid at=9.965u
let gain = vod_end/vid_end
let qfg_tran_p_mv = 1000*qfg_tran_p
let qfg_tran_n_mv = 1000*qfg_tran_n
echo "qfg_tran_p_mv = $&qfg_tran_p_mv"
echo "qfg_tran_n_mv = $&qfg_tran_n_mv"
echo "gain = $&gain"
set gain_run = "$&gain"
set lo_run = "$&band_lo_hz"
set hi_run = "$&band_hi_hz"

* fixtures powered, QFG charge as reached
alter vdqp dc = $&qfg_tran_p
alter vdqn dc = $&qfg_tran_n
alter vddf dc = $&vdd_run
save all
op
let qfg_held_p_mv = 1000*(v(xh.xota.qp) - v(xh.xota.x))
let qfg_held_n_mv = 1000*(v(xh.xota.qn) - v(xh.xota.y))
echo "qfg_held_p_mv = $&qfg_held_p_mv"
echo "qfg_held_n_mv = $&qfg_held_n_mv"
let noise_temp_c = v(tdeg)
let kelvin = noise_temp_c + 273.15
set kelvin_run = "$&kelvin"
echo "noise_temp_c = $&noise_temp_c"

* capacitances and the summing node, at 10 kHz
ac lin 1 10k 10k
let w = 2*pi*10e3
let cs = abs(imag(i(vpcs)))/w
let cf = abs(imag(i(vpcf)))/w
let ct = abs(imag(i(vpct)))/w
let csar = abs(imag(i(vpca)))/w
let cpr = abs(imag(i(vprc)))/w
* differential p - n; the injection sources carry the OTA gate current
let vo = v(hop) - v(hon)
let vs = v(hsp) - v(hsn)
let vg = v(hb) - v(ha)
let ig = i(viha) - i(vihb)
let cin = imag(ig/vg)/w
let crest = cf*real(vo/vs - 1) - imag(ig/vs)/w
let beta = cf/(cf + crest + cin)
let cs_ff = 1e15*real(cs)
let cf_ff = 1e15*real(cf)
let ct_ff = 1e15*real(ct)
let csar_ff = 1e15*real(csar)
let cin_ff = 1e15*real(cin)
let crest_ff = 1e15*real(crest)
let beta_r = real(beta)
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
echo "ct_ff = $&ct_ff"
echo "csar_ff = $&csar_ff"
echo "csum_ff = $&crest_ff"
echo "cin_ff = $&cin_ff"
echo "beta = $&beta_r"
set cs_run = "$&cs"
set cf_run = "$&cf"
set ct_run = "$&ct"
set csar_run = "$&csar"
set cpr_run = "$&cpr"
set beta_run = "$&beta_r"

* hold-phase loop: SAR sample capacitors
noise v(xh.xsar.sampp,xh.xsar.sampn) viha dec 20 $lo_run $hi_run
set hold_run = "$&onoise_total"

* sampling-phase loop: summing node at the end of ph1
noise v(ssp,ssn) visa dec 20 $lo_run $hi_run
set az_run = "$&onoise_total"

* rppd into 1 pF
noise v(prr) vpr dec 20 $lo_run $hi_run
set rppd_run = "$&onoise_total"

* estimate
let k = 1.380649e-23
let kt = k*$kelvin_run
let g = $gain_run
let kt_cs_uv = 1e6*sqrt(2*kt*$cs_run)/$cf_run/g
let kt_ct_uv = 1e6*sqrt(2*kt*$ct_run)/$cf_run/g
let kt_sar_uv = 1e6*sqrt(2*kt/$csar_run)/g
let az_ota_uv = 1e6*$az_run*(1/$beta_run - 1)/g
let hold_ota_uv = 1e6*$hold_run/g
let vin_uvrms = sqrt(kt_cs_uv^2 + kt_ct_uv^2 + kt_sar_uv^2 + az_ota_uv^2 + hold_ota_uv^2)
let rppd_ktc_ratio = $rppd_run/sqrt(kt/$cpr_run)
echo "estimate: input-referred, .noise plus kT/C, band $lo_run to $hi_run Hz"
echo "band_lo_hz = $lo_run"
echo "band_hi_hz = $hi_run"
echo "kt_cs_uv = $&kt_cs_uv"
echo "kt_ct_uv = $&kt_ct_uv"
echo "kt_sar_uv = $&kt_sar_uv"
echo "az_ota_uv = $&az_ota_uv"
echo "hold_ota_uv = $&hold_ota_uv"
echo "vin_uvrms = $&vin_uvrms"
echo "rppd_ktc_ratio = $&rppd_ktc_ratio"
.endc
.end
