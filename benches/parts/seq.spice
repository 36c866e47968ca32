*----------------------------------------------------------------------
* seq.spice  self-test sequencer RTL in d_cosim, kit buffers
*----------------------------------------------------------------------
* The comparator samples the output when cmp_clk rises at the fall of
* ph2, so the path from ph2 to cmp_clk is the synthesised gate's: the
* bridges add 10 ps, not XSPICE's 1 ns default.
* The configuration includes the kit's sg13g2_stdcell.spice; `make rtl` builds
* build/rtl/bist_seq.vvp before any run. signoff puts the project root
* in place of $ROOT. One Icarus engine per ngspice process: one
* instance, one transient.
.subckt seq_cosim clk rst_n start cmp_q tst_en thr_sel smp cmp_clk done pass vdd vss

*----------------------------------------------------------------------
* Inputs: kit buffers, then bridges
*----------------------------------------------------------------------
XBI1  clk_a     clk      vdd vss sg13g2_buf_2           ; real input load and edge
XBI2  rst_n_a   rst_n    vdd vss sg13g2_buf_2
XBI3  start_a   start    vdd vss sg13g2_buf_2
XBI4  cmp_q_a   cmp_q    vdd vss sg13g2_buf_2
AIN   [clk_a rst_n_a start_a cmp_q_a] [clk_d rst_n_d start_d cmp_q_d] seq_in
.model seq_in  adc_bridge in_low={vdd/2} in_high={vdd/2}  ; one threshold: no x on the clock
+              rise_delay=10p fall_delay=10p               ; a gate's delay, not XSPICE's 1 ns

*----------------------------------------------------------------------
* RTL, ports in module order
*----------------------------------------------------------------------
ASEQ  [clk_d rst_n_d start_d cmp_q_d]
+     [tst_en_d thr_sel_d smp_d cmp_clk_d done_d pass_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bist_seq.vvp"]

*----------------------------------------------------------------------
* Outputs: bridges, then kit buffers
*----------------------------------------------------------------------
AOUT  [tst_en_d thr_sel_d smp_d cmp_clk_d done_d pass_d]
+     [tst_en_a thr_sel_a smp_a cmp_clk_a done_a pass_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+              t_rise=10p t_fall=10p                       ; kit buffers give the edges
XBO1  tst_en    tst_en_a  vdd vss sg13g2_buf_2          ; kit drive and edges
XBO2  thr_sel   thr_sel_a vdd vss sg13g2_buf_2
XBO3  smp       smp_a     vdd vss sg13g2_buf_2
XBO4  cmp_clk   cmp_clk_a vdd vss sg13g2_buf_2
XBO5  done      done_a    vdd vss sg13g2_buf_2
XBO6  pass      pass_a    vdd vss sg13g2_buf_2

.ends seq_cosim
