*----------------------------------------------------------------------
* tgate.spice  CMOS transmission gate
*----------------------------------------------------------------------
.subckt tgate a b en enb vdd vss w_n=1u w_p=2u l=0.13u
XMN  a  en   b  vss  sg13_lv_nmos  w={w_n}  l={l}  ng=1   ; l minimum: least charge per Ron; 1u: 5.1 k peak at tt, 79 k at slow
XMP  a  enb  b  vdd  sg13_lv_pmos  w={w_p}  l={l}  ng=1   ; w_p = 2 w_n: peak Ron at mid-rail, +0.45 fC per 1u of w_n at tt
.ends tgate
