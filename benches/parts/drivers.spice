*----------------------------------------------------------------------
* drivers.spice  kit buffers giving bench pulses real edges
*----------------------------------------------------------------------
* the configuration includes the kit's sg13g2_stdcell.spice

*----------------------------------------------------------------------
* one signal
*----------------------------------------------------------------------
.subckt drv in out vdd vss
XB1  out  in  vdd  vss  sg13g2_buf_2   ; kit port order X A; Rout 0.9 k high, 0.5 k low at tt
.ends drv

*----------------------------------------------------------------------
* true and complement of one signal
*----------------------------------------------------------------------
.subckt drv_pair in out outb vdd vss
XB1  out   in  vdd  vss  sg13g2_buf_2  ; true: two stages
XI1  outb  in  vdd  vss  sg13g2_inv_2  ; complement: same output stage as buf_2, one stage early
.ends drv_pair
