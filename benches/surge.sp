* ============================================================================
* surge.sp  Clamp peak on a 0 to 300 uA rectifier step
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

cstore    vstore   0        {cstore}

* ----------------------------------------------------------------------------
* Rectifier stand-in
* ----------------------------------------------------------------------------
* The run starts from the operating point with PGOOD high, the switch closed
* and bias-good up, as after a slow charge to 1.15 V. The source holds the
* store there through rppd, which carries only the macro's own draw, and at
* 10 us it steps to give 300 uA at 1.15 V. The step is sized on 11 kOhm, the
* resistor's value at wcs, so every corner steps to 300 uA or more.
.param    vstart  = 1.15
.param    rrect   = 11k
.param    vstep   = {vstart + 300u * rrect}
vrect     rectp    0        pwl(0 {vstart} 10u {vstart} 10.01u {vstep})
xrrect    rectp    vstore   0        rppd  w=2u l=77u b=0 m=1

.ic v(pgood)=1.15 v(xswitch.gate)=0 v(bgood)=1.15 v(vout)=1.15

* The clamping flag starts low, as it is below its level
.ic v(xclamp.xota.fo)=0.02 v(xclamp.xota.fo2)=1.15 v(clamping)=0

* nA branches need a tighter current tolerance than the default 1 pA
.option abstol=1e-14 rshunt=1e15 gmin=1e-15

.control
save v(vstore) v(bgood) v(pgood) v(xclamp.gate)

* The peak at a 0.2 us maximum step lies within 0.4 mV of a 20 ns run
tran 20n 1.51m 0 200n

meas tran vstore_before find v(vstore) at=9u
meas tran bgood_before find v(bgood) at=9u
meas tran pgood_before find v(pgood) at=9u
meas tran peak max v(vstore) from=10u to=1.51m
meas tran vstore_end find v(vstore) at=1.51m

* no figure unless the store sat at 1.15 V with the reference settled and
* PGOOD high
if abs(vstore_before - 1.15) < 0.02 & bgood_before > 0.9 & pgood_before > 0.9
  echo "vstore_peak_v = $&peak"
else
  echo "surge: store at $&vstore_before V, BGOOD at $&bgood_before V, PGOOD at $&pgood_before V before the step"
end
echo "surge: VSTORE $&vstore_end V at the end"
.endc

.end
