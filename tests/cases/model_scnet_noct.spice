* test netlist: the classes of the network cell's capacitors
.subckt other a b
XC1  sump  bsp   cap_cmim w=99u l=99u
.ends other
.subckt scnet vinp vinn sump sumn voutp voutn tstp tstn vcm rsp rsn
+ sin sinb scm scmb rs rsb cl clb t1 t1b t2 t2b t0 t0b vdd vss
XCSP1  sump  bsp   cap_cmim w=18.2u l=18.2u        ; Cs
XCSP2  bsp   sump  cap_cmim w=18.2u l=18.2u        ; Cs, ends swapped
XCFP   sump  voutp cap_cmim w=18.2u l=18.2u        ; Cf
XCSN1  sumn  bsn   cap_cmim w=18.2u l=18.2u        ; side n: not read
XPBSP  bsp   vss   cparasitic c=50f
.ends scnet
