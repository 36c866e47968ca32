Jamsa model bench, block run: the whole stage on a 0.4 V input step, held
*----------------------------------------------------------------------
* model_stage.cir  written out by scripts/model.tcl at each corner
*----------------------------------------------------------------------
* The include paths are filled in by model.tcl.
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/jamsa.spice"
.include "@ROOT@/benches/parts/drivers.spice"
.include "@ROOT@/benches/parts/clocks.spice"
.include "@ROOT@/benches/parts/sarload.spice"
.include "@ROOT@/benches/parts/stagebench.spice"

*----------------------------------------------------------------------
* supply, reference, power-on reset: as the main bench
*----------------------------------------------------------------------
VSUP   vsrc  0     pwl(0 0 100n {vdd})
RSUP   vsrc  vdd   1
CDEC   vdd   0     100p      ; on-chip supply decoupling: 1 Ohm x 100 pF = 0.1 ns
VREF   vref  0     {vcm}
XRREF  vref  vcm   0     rppd w=2u l=3.8u b=0            ; 500 Ohm filtered reference
XCREF  vcm   0     cap_cmim w=80u l=80u                   ; 10 pF
VPOR   spor  0     pwl(0 0 1n {vdd} 2.5u {vdd} 2.502u 0)

*----------------------------------------------------------------------
* input: 0 in periods 0 to 5, +0.4 V sampled in period 6, whose hold
* phase lasts to the end (thold)
*----------------------------------------------------------------------
VINP   sinp  0     pwl(0 {vcm} 11.95u {vcm} 11.952u {vcm+0.2})
VINN   sinn  0     pwl(0 {vcm} 11.95u {vcm} 11.952u {vcm-0.2})
Xs     vdd vcm sinp sinn spor voutp voutn stagebench thold=13.5u

*----------------------------------------------------------------------
* measures
*----------------------------------------------------------------------
* reads: 5 ns before the end of period 5's hold phase (zero input); in
* period 6's hold phase (from 13.0 us), 965 ns in, where the benches'
* phases end it, and 2995 ns in (settled). The differential output of
* the whole run goes to model_stage.txt for the slew and settling fit.
.control
set num_threads=1
save v(voutp) v(voutn) v(vcm)
* steps of at most 1.5 ns: the settling tail is read over some 100 ns (at
* 2 ns the slow run stopped on "timestep too small" 0.46 us after por fell)
tran 1n 16u 0 1.5n
let vod = v(voutp) - v(voutn)
meas tran v_zero find vod at=11.965u
meas tran v_mid find vod at=13.965u
meas tran v_final find vod at=15.995u
meas tran vcm_read find v(vcm) at=15.995u
let vod_zero_v = v_zero
let vod_mid_v = v_mid
let vod_final_v = v_final
let vcm_v = vcm_read
echo "vod_zero_v = $&vod_zero_v"
echo "vod_mid_v = $&vod_mid_v"
echo "vod_final_v = $&vod_final_v"
echo "vcm_v = $&vcm_v"
wrdata model_stage.txt vod
.endc
.end
