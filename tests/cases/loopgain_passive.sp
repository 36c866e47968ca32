Passive loop with a known loop gain, broken as the loop and cmloop benches break theirs
*----------------------------------------------------------------------
* loopgain_passive.sp  test input of tests/loopgain.test
*----------------------------------------------------------------------
* x (the forward side) drives -K / (1 + s/p1), which returns through Rs
* to y; Cs loads y and Cl loads x. Closed, x and y are one node, so
*   T = K / ((1 + s/p1) (1 + s Rs (Cs + Cl)))
* K 10, p1 at 1 MHz, Rs (Cs + Cl) at 5 MHz: phase margin 48.06 deg at
* 6.20 MHz. Behind the break the return side is Rs || Cs, not a low
* impedance against Cl, so a voltage injected alone reads high by Cl / Cs
* above 6.25 MHz. The break and the two sweeps are the benches'.
.param k=10 rs=31.8309886k cs=0.8p cl=0.2p
E1     n1    0     x     0     {-k}
R1     n1    n2    1k
C1     n2    0     159.154943p
E2     n3    0     n2    0     1
RS     n3    y     {rs}
CS     y     0     {cs}
CL     x     0     {cl}
RDC    x     0     1e12
VINJ   x     y     dc 0 ac 1
IINJ   0     x     dc 0 ac 0
.control
set num_threads=1
ac dec 40 1k 1g
set vplot = $curplot
let tv = -v(y)/v(x)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1k 1g
let iy = i(vinj)
let ti = iy/(1 - iy)
let tv = {$vplot}.tv
set wr_singlescale
wrdata loopgain_passive.txt tv ti
.endc
.end
