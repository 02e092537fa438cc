* rivwake clamp ripple under a constant rectifier current
* ============================================================================
* ripple.sp  VSTORE ripple with the clamp sinking a constant feed
* ============================================================================

.include $ROOT/spice/detector.spice
.include $ROOT/spice/clamp.spice

* ----------------------------------------------------------------------------
* Detector, clamp and switch at trim code 8, PD low
* ----------------------------------------------------------------------------
xdet      vstore   trim0 trim1 trim2 trim3 pd pgood vref tap_clamp ibclamp
+         bgood    0        detector
xclamp    vstore   vref     tap_clamp ibclamp bgood pd bleed clamping 0
+         clamp
xswitch   vstore   pd       pgood    vout     0        loadswitch
cvout     vout     0        20p

rtie0     trim0    0        1k
rtie1     trim1    0        1k
rtie2     trim2    0        1k
rtie3     trim3    vstore   1k
rtiebleed bleed    0        1k
xflagload clamping 0        cparasitic  C=5f
rtiepd    pd       0        1k

cstore    vstore   0        1n

* ----------------------------------------------------------------------------
* Rectifier stand-in
* ----------------------------------------------------------------------------
* 1.15 V is put on the store in 300 us, and the source follows it so that
* rppd carries nothing. A faster precharge trips the clamp's edge booster,
* which then holds the ramp near 2 mV/us and delays the settling. The source
* then rises over 20 us to 1 V above the clamp level behind 1 V / ifeed of
* rppd, so the feed is within about 5% of ifeed and the store sees a source
* resistance of 3 kOhm or more, near the rectifier's own.
.csparam  ifeed   = {ifeed}
.csparam  tstop   = 1.2m
.param    ipre    = {1.15 * 1n / 300u}
.param    rfeed   = {1 / ifeed}
.param    vfeed   = {1.2 + rfeed * ifeed}
ipre      0        vstore   pwl(0 0 1u {ipre} 300u {ipre} 301u 0)
vfeed     feed     0        pwl(0 0 300u 1.15 350u 1.15 370u {vfeed})
xrfeed    feed     vstore   0        rppd  w=1u l={rfeed / 260 * 1u} b=0 m=1

* nA branches need a tighter current tolerance than the default 1 pA
.option abstol=1e-14

* Integrate with backward Euler. Second-order gear stops with 'timestep too
* small' while the comparator's output chain switches at PGOOD's rise.
.option maxord=1

.control
save v(vstore) v(bgood) @n.xclamp.xmcl.nsg13_hv_nmos[ids]

* ----------------------------------------------------------------------------
* Settle, then hold 50 us
* ----------------------------------------------------------------------------
* At 1 uA the store needs some 300 us after the feed starts to reach the
* clamp level, which sets the length of the run. A 50 ns maximum step reads
* the same ripple as 20 ns within 1 uV.
let tend = tstop
let tsettle = tstop - 50u
let tearly = tstop - 100u
let tmid = tstop - 75u
tran 20n $&tend 0 50n
let tlast = time[length(time) - 1]
meas tran top max v(vstore) from=$&tsettle to=$&tend
meas tran bottom min v(vstore) from=$&tsettle to=$&tend
meas tran early avg v(vstore) from=$&tearly to=$&tmid
meas tran late avg v(vstore) from=$&tmid to=$&tsettle
meas tran sink avg @n.xclamp.xmcl.nsg13_hv_nmos[ids] from=$&tsettle to=$&tend
meas tran bgood_end find v(bgood) at=$&tend

* no figure unless the run reached its end, the level has settled, the
* reference is up and MCL carries most of the feed
if tlast < tend - 1n
  echo "ripple: the run stopped at $&tlast s"
else
  let ripple_mv = (top - bottom) * 1000
  let drift = abs(late - early)
  let share = sink / ifeed
  echo "ripple: VSTORE $&bottom to $&top V, MCL $&sink A, drift $&drift V"
  if drift < 2m & bgood_end > 0.9 * bottom & share > 0.5 & share < 1.05
    echo "ripple_mv = $&ripple_mv"
  else
    echo "ripple: no figure, share $&share, BGOOD $&bgood_end V"
  end
end
.endc

.end
