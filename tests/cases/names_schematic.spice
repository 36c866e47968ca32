* two transistors and a capacitor, as a cell file writes them
.subckt pair a b out bias vdd vss
XM1    out   a     tail  vss   sg13_lv_nmos w=4u  l=1u   ; two fingers drawn
XM2    vdd   b     tail  vss   sg13_lv_nmos w=2u  l=1u
XMT    tail  bias  vss   vss   sg13_hv_nmos w=1u  l=2u
XC1    out   vss   cap_cmim w=5u l=5u
.ends pair
