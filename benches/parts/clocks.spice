*----------------------------------------------------------------------
* clocks.spice  bench phases through kit buffers
*----------------------------------------------------------------------
* T = 2 us: ph1 0-970 ns, ph1e falls at 960 ns, ph2 1000-1970 ns, 2 ns edges;
* the SAR model tracks in ph2 and is reset in ph1; from thold on the
* phases stay in the hold state (reference for settling). From tst1 and
* from tst2 the hold phase lasts tslen longer, after which the phases go
* on: each must fall inside a ph2, and tslen be a whole number of periods.
.subckt clocks ph1 ph1e ph2 trk trkb rst rstb vdd vss thold=1 tst1=1 tst2=1 tslen=0

*----------------------------------------------------------------------
* ideal pulses
*----------------------------------------------------------------------
VP1    r1    vss   pulse(0 {vdd} 0     2n 2n 966n 2u)
VP1E   r1e   vss   pulse(0 {vdd} 0     2n 2n 956n 2u)
VP2    r2    vss   pulse(0 {vdd} 1000n 2n 2n 966n 2u)

*----------------------------------------------------------------------
* hold from thold on, and in the stretches
*----------------------------------------------------------------------
* thold must fall inside a ph2, so the switch-over makes no edge
B1     s1    vss   v = (time < {thold}) && !((time >= {tst1}) && (time < {tst1+tslen})) && !((time >= {tst2}) && (time < {tst2+tslen})) ? v(r1)  : 0
B1E    s1e   vss   v = (time < {thold}) && !((time >= {tst1}) && (time < {tst1+tslen})) && !((time >= {tst2}) && (time < {tst2+tslen})) ? v(r1e) : 0
B2     s2    vss   v = (time < {thold}) && !((time >= {tst1}) && (time < {tst1+tslen})) && !((time >= {tst2}) && (time < {tst2+tslen})) ? v(r2)  : {vdd}

*----------------------------------------------------------------------
* kit buffers
*----------------------------------------------------------------------
XD1    s1    ph1   vdd   vss   drv
XD1E   s1e   ph1e  vdd   vss   drv
XD2    s2    ph2   vdd   vss   drv
XDT    s2    trk   trkb  vdd   vss   drv_pair
XDR    s1    rst   rstb  vdd   vss   drv_pair
.ends clocks
