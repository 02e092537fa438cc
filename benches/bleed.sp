* rivwake clamp bleed current at 1.2 V
* ============================================================================
* bleed.sp  Bleed sink of the clamp, on and off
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
rtiepd    pd       0        1k
xflagload clamping 0        cparasitic  C=5f

* ----------------------------------------------------------------------------
* Store and bleed request
* ----------------------------------------------------------------------------
* The store is held at 1.2 V, where the clamp may already sink current at
* slow_cold, so the bleed is read from its own switch and not from the
* supply.
vhold     vstore   0        pwl(0 0 100u 1.2)
vreq      req      0        pwl(0 0 500u 0 500.01u 1.2)
rreq      req      bleed    1k

.option abstol=1e-14

* Integrate with backward Euler. Second-order gear stopped with 'timestep
* too small' in the reference during the rise at tt.
.option maxord=1

.control
save v(vstore) v(bgood) v(bleed) @n.xclamp.xmbleed.nsg13_hv_nmos[ids]
tran 1u 800u
let tlast = time[length(time) - 1]
meas tran off avg @n.xclamp.xmbleed.nsg13_hv_nmos[ids] from=300u to=500u
meas tran on avg @n.xclamp.xmbleed.nsg13_hv_nmos[ids] from=600u to=800u
meas tran bgood_end find v(bgood) at=800u

* no figure unless the run reached its end with the reference up
if tlast < 799u | bgood_end < 0.6
  echo "bleed: the run stopped at $&tlast s or BGOOD is low"
else
  let on_ua = on * 1e6
  let off_na = off * 1e9
  echo "on_ua = $&on_ua"
  echo "off_na = $&off_na"
end
.endc

.end
