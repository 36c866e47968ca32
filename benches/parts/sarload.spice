*----------------------------------------------------------------------
* sarload.spice  SAR converter input, tracks in ph2
*----------------------------------------------------------------------
.subckt sarload outp outn vcm trk trkb rst rstb vdd vss
*----------------------------------------------------------------------
* p side
*----------------------------------------------------------------------
* track switch, ph2
XMP1  outp   trk    sampp  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=2   ; Ron 4.8 k at slow mid-rail: tau 11 ns on 2.2 pF
XMP2  outp   trkb   sampp  vdd  sg13_lv_pmos  w=20u  l=0.13u  ng=4   ; 2x n for equal Ron at mid-rail
* reset switch to vcm, ph1
XMP3  vcm    rst    sampp  vss  sg13_lv_nmos  w=2u   l=0.13u  ng=1   ; 30 k at slow vcm: 15 tau in ph1
XMP4  vcm    rstb   sampp  vdd  sg13_lv_pmos  w=4u   l=0.13u  ng=1   ; 2x n for equal Ron at mid-rail
* sampling capacitor
XCP1  sampp  vss    cap_cmim  w=36.5u  l=36.5u                       ; 2.00 pF at typical
XCWP1 sampp  vss    cparasitic  c=10f                                ; wiring to the converter
*----------------------------------------------------------------------
* n side
*----------------------------------------------------------------------
* track switch, ph2
XMN1  outn   trk    sampn  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=2   ; as p side
XMN2  outn   trkb   sampn  vdd  sg13_lv_pmos  w=20u  l=0.13u  ng=4   ; as p side
* reset switch to vcm, ph1
XMN3  vcm    rst    sampn  vss  sg13_lv_nmos  w=2u   l=0.13u  ng=1   ; as p side
XMN4  vcm    rstb   sampn  vdd  sg13_lv_pmos  w=4u   l=0.13u  ng=1   ; as p side
* sampling capacitor
XCN1  sampn  vss    cap_cmim  w=36.5u  l=36.5u                       ; as p side
XCWN1 sampn  vss    cparasitic  c=10f                                ; as p side
.ends sarload
