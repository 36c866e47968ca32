*----------------------------------------------------------------------
* stagebench.spice  Stage with bench clocks, sources and SAR load
*----------------------------------------------------------------------
* sinp, sinn, spor come from ideal bench sources; they reach the stage
* through 2 kOhm and kit buffers. Self-test inputs idle.
.subckt stagebench vdd vcm sinp sinn spor voutp voutn thold=1 tst1=1 tst2=1 tslen=0

Xclk   ph1 ph1e ph2 trk trkb rst rstb vdd 0 clocks thold={thold} tst1={tst1} tst2={tst2} tslen={tslen}
XRINP  sinp  vinp  0     rppd w=1u l=7.7u b=0              ; 2 kOhm source
XRINN  sinn  vinn  0     rppd w=1u l=7.7u b=0
XDPOR  spor  por   vdd   0     drv

* self-test idle
XDTE   0     tst_en vdd 0 drv
XDTS   0     thr_sel vdd 0 drv
XDSM   0     smp   vdd   0     drv
XDCK   0     cmp_clk vdd 0 drv
XRT1   vcm   tstp  0     rppd w=1u l=7.7u b=0
XRT2   vcm   tstn  0     rppd w=1u l=7.7u b=0
XRT3   vcm   thlp  0     rppd w=1u l=7.7u b=0
XRT4   vcm   thln  0     rppd w=1u l=7.7u b=0
XRT5   vcm   thhp  0     rppd w=1u l=7.7u b=0
XRT6   vcm   thhn  0     rppd w=1u l=7.7u b=0

Xdut   vinp vinn voutp voutn vcm ph1 ph1e ph2 por tst_en thr_sel smp
+      cmp_clk cmp_q tstp tstn thlp thln thhp thhn vdd 0 jamsa
Xsar   voutp voutn vcm trk trkb rst rstb vdd 0 sarload
.ends stagebench
