*----------------------------------------------------------------------
* porfix.spice  Stage with por falling at tpor, OTA slewing
*----------------------------------------------------------------------
* the fixture of the porsweep benches; tpor is set by their control

*----------------------------------------------------------------------
* supply, reference, power-on reset
*----------------------------------------------------------------------
* por falls at tpor; the stage releases its preset at the next ph1e fall
.param tpor=2.5u
VSUP   vsrc  0     pwl(0 0 100n {vdd})
RSUP   vsrc  vdd   1
CDEC   vdd   0     100p      ; on-chip supply decoupling: 1 Ohm x 100 pF = 0.1 ns, ripple passes whole
VREF   vref  0     {vcm}
XRREF  vref  vcm   0     rppd w=2u l=3.8u b=0             ; 500 Ohm filtered reference
XCREF  vcm   0     cap_cmim w=80u l=80u                    ; 10 pF
VPOR   spor  0     pwl(0 0 1n {vdd} {tpor} {vdd} {tpor+2n} 0)

*----------------------------------------------------------------------
* inputs: 0.4 V differential throughout, so the OTA slews every ph2
*----------------------------------------------------------------------
VINP   sinp  0     {vcm+0.2}
VINN   sinn  0     {vcm-0.2}
Xs     vdd vcm sinp sinn spor voutp voutn stagebench
