*----------------------------------------------------------------------
* comparator.spice  StrongARM comparator, threshold subtracted on cap_cmim
*----------------------------------------------------------------------
.subckt comparator outp outn thp thn vcm smp clk q vdd vss

*----------------------------------------------------------------------
* Sampling phases
*----------------------------------------------------------------------
* smp high: plates on thp/thn (idle); smp low: plates track outp/outn
* through 150 kOhm (30 ns on 200 fF). Top plates sit on vcm while clk is
* low. clk rising samples: the top plates open first (both at vcm:
* injection common mode), two gates later the plates leave the outputs
* for the thresholds, and the latch fires once they have settled.
* The phase edges kick the outputs by about 5 mV in the 1.5 ns between
* the fall of ph2 and the rise of clk; the track filter passes a
* twentieth of it.
XMN1  clkb  clk   vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1 ; top-plate reset gate, no delay
XMP1  clkb  clk   vdd   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
XMN2  d1b   clk   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; two gates: plates leave the outputs
XMP2  d1b   clk   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 ; just after the top plates open
XMN3  d1    d1b   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMP3  d1    d1b   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
* a = smp or d1: plates off the outputs
XMN4  an    smp   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; nor pull-down
XMN5  an    d1    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMP4  anm   smp   vdd   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1 ; series pair, twice W
XMP5  an    d1    anm   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
XMN6  a     an    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMP6  a     an    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
* th = a two stages later: on after oen is off, off before oen is on
XMN7  thb   a     vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMP7  thb   a     vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMN8  th    thb   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMP8  th    thb   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
* oen = nor(a, th): break before make both ways
XMN9  oen   a     vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; nor pull-down
XMN10 oen   th    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMP9  oenm  a     vdd   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1 ; series pair, twice W
XMP10 oen   th    oenm  vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
XMN11 oenb  oen   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMP11 oenb  oen   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
* latch enable about 7 ns after th: the plates settle on the threshold
* lines (2 kOhm sources, about 1 ns) to 0.1 mV before the latch fires
XRD   d1    rcd   vss   rhigh w=0.5u l=34u b=0         ; 100 kOhm
XCD   rcd   vss   cap_cmim w=8.2u l=8.2u              ; 100 fF, bottom plate on vss: 10 ns
XMN12 d2b   rcd   vss   vss   sg13_lv_nmos w=0.3u  l=1u    ng=1 ; long L: little current on the slow edge
XMP12 d2b   rcd   vdd   vdd   sg13_lv_pmos w=0.6u  l=1u    ng=1
XMN13 d2    d2b   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; squares the slow edge
XMP13 d2    d2b   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMN14 enb   d2    vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1 ; drives tail and 4 resets
XMP14 enb   d2    vdd   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1

*----------------------------------------------------------------------
* Threshold subtraction, p side
*----------------------------------------------------------------------
* sampled: gp - vcm = k (thp - outp), k = C/(C + Cg) about 0.83
XCP   bp    gp    cap_cmim w=11.5u l=11.5u            ; 200 fF: kT/C 0.14 mV
XMN15 gp    clkb  vcm   vss   sg13_lv_nmos w=1u    l=0.13u ng=1 ; top plate held on vcm while the plate tracks
XMP15 gp    clk   vcm   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMN16 bp    th    thp   vss   sg13_lv_nmos w=1u    l=0.13u ng=1 ; plate to threshold, 0.2 ns with 2 kOhm
XMP16 bp    thb   thp   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
XRFP  outp  ofp   vss   rhigh w=0.5u l=50u b=0         ; 150 kOhm track filter: 32 tau in a ph2
XMN17 bp    oen   ofp   vss   sg13_lv_nmos w=1u    l=0.13u ng=1 ; plate to output: tracks in ph2
XMP17 bp    oenb  ofp   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
XCWBP bp    vss   cparasitic c=8f                     ; driven plate and wiring
XCWGP gp    vss   cparasitic c=3f                     ; gate wiring

*----------------------------------------------------------------------
* Threshold subtraction, n side
*----------------------------------------------------------------------
XCN   bn    gn    cap_cmim w=11.5u l=11.5u            ; matches p side
XMN18 gn    clkb  vcm   vss   sg13_lv_nmos w=1u    l=0.13u ng=1
XMP18 gn    clk   vcm   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMN19 bn    th    thn   vss   sg13_lv_nmos w=1u    l=0.13u ng=1
XMP19 bn    thb   thn   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
XRFN  outn  ofn   vss   rhigh w=0.5u l=50u b=0
XMN20 bn    oen   ofn   vss   sg13_lv_nmos w=1u    l=0.13u ng=1
XMP20 bn    oenb  ofn   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
XCWBN bn    vss   cparasitic c=8f
XCWGN gn    vss   cparasitic c=3f

*----------------------------------------------------------------------
* StrongARM latch, PMOS input
*----------------------------------------------------------------------
* enb low: evaluate; enb high: xa xb oa ob reset to vss. gp below gn
* (output above threshold): xb rises first and ob wins
XMP21 tail  enb   vdd   vdd   sg13_lv_pmos w=1u    l=0.5u  ng=1 ; tail switch: low current, pair at high gm/ID
XMP22 xa    gn    tail  vdd   sg13_lv_pmos w=8u    l=0.5u  ng=4 ; pair 4 um2: sigma dVt 1.6 mV; wide for gm/ID
XMP23 xb    gp    tail  vdd   sg13_lv_pmos w=8u    l=0.5u  ng=4
XMP24 oa    ob    xa    vdd   sg13_lv_pmos w=4u    l=1u    ng=2 ; cross pair 4 um2: 1.6 mV over the pair gain
XMP25 ob    oa    xb    vdd   sg13_lv_pmos w=4u    l=1u    ng=2
XMN26 oa    ob    vss   vss   sg13_lv_nmos w=4u    l=1u    ng=2 ; cross pair 4 um2: 2.8 mV, engages last
XMN27 ob    oa    vss   vss   sg13_lv_nmos w=4u    l=1u    ng=2
XMN28 xa    enb   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; resets: no memory
XMN29 xb    enb   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMN30 oa    enb   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMN31 ob    enb   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1

*----------------------------------------------------------------------
* SR latch, NAND pair
*----------------------------------------------------------------------
* ob high (output above threshold) sets q; th high clears q, so q
* starts at 0 (no metastable operating point), is cleared before the
* latch fires and is read at the next rise of ph2
XMN32 oai   oa    vss   vss   sg13_lv_nmos w=1u    l=0.5u  ng=1 ; equal loads on oa, ob; long: matched
XMP32 oai   oa    vdd   vdd   sg13_lv_pmos w=2u    l=0.5u  ng=1
XMN33 obi   ob    vss   vss   sg13_lv_nmos w=1u    l=0.5u  ng=1
XMP33 obi   ob    vdd   vdd   sg13_lv_pmos w=2u    l=0.5u  ng=1
XMN34 q     obi   nq    vss   sg13_lv_nmos w=1u    l=0.13u ng=1 ; q = nand(obi, qb), series pair
XMN35 nq    qb    vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1
XMP34 q     obi   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMP35 q     qb    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMN36 qb    oai   nqb1  vss   sg13_lv_nmos w=1.5u  l=0.13u ng=1 ; qb = nand(oai, q, thb), stack of 3
XMN37 nqb1  q     nqb2  vss   sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMN38 nqb2  thb   vss   vss   sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMP36 qb    oai   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMP37 qb    q     vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMP38 qb    thb   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 ; clear: qb high, q = not obi = 0

.ends comparator
