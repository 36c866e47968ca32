Jamsa noise: input-referred noise estimate, summing-node island, hold phase, SAR kT/C
*----------------------------------------------------------------------
* noise.sp  Input-referred noise estimate, QFG held from a transient
*----------------------------------------------------------------------
* An estimate, from .noise of the opened-loop fixtures at the corner's
* operating point. Three parts, each counted once:
*  (a) island: the charge frozen on each summing node when ph1e opens
*      its reset. The current from vcm through the reset switch is
*      integrated in the sampling-phase fixture, so the kT/C of Cs, Cf,
*      Ct, the OTA input and wiring, the input and clamp switches and the
*      OTA's ph1 noise arrive together with their correlations. In ph2
*      the charge moves onto Cf: out = Q/Cf. From 1 kHz: below it the
*      island's charge follows the OTA's slow input noise through its
*      gate capacitance, and that is the part of the hold term's Vn/beta
*      carried by Cin (the reset switch's kT/C lies near 10 MHz, under
*      0.01 % of it below 1 kHz).
*  (b) hold: the noise on the SAR sample capacitors in the hold-phase
*      loop (OTA, bottom-plate switches, bias, CMFB), less the SAR track
*      switches' own, which (c) counts; from 1 kHz up at the SAR sample.
*      Below 1 kHz the fixture's floating summing nodes, unlike the
*      stage's (reset every period), are loaded by leakage (tens of GOhm
*      hot) and the noise gain climbs tenfold by 0.05 Hz; there the noise
*      is read at the summing nodes, which carry the OTA's input noise
*      while the loop gain is high, times the noise gain vout/vsum read
*      at 1 kHz from a source inside the OTA (the output run's own ratio
*      there, within 2 %). The OTA's own share and its excess factor n
*      come from the per-device summaries (post script).
*  (c) SAR: kT/C of the sample capacitors.
* Every term is differential and referred to the input by the gain of
* the clocked stage at this corner. Band: 0.05 Hz (the ECG band's lower
* edge, flicker included) to 1 GHz (a switch opens over its gate edge,
* which averages noise above it).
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
* noise-gain probe: antiphase current into the hold fixture's OTA load
*----------------------------------------------------------------------
* off (ac 0) until the deck reads the gain from an OTA-internal source
* to the output against the summing nodes
IGXP   0     xh.xota.x  dc 0 ac 0
IGXN   0     xh.xota.y  dc 0 ac 0 180

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
.control
set num_threads=1
let band_lo_hz = 0.05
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
set vdd_set = "$&vdd_run"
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
set tp = "$&qfg_tran_p_mv"
set tn = "$&qfg_tran_n_mv"
set gain_run = "$&gain"
set lo_run = "$&band_lo_hz"
set hi_run = "$&band_hi_hz"

* hold fixture powered alone, QFG charge as reached
alter vdqp dc = $&qfg_tran_p
alter vdqn dc = $&qfg_tran_n
alter vddf dc = $vdd_set
save all
op
let qfg_held_p_mv = 1000*(v(xh.xota.qp) - v(xh.xota.x))
let qfg_held_n_mv = 1000*(v(xh.xota.qn) - v(xh.xota.y))
echo "qfg_held_p_mv = $&qfg_held_p_mv"
echo "qfg_held_n_mv = $&qfg_held_n_mv"
* a failed operating point falls back to a transient one, which ignores
* the holds: the post script gets no terms unless the QFG charge was held
let herr = abs(qfg_held_p_mv - $tp) + abs(qfg_held_n_mv - $tn)
set hold_ok = 0
if herr < 1
  set hold_ok = 1
end
echo "qfg_hold_err_mv = $&herr"
let noise_temp_c = v(tdeg)
let kelvin = noise_temp_c + 273.15
set kelvin_run = "$&kelvin"
echo "noise_temp_c = $&noise_temp_c"

* capacitances, summing node and feedback factor at 10 kHz
ac lin 1 10k 10k
let w = 2*pi*10e3
let cs = abs(imag(i(vpcs)))/w
let cf = abs(imag(i(vpcf)))/w
let ct = abs(imag(i(vpct)))/w
let csar = abs(imag(i(vpca)))/w
let cpr = abs(imag(i(vprc)))/w
* differential p - n in the hold fixture; the injection sources carry
* the OTA gate current. Per side: Cin at the OTA gate, Crest the rest of
* the summing node (Cs, Ct, wiring, switches) from Cf's current.
let vo = v(hop) - v(hon)
let vs = v(hsp) - v(hsn)
let vg = v(hb) - v(ha)
let ig = i(viha) - i(vihb)
let cin = imag(ig/vg)/w
let crest = cf*real(vo/vs - 1) - imag(ig/vs)/w
let cp = crest - cs - ct
let beta = cf/(cf + crest + cin)
let cs_ff = 1e15*real(cs)
let cf_ff = 1e15*real(cf)
let ct_ff = 1e15*real(ct)
let csar_ff = 1e15*real(csar)
let cin_ff = 1e15*real(cin)
let cp_ff = 1e15*real(cp)
let cin_cp_ff = cin_ff + cp_ff
let csum_ff = cs_ff + cf_ff + ct_ff + cin_cp_ff
let beta_r = real(beta)
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
echo "ct_ff = $&ct_ff"
echo "csar_ff = $&csar_ff"
echo "cin_ff = $&cin_ff"
echo "cp_ff = $&cp_ff"
echo "cin_cp_ff = $&cin_cp_ff"
echo "csum_ff = $&csum_ff"
echo "beta = $&beta_r"
set cs_run = "$&cs"
set cf_run = "$&cf"
set ct_run = "$&ct"
set csar_run = "$&csar"
set cpr_run = "$&cpr"
set csum_run = "$&csum_ff"
set beta_run = "$&beta_r"

* noise gain at 1 kHz: vout/vsum for a source inside the OTA, the other
* injections off (in closed loop the OTA's input capacitance carries
* less than Cin, so this reads below 1/beta)
alter viha acmag = 0
alter vihb acmag = 0
alter visa acmag = 0
alter visb acmag = 0
alter vhc acmag = 0
alter vsc acmag = 0
alter igxp acmag = 1e-9
alter igxn acmag = 1e-9
ac lin 1 1k 1k
let ng = abs((v(hop) - v(hon))/(v(hsp) - v(hsn)))
let ng_r = real(ng)
let inv_beta = 1/$beta_run
echo "noise_gain = $&ng_r"
echo "inv_beta = $&inv_beta"
set ng_run = "$&ng_r"
alter igxp acmag = 0
alter igxn acmag = 0
alter viha acmag = 0.5
alter vihb acmag = 0.5
alter visa acmag = 0.5
alter visb acmag = 0.5
alter vhc acmag = 1
alter vsc acmag = 1

* terms for the post script
let k = 1.380649e-23
let kt = k*$kelvin_run
set kt_run = "$&kt"
if $hold_ok > 0
  echo "kt $kt_run" > noise_terms.txt
else
  echo "fixtures: QFG charge not held, operating point failed" > noise_terms.txt
end
echo "gain $gain_run" >> noise_terms.txt
echo "cs $cs_run" >> noise_terms.txt
echo "cf $cf_run" >> noise_terms.txt
echo "ct $ct_run" >> noise_terms.txt
echo "csar $csar_run" >> noise_terms.txt
echo "beta $beta_run" >> noise_terms.txt
echo "csum_ff $csum_run" >> noise_terms.txt
echo "cq 0.5e-12" >> noise_terms.txt
echo "ng $ng_run" >> noise_terms.txt

* (b) hold phase at the SAR sample capacitors from 1 kHz, and at the
* summing nodes below; per-device summaries kept
noise v(xh.xsar.sampp,xh.xsar.sampn) viha dec 20 1e3 $hi_run 1
print all > noise_hold.txt
noise v(hsp,hsn) viha dec 20 $lo_run 1e3 1
print all > noise_hold_lf.txt

* (a) island charge at the ph1e opening, sampling-phase fixture powered
* alone: the integrator reads Q/0.5 pF; per-device summary kept
alter vddf dc = 0
alter vddp dc = $vdd_set
op
let sherr = abs(1000*(v(xp.xota.qp) - v(xp.xota.x)) - $tp) + abs(1000*(v(xp.xota.qn) - v(xp.xota.y)) - $tn)
echo "qfg_island_err_mv = $&sherr"
set isl_ok = 0
if sherr < 1
  set isl_ok = 1
end
noise v(qop,qon) visa dec 20 1e3 $hi_run 1
if $isl_ok > 0
  print all > noise_island.txt
else
  echo "sampling fixture: QFG charge not held, operating point failed"
end

* rppd into 1 pF must read kT/C
noise v(prr) vpr dec 20 $lo_run $hi_run
let rppd_ktc_ratio = onoise_total/sqrt($kt_run/$cpr_run)
echo "rppd_ktc_ratio = $&rppd_ktc_ratio"
echo "estimate: input-referred, .noise of the fixtures, band $lo_run to $hi_run Hz; terms from the post script"
echo "band_lo_hz = $lo_run"
echo "band_hi_hz = $hi_run"
.endc
.end
