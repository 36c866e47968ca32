Jamsa psr: 1.1 MHz supply ripple seen as the sampled 100 kHz alias
*----------------------------------------------------------------------
* psr.sp  Supply ripple alias at the hold-phase ends
*----------------------------------------------------------------------
.include cells/jamsa.spice
.include benches/parts/drivers.spice
.include benches/parts/clocks.spice
.include benches/parts/sarload.spice
.include benches/parts/stagebench.spice
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* supply with ripple in series, reference, power-on reset
*----------------------------------------------------------------------
* ripple starts at the end of the ramp; 1.1 MHz sampled at 500 kS/s
* aliases to 100 kHz, five hold-phase ends a period; the post script
* takes frequency and amplitude from these parameters (psr_ripple.txt)
.param frip=1.1meg arip=10m
.csparam ripple_hz={frip} ripple_v={arip}
VSUP   vsrc  0     pwl(0 0 100n {vdd})
VRIP   vrip  vsrc  sin(0 {arip} {frip} 100n)
RSUP   vrip  vdd   1
CDEC   vdd   0     100p      ; on-chip supply decoupling: 1 Ohm x 100 pF = 0.1 ns, ripple passes whole
VREF   vref  0     {vcm}
XRREF  vref  vcm   0     rppd w=2u l=3.8u b=0            ; 500 Ohm filtered reference
XCREF  vcm   0     cap_cmim w=80u l=80u                   ; 10 pF
VPOR   spor  0     pwl(0 0 1n {vdd} 2.5u {vdd} 2.502u 0)

*----------------------------------------------------------------------
* inputs: constant 0.2 V differential
*----------------------------------------------------------------------
VINP   sinp  0     {vcm+0.1}
VINN   sinn  0     {vcm-0.1}

Xs     vdd vcm sinp sinn spor voutp voutn stagebench

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* 20 reads 5 ns before the end of the hold phases of periods 5 to 24;
* the post script takes the alias tone of the table psr_samples.txt
* (time, vod, vid, vdd), written in the run's folder with psr_ripple.txt
* (applied frequency and peak amplitude)
.control
set num_threads=1
save v(voutp) v(voutn) v(sinp) v(sinn) v(vdd)
save v(xs.xdut.xota.qp) v(xs.xdut.xota.x) v(xs.xdut.xota.qn) v(xs.xdut.xota.y)
* steps of at most 10 ns: each figure within a tenth of its margin of a 2 ns run
tran 10n 50u 0 10n
let vod = v(voutp) - v(voutn)
let vid = v(sinp) - v(sinn)
let vsup = v(vdd)
set tranplot = $curplot

* QFG charge (gate less load node) at the ends of ph1 in periods 5 and 24
let vqp = v(xs.xdut.xota.qp) - v(xs.xdut.xota.x)
let vqn = v(xs.xdut.xota.qn) - v(xs.xdut.xota.y)
meas tran qpa find vqp at=10.95u
meas tran qpb find vqp at=48.95u
meas tran qna find vqn at=10.95u
meas tran qnb find vqn at=48.95u
let qfg_drift_p_uv = 1e6*(qpb - qpa)/19
let qfg_drift_n_uv = 1e6*(qnb - qna)/19
echo "qfg_drift_p_uv_per_period = $&qfg_drift_p_uv"
echo "qfg_drift_n_uv_per_period = $&qfg_drift_n_uv"

* hold-phase ends in a plot of their own, read times as its scale;
* interpolate keeps every digit where meas rounds to seven
setplot new
let time = 11.965u + 2u*vector(20)
let vod = interpolate({$tranplot}.vod)
let vid = interpolate({$tranplot}.vid)
let vdd = interpolate({$tranplot}.vsup)
let gain = mean(vod)/mean(vid)
echo "gain = $&gain"
set wr_singlescale
wrdata psr_samples.txt vod vid vdd
echo "$&ripple_hz $&ripple_v" > psr_ripple.txt
.endc
.end
