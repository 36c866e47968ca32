*----------------------------------------------------------------------
* bias.spice  constant-gm bias core with latched start-up
*----------------------------------------------------------------------
.subckt bias ib vbcm vdd vss

*----------------------------------------------------------------------
* Constant-gm core
*----------------------------------------------------------------------
* M1 has the size and current of the OTA reference, so the reference's
* gm follows 1/R of XR1 over process and temperature. MC2 holds the drain
* of M2 at that of M1, because the DIBL of M2 in weak inversion otherwise
* moves the current 6 % per 0.12 V of supply.
XM1   vn    vn    vss   vss  sg13_lv_nmos w=2u    l=1u         ; OTA reference replica, gm/ID 17 at 2.5 uA
XM2   nc    vn    ns    vss  sg13_lv_nmos w=8u    l=1u   ng=4  ; K = 4, fingers of M1
XR1   ns    vss   vss        rppd         w=1u    l=92u   b=0  ; 23.7 kOhm, 2.5 uA at tt
XMC1  vc    vc    vn    vss  sg13_lv_nmos w=2u    l=1u         ; cascode bias, Vgs 0.35 V
XMC2  vp    vc    nc    vss  sg13_lv_nmos w=2u    l=1u         ; as MC1, so nc sits at vn
XM3   vc    vp    vdd   vdd  sg13_lv_pmos w=8u    l=4u         ; Vsg 0.54 V at slow leaves MC2 0.18 V
XM4   vp    vp    vdd   vdd  sg13_lv_pmos w=8u    l=4u         ; mirror diode

*----------------------------------------------------------------------
* Output legs
*----------------------------------------------------------------------
XM5   ib    vp    vdd   vdd  sg13_lv_pmos w=8u    l=4u         ; ib source, 0.5 V over Vdsat at slow
XM6   vbcm  vp    vdd   vdd  sg13_lv_pmos w=8u    l=4u         ; vbcm leg
XM7   vbcm  vbcm  vss   vss  sg13_lv_nmos w=8u    l=4u   ng=2  ; replica of the OTA reference diode, its two fingers

*----------------------------------------------------------------------
* Start-up
*----------------------------------------------------------------------
* MS2 charges sense once the core conducts. The inverter then turns MS1
* and MS3 off, and the latch holds with no static current.
XMS1  vp    start vc    vss  sg13_lv_nmos w=0.15u l=20u        ; injector, weak: armed core keeps 88 % at slow
XMS2  sense vp    vdd   vdd  sg13_lv_pmos w=8u    l=4u         ; core sense, 2.5 uA
XMS3  sense start vss   vss  sg13_lv_nmos w=0.15u l=40u        ; hold-down, 0.5 uA, loses to MS2
XMS4  start sense vdd   vdd  sg13_lv_pmos w=1u    l=0.13u      ; inverter, high trip point
XMS5  start sense vss   vss  sg13_lv_nmos w=0.15u l=1u         ; inverter, weak pull-down
XCS   sense vss          cap_cmim     w=8u    l=8u          ; 100 fF against ramp coupling
XCT   vdd   start        cap_cmim     w=6u    l=6u          ; start follows fast ramps

*----------------------------------------------------------------------
* Estimated wire loads
*----------------------------------------------------------------------
XCW1  vp    vss          cparasitic   c=5f
XCW2  vc    vss          cparasitic   c=3f
XCW3  vn    vss          cparasitic   c=3f
XCW4  nc    vss          cparasitic   c=2f
XCW5  ns    vss          cparasitic   c=3f                      ; resistor head and contacts
XCW6  sense vss          cparasitic   c=2f
XCW7  start vss          cparasitic   c=6f                      ; XCT bottom plate and wire
XCW8  ib    vss          cparasitic   c=2f
XCW9  vbcm  vss          cparasitic   c=2f

.ends bias
