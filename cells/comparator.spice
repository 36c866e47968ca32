*----------------------------------------------------------------------
* comparator.spice  StrongARM comparator, threshold subtracted on cap_cmim
*----------------------------------------------------------------------
.subckt comparator outp outn thp thn vcm smp clk q vdd vss

*----------------------------------------------------------------------
* Sampling phases
*----------------------------------------------------------------------
* rst: input plates reset to vcm; th: plates on thp/thn (opens later);
* oen: plates on outp/outn (closes after th has opened)
XMN1  smpb  smp   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; minimum inverter
XMP1  smpb  smp   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMN2  rst   smpb  vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; rst = buffered smp
XMP2  rst   smpb  vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMN3  dlyb  rst   vss   vss   sg13_lv_nmos w=0.3u  l=2u    ng=1 ; long L: about 1 ns delay
XMP3  dlyb  rst   vdd   vdd   sg13_lv_pmos w=0.6u  l=2u    ng=1
XMN4  th    dlyb  vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; squares the slow edge
XMP4  th    dlyb  vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMN5  thb   th    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; th complement
XMP5  thb   th    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMN6  thd   thb   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; th delayed once more
XMP6  thd   thb   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
* oen = nor(rst, thd): off at once when smp rises, on after th is off
XMN7  oen   rst   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; nor pull-down
XMN8  oen   thd   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMP7  norm  rst   vdd   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1 ; series pair, twice W
XMP8  oen   thd   norm  vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
XMN9  oenb  oen   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; oen complement
XMP9  oenb  oen   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1

*----------------------------------------------------------------------
* Threshold subtraction, p side
*----------------------------------------------------------------------
XCP   bp    gp    cap_cmim w=11.5u l=11.5u            ; 200 fF: 1/(1+Cg/C) 0.85, kT/C 0.14 mV
XMN10 gp    rst   vcm   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; reset TG, small: injection, leakage
XMP10 gp    smpb  vcm   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMN11 bp    th    thp   vss   sg13_lv_nmos w=1u    l=0.13u ng=1 ; plate to threshold, 0.2 ns with 2 kOhm
XMP11 bp    thb   thp   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
XMN12 bp    oen   outp  vss   sg13_lv_nmos w=1u    l=0.13u ng=1 ; plate to output
XMP12 bp    oenb  outp  vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
XCWBP bp    vss   cparasitic c=8f                     ; driven plate and wiring
XCWGP gp    vss   cparasitic c=3f                     ; gate wiring

*----------------------------------------------------------------------
* Threshold subtraction, n side
*----------------------------------------------------------------------
XCN   bn    gn    cap_cmim w=11.5u l=11.5u            ; matches p side
XMN13 gn    rst   vcm   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMP13 gn    smpb  vcm   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMN14 bn    th    thn   vss   sg13_lv_nmos w=1u    l=0.13u ng=1
XMP14 bn    thb   thn   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
XMN15 bn    oen   outn  vss   sg13_lv_nmos w=1u    l=0.13u ng=1
XMP15 bn    oenb  outn  vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
XCWBN bn    vss   cparasitic c=8f
XCWGN gn    vss   cparasitic c=3f

*----------------------------------------------------------------------
* StrongARM latch, PMOS input
*----------------------------------------------------------------------
* clk high: evaluate; clk low: xa xb oa ob reset to vss
XMN16 clkb  clk   vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1 ; drives tail and 4 resets
XMP16 clkb  clk   vdd   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
XMP17 tail  clkb  vdd   vdd   sg13_lv_pmos w=1u    l=0.5u  ng=1 ; tail switch: low current, pair at high gm/ID
XMP18 xa    gp    tail  vdd   sg13_lv_pmos w=8u    l=0.5u  ng=4 ; pair 4 um2: sigma dVt 1.6 mV; wide for gm/ID
XMP19 xb    gn    tail  vdd   sg13_lv_pmos w=8u    l=0.5u  ng=4
XMP20 oa    ob    xa    vdd   sg13_lv_pmos w=4u    l=1u    ng=2 ; cross pair 4 um2: 1.6 mV over the pair gain
XMP21 ob    oa    xb    vdd   sg13_lv_pmos w=4u    l=1u    ng=2
XMN22 oa    ob    vss   vss   sg13_lv_nmos w=4u    l=1u    ng=2 ; cross pair 4 um2: 2.8 mV, engages last
XMN23 ob    oa    vss   vss   sg13_lv_nmos w=4u    l=1u    ng=2
XMN24 xa    clkb  vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; resets: no memory
XMN25 xb    clkb  vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMN26 oa    clkb  vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMN27 ob    clkb  vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1

*----------------------------------------------------------------------
* SR latch, NAND pair
*----------------------------------------------------------------------
* ob high (gp above gn: residue positive) sets q; th high clears q,
* so q starts at 0 (no metastable operating point) and is read before
* smp rises again
XMN28 oai   oa    vss   vss   sg13_lv_nmos w=1u    l=0.5u  ng=1 ; equal loads on oa, ob; long: matched
XMP28 oai   oa    vdd   vdd   sg13_lv_pmos w=2u    l=0.5u  ng=1
XMN29 obi   ob    vss   vss   sg13_lv_nmos w=1u    l=0.5u  ng=1
XMP29 obi   ob    vdd   vdd   sg13_lv_pmos w=2u    l=0.5u  ng=1
XMN30 q     obi   nq    vss   sg13_lv_nmos w=1u    l=0.13u ng=1 ; q = nand(obi, qb), series pair
XMN31 nq    qb    vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1
XMP30 q     obi   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMP31 q     qb    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMN32 qb    oai   nqb1  vss   sg13_lv_nmos w=1.5u  l=0.13u ng=1 ; qb = nand(oai, q, thb), stack of 3
XMN33 nqb1  q     nqb2  vss   sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMN34 nqb2  thb   vss   vss   sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMP32 qb    oai   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMP33 qb    q     vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMP34 qb    thb   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 ; clear: qb high, q = not obi = 0

.ends comparator
