*----------------------------------------------------------------------
* clkbuf.spice  phase buffers, matched true and complement
*----------------------------------------------------------------------
.subckt clkbuf ph1 ph1e ph2 p1 p1b p1e p1eb p2 p2b vdd vss
*----------------------------------------------------------------------
* ph1 to p1, p1b: three stages each way
*----------------------------------------------------------------------
* split, one small load on the bench driver
XMA1  split1   ph1      vss      vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   ; 4 fF input, fanout 5
XMA2  split1   ph1      vdd      vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1   ; 2x n for equal edges
* true, always-on pass gate for one inverter delay
XMA3  split1   vdd      pass1    vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   ; as the middle inverter
XMA4  split1   vss      pass1    vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1   ; as the middle inverter
* complement, middle inverter
XMA5  mid1     split1   vss      vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   ; fanout 5 into the drive stage
XMA6  mid1     split1   vdd      vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1   ; 2x n for equal edges
* drive stages, 100-150 fF each
XMA7  p1       pass1    vss      vss  sg13_lv_nmos  w=3u  l=0.13u  ng=2   ; 150 fF: fall 0.27 ns at slow
XMA8  p1       pass1    vdd      vdd  sg13_lv_pmos  w=6u  l=0.13u  ng=2   ; 150 fF: rise 0.28 ns at slow
XMA9  p1b      mid1     vss      vss  sg13_lv_nmos  w=3u  l=0.13u  ng=2   ; equal to the true side
XMA10 p1b      mid1     vdd      vdd  sg13_lv_pmos  w=6u  l=0.13u  ng=2   ; equal to the true side
* wire loads
XCWA1 split1   vss      cparasitic                  c=3f
XCWA2 pass1    vss      cparasitic                  c=2f
XCWA3 mid1     vss      cparasitic                  c=2f
*----------------------------------------------------------------------
* ph1e to p1e, p1eb: three stages each way
*----------------------------------------------------------------------
* split, one small load on the bench driver
XMB1  split1e  ph1e     vss      vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   ; 4 fF input, fanout 5
XMB2  split1e  ph1e     vdd      vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1   ; 2x n for equal edges
* true, always-on pass gate for one inverter delay
XMB3  split1e  vdd      pass1e   vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   ; as the middle inverter
XMB4  split1e  vss      pass1e   vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1   ; as the middle inverter
* complement, middle inverter
XMB5  mid1e    split1e  vss      vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   ; fanout 5 into the drive stage
XMB6  mid1e    split1e  vdd      vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1   ; 2x n for equal edges
* drive stages, 100-150 fF each
XMB7  p1e      pass1e   vss      vss  sg13_lv_nmos  w=3u  l=0.13u  ng=2   ; 150 fF: fall 0.27 ns at slow
XMB8  p1e      pass1e   vdd      vdd  sg13_lv_pmos  w=6u  l=0.13u  ng=2   ; 150 fF: rise 0.28 ns at slow
XMB9  p1eb     mid1e    vss      vss  sg13_lv_nmos  w=3u  l=0.13u  ng=2   ; equal to the true side
XMB10 p1eb     mid1e    vdd      vdd  sg13_lv_pmos  w=6u  l=0.13u  ng=2   ; equal to the true side
* wire loads
XCWB1 split1e  vss      cparasitic                  c=3f
XCWB2 pass1e   vss      cparasitic                  c=2f
XCWB3 mid1e    vss      cparasitic                  c=2f
*----------------------------------------------------------------------
* ph2 to p2, p2b: three stages each way
*----------------------------------------------------------------------
* split, one small load on the bench driver
XMC1  split2   ph2      vss      vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   ; 4 fF input, fanout 5
XMC2  split2   ph2      vdd      vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1   ; 2x n for equal edges
* true, always-on pass gate for one inverter delay
XMC3  split2   vdd      pass2    vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   ; as the middle inverter
XMC4  split2   vss      pass2    vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1   ; as the middle inverter
* complement, middle inverter
XMC5  mid2     split2   vss      vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   ; fanout 5 into the drive stage
XMC6  mid2     split2   vdd      vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1   ; 2x n for equal edges
* drive stages, 100-150 fF each
XMC7  p2       pass2    vss      vss  sg13_lv_nmos  w=3u  l=0.13u  ng=2   ; 150 fF: fall 0.27 ns at slow
XMC8  p2       pass2    vdd      vdd  sg13_lv_pmos  w=6u  l=0.13u  ng=2   ; 150 fF: rise 0.28 ns at slow
XMC9  p2b      mid2     vss      vss  sg13_lv_nmos  w=3u  l=0.13u  ng=2   ; equal to the true side
XMC10 p2b      mid2     vdd      vdd  sg13_lv_pmos  w=6u  l=0.13u  ng=2   ; equal to the true side
* wire loads
XCWC1 split2   vss      cparasitic                  c=3f
XCWC2 pass2    vss      cparasitic                  c=2f
XCWC3 mid2     vss      cparasitic                  c=2f
.ends clkbuf
