*----------------------------------------------------------------------
* testbench.spice  Stage in self-test, with the sequencer or bench controls
*----------------------------------------------------------------------
* Inputs sit at vcm through 2 kOhm. Test levels (stp, stn) and thresholds
* (sthlp .. sthhn) come from ideal bench sources through 2 kOhm rppd;
* spor, srst, sstart from ideal sources through kit buffers (the sequencer
* wrapper buffers its own inputs). The sequencer is clocked by ph2.
* The deck includes drivers, clocks, sarload and seq; the kit stdcells come from the configuration.
.subckt testbench vdd vcm spor srst sstart stp stn sthlp sthln sthhp sthhn
+ voutp voutn tst_en done pass

Xclk   ph1 ph1e ph2 trk trkb rst rstb vdd 0 clocks
XRINP  vcm   vinp  0     rppd w=1u l=7.7u b=0              ; 2 kOhm source, input at vcm
XRINN  vcm   vinn  0     rppd w=1u l=7.7u b=0
XDPOR  spor  por   vdd   0     drv

*----------------------------------------------------------------------
* test levels and thresholds
*----------------------------------------------------------------------
XRT1   stp   tstp  0     rppd w=1u l=7.7u b=0              ; 2 kOhm source
XRT2   stn   tstn  0     rppd w=1u l=7.7u b=0
XRT3   sthlp thlp  0     rppd w=1u l=7.7u b=0
XRT4   sthln thln  0     rppd w=1u l=7.7u b=0
XRT5   sthhp thhp  0     rppd w=1u l=7.7u b=0
XRT6   sthhn thhn  0     rppd w=1u l=7.7u b=0

*----------------------------------------------------------------------
* sequencer, stage, SAR load
*----------------------------------------------------------------------
Xseq   ph2 srst sstart cmp_q tst_en thr_sel smp cmp_clk done pass vdd 0
+      seq_cosim
Xdut   vinp vinn voutp voutn vcm ph1 ph1e ph2 por tst_en thr_sel smp
+      cmp_clk cmp_q tstp tstn thlp thln thhp thhn vdd 0 jamsa
Xsar   voutp voutn vcm trk trkb rst rstb vdd 0 sarload
.ends testbench

*----------------------------------------------------------------------
* testfix: the stage in self-test, controls from the bench
*----------------------------------------------------------------------
* As testbench, without the sequencer: sten, ssel, ssmp and sen (bench
* logic levels) give tst_en, thr_sel, smp and the comparator's enable
* through kit buffers; cmp_clk = en and not ph2, one kit gate from ph2
* as in the sequencer, so a judgment can follow every hold phase.
.subckt testfix vdd vcm spor sten ssel ssmp sen stp stn sthlp sthln
+ sthhp sthhn voutp voutn cmp_q

Xclk   ph1 ph1e ph2 trk trkb rst rstb vdd 0 clocks
XRINP  vcm   vinp  0     rppd w=1u l=7.7u b=0              ; 2 kOhm source, input at vcm
XRINN  vcm   vinn  0     rppd w=1u l=7.7u b=0
XDPOR  spor  por   vdd   0     drv
XDTE   sten  tst_en vdd  0     drv
XDTS   ssel  thr_sel vdd 0     drv
XDSM   ssmp  smp   vdd   0     drv
XDEN   sen   en    vdd   0     drv

*----------------------------------------------------------------------
* comparator clock from ph2
*----------------------------------------------------------------------
XBPH   ph2b  ph2   vdd   0     sg13g2_buf_2              ; input load as the sequencer's
XGCK   ckg   ph2b  en    vdd   0     sg13g2_nor2b_1      ; en and not ph2
XBCK   cmp_clk ckg vdd   0     sg13g2_buf_2              ; output drive as the sequencer's

*----------------------------------------------------------------------
* test levels and thresholds
*----------------------------------------------------------------------
XRT1   stp   tstp  0     rppd w=1u l=7.7u b=0              ; 2 kOhm source
XRT2   stn   tstn  0     rppd w=1u l=7.7u b=0
XRT3   sthlp thlp  0     rppd w=1u l=7.7u b=0
XRT4   sthln thln  0     rppd w=1u l=7.7u b=0
XRT5   sthhp thhp  0     rppd w=1u l=7.7u b=0
XRT6   sthhn thhn  0     rppd w=1u l=7.7u b=0

*----------------------------------------------------------------------
* stage, SAR load
*----------------------------------------------------------------------
Xdut   vinp vinn voutp voutn vcm ph1 ph1e ph2 por tst_en thr_sel smp
+      cmp_clk cmp_q tstp tstn thlp thln thhp thhn vdd 0 jamsa
Xsar   voutp voutn vcm trk trkb rst rstb vdd 0 sarload
.ends testfix
