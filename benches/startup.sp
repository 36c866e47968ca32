startup bias start-up after supply ramps
*----------------------------------------------------------------------
* startup.sp  bias start-up after 10 ns and 10 us ramps
*----------------------------------------------------------------------
.include cells/bias.spice
.options method=gear reltol=1e-4

*----------------------------------------------------------------------
* Supply
*----------------------------------------------------------------------
* The dc value serves the reference operating point, the ramp the transients
.param tramp=10n
vsup  vsup  0     dc {vdd} pwl(0 0 {tramp} {vdd})
rsup  vsup  vdd   1

*----------------------------------------------------------------------
* Block under test
*----------------------------------------------------------------------
xbias ib    vbcm  vdd   0     bias

*----------------------------------------------------------------------
* Load: OTA reference and CMFB refresh capacitor
*----------------------------------------------------------------------
vib   ib    ibl   0
xref  ibl   ibl   0     0     sg13_lv_nmos w=2u l=1u
xcr   vbcm  0     cap_cmim    w=8u l=8u

*----------------------------------------------------------------------
* Intended operating point
*----------------------------------------------------------------------
.nodeset v(xbias.vn)=0.3 v(xbias.vc)=0.65 v(xbias.vp)={vdd-0.55}
+        v(xbias.sense)={vdd} v(xbias.start)=0 v(ibl)=0.3 v(vbcm)=0.3

.control
set num_threads=1

* reference current from the intended state
op
let iref = -1
if v(xbias.start) < 0.1 & v(xbias.sense) > 0.9*v(vdd) & i(vib) > 0.2u
  let iref = i(vib)
end
set iref = "$&iref"
let iref_ua = iref*1e6
echo "iref_ua = $&iref_ua"

* one run each ramp, settle times from the start of the ramp
set startoff = -1
foreach ramp 10n 10u
  alterparam tramp=$ramp
  reset
  save i(vib) @n.xbias.xms1.nsg13_lv_nmos[ids] @n.xbias.xms2.nsg13_lv_pmos[ids] @n.xbias.xms4.nsg13_lv_pmos[ids]
  let tend = $ramp + 20u
  set tend = "$&tend"
  tran 1n $tend 0 20n

  let iend = -1
  let tset = -1
  let ioff = -1
  let ithr = 0.95*$iref
  meas tran iend find i(vib) at=$tend
  meas tran tset when i(vib)=$&ithr rise=1
  let istart = abs(@n.xbias.xms1.nsg13_lv_nmos[ids]) + abs(@n.xbias.xms2.nsg13_lv_pmos[ids]) + abs(@n.xbias.xms4.nsg13_lv_pmos[ids])
  meas tran ioff find istart at=$tend

  let ratio = -1
  if $iref > 0 & iend > 0
    let ratio = iend/$iref
  end
  let tset_us = -1
  if tset > 0
    let tset_us = tset*1e6
  end
  let startoff = $startoff
  if ioff >= 0 & ioff*1e6 > startoff
    let startoff = ioff*1e6
  end
  set startoff = "$&startoff"
  if $ramp < 1u
    echo "iref_ratio_10ns = $&ratio"
    echo "t_settle_10ns_us = $&tset_us"
  else
    echo "iref_ratio_10us = $&ratio"
    echo "t_settle_10us_us = $&tset_us"
  end
end
echo "start_off_ua = $startoff"
.endc
.end
