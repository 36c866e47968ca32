*----------------------------------------------------------------------
* comparator.spice  StrongARM comparator, double-sampled, threshold on cap_cmim
*----------------------------------------------------------------------
.subckt comparator outp outn thp thn vcm smp clk q vdd vss

*----------------------------------------------------------------------
* Sampling phases
*----------------------------------------------------------------------
* Correlated double sampling: the stage's output offset is in both the
* reference period's output and the injection's, and cancels.
* smp low: gates on vcm while clk is low; track plates follow outp/outn
* through 150 kOhm (60 ns on 400 fF), threshold plates on their own lines.
* smp rises at the end of the reference hold phase: the gates float and
* keep (outp - outn) of that period, then the threshold plates cross to
* the other line; the track plates go on following the outputs through
* the next ph1 and the judged hold phase.
* clk rises at the end of the judged hold phase and the latch fires 5 ns
* later, no plate moving: the gates hold C1 (dV - (2 C2/C1) vth) over
* their total capacitance, C2 = C1/2. The filters pass a tenth of the
* phase edges' kick (5 mV) in those 6 ns.
* smp falls after the judgment: threshold plates back, gates to vcm.
XMN1  clkb  clk   vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1 ; clock complement
XMP1  clkb  clk   vdd   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
XMN2  d1b   clk   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; latch path
XMP2  d1b   clk   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMN3  d1    d1b   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMP3  d1    d1b   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
* h = nor(smp, clk): gates held on vcm
XMN4  h     smp   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; nor pull-down
XMN5  h     clk   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMP4  hm    smp   vdd   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1 ; series pair, twice W
XMP5  h     clk   hm    vdd   sg13_lv_pmos w=2u    l=0.13u ng=1
XMN6  hn    h     vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMP6  hn    h     vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
* a = smp two gates later: the gates are off before a threshold plate moves
XMN41 ab    smp   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMP41 ab    smp   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMN42 a     ab    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMP42 a     ab    vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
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
* latch enable about 5 ns after clk: the sequencer reads q at the next
* rise of ph2, before the latch resets
XRD   d1    rcd   vss   rhigh w=0.5u l=17u b=0         ; 50 kOhm
XCD   rcd   vss   cap_cmim w=8.2u l=8.2u              ; 100 fF, bottom plate on vss: 5 ns
XMN12 d2b   rcd   vss   vss   sg13_lv_nmos w=0.3u  l=1u    ng=1 ; long L: little current on the slow edge
XMP12 d2b   rcd   vdd   vdd   sg13_lv_pmos w=0.6u  l=1u    ng=1
XMN13 d2    d2b   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ; squares the slow edge
XMP13 d2    d2b   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XMN14 enb   d2    vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1 ; drives tail and 4 resets
XMP14 enb   d2    vdd   vdd   sg13_lv_pmos w=2u    l=0.13u ng=1

*----------------------------------------------------------------------
* Double sampling, p side
*----------------------------------------------------------------------
* track C1 = 4 units, threshold C2 = 2 units: the ratio is a unit count
XC1P1 tp    gp    cap_cmim w=8.2u l=8.2u              ; C1 400 fF: kT/C 0.1 mV on the gate
XC1P2 tp    gp    cap_cmim w=8.2u l=8.2u
XC1P3 tp    gp    cap_cmim w=8.2u l=8.2u
XC1P4 tp    gp    cap_cmim w=8.2u l=8.2u
XC2P1 bp    gp    cap_cmim w=8.2u l=8.2u              ; C2 200 fF: swings thp to thn, twice vth
XC2P2 bp    gp    cap_cmim w=8.2u l=8.2u
XMN15 gp    h     vcm   vss   sg13_lv_nmos w=1u    l=0.13u ng=1 ; gate held on vcm in the reference period
XMP15 gp    hn    vcm   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XRFP  outp  tp    vss   rhigh w=0.5u l=50u b=0         ; 150 kOhm track filter: 16 tau in a ph2
XMN16 bp    oen   thp   vss   sg13_lv_nmos w=2u    l=0.13u ng=1 ; threshold plate on its own line
XMP16 bp    oenb  thp   vdd   sg13_lv_pmos w=4u    l=0.13u ng=1
XMN39 bp    th    thn   vss   sg13_lv_nmos w=2u    l=0.13u ng=1 ; to the other line, 2 us before the judgment
XMP39 bp    thb   thn   vdd   sg13_lv_pmos w=4u    l=0.13u ng=1
XCWTP tp    vss   cparasitic c=16f                    ; plates and wiring
XCWBP bp    vss   cparasitic c=8f
XCWGP gp    vss   cparasitic c=4f                     ; gate wiring

*----------------------------------------------------------------------
* Double sampling, n side
*----------------------------------------------------------------------
XC1N1 tn    gn    cap_cmim w=8.2u l=8.2u              ; matches p side
XC1N2 tn    gn    cap_cmim w=8.2u l=8.2u
XC1N3 tn    gn    cap_cmim w=8.2u l=8.2u
XC1N4 tn    gn    cap_cmim w=8.2u l=8.2u
XC2N1 bn    gn    cap_cmim w=8.2u l=8.2u
XC2N2 bn    gn    cap_cmim w=8.2u l=8.2u
XMN18 gn    h     vcm   vss   sg13_lv_nmos w=1u    l=0.13u ng=1
XMP18 gn    hn    vcm   vdd   sg13_lv_pmos w=1u    l=0.13u ng=1
XRFN  outn  tn    vss   rhigh w=0.5u l=50u b=0
XMN19 bn    oen   thn   vss   sg13_lv_nmos w=2u    l=0.13u ng=1
XMP19 bn    oenb  thn   vdd   sg13_lv_pmos w=4u    l=0.13u ng=1
XMN40 bn    th    thp   vss   sg13_lv_nmos w=2u    l=0.13u ng=1
XMP40 bn    thb   thp   vdd   sg13_lv_pmos w=4u    l=0.13u ng=1
XCWTN tn    vss   cparasitic c=16f
XCWBN bn    vss   cparasitic c=8f
XCWGN gn    vss   cparasitic c=4f

*----------------------------------------------------------------------
* StrongARM latch, PMOS input
*----------------------------------------------------------------------
* enb low: evaluate; enb high: xa xb oa ob reset to vss. gp above gn
* (output step above threshold): xb rises first and ob wins
XMP21 tail  enb   vdd   vdd   sg13_lv_pmos w=1u    l=0.5u  ng=1 ; tail switch: low current, pair at high gm/ID
XMP22 xa    gp    tail  vdd   sg13_lv_pmos w=8u    l=0.5u  ng=4 ; pair 4 um2: sigma dVt 1.6 mV, 2.7 mV at the outputs
XMP23 xb    gn    tail  vdd   sg13_lv_pmos w=8u    l=0.5u  ng=4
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
* ob high (output step above threshold) sets q; th high clears q, so q
* starts at 0 (no metastable operating point), is cleared before the
* latch fires and is read at the next rise of ph2, when th falls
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
