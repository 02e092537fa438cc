* ============================================================================
* coldstart.sp  Cold start of detector, clamp and switch on 1 nF
* ============================================================================

.include $ROOT/spice/detector.spice
.include $ROOT/spice/clamp.spice

* ----------------------------------------------------------------------------
* Detector, clamp and switch at trim code 8, PD low, VOUT on its pin load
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
* Rectifier stand-in: 1.6 V behind 70 kOhm of rppd, 23 uA into 0 V
* ----------------------------------------------------------------------------
vrect     rectp    0        pwl(0 0 1u 1.6)
xrrect    rectp    vstore   0        rppd  w=1u l=270u b=0 m=1

* nA branches need a tighter current tolerance than the default 1 pA
.option abstol=1e-14

* Integrate with backward Euler. Second-order gear stops with 'timestep too
* small' while the comparator's output chain switches at PGOOD's rise.
.option maxord=1

.control
save v(vstore) v(pgood) v(bgood) v(vout)
* A 50 ns maximum step: at the default 0.1 us the run at slow_cold stopped
* with 'timestep too small' near 55 us as bias-good rose, and 50 ns and
* 0.2 us read the same levels within 0.03 mV.
tran 0.1u 500u 0 50n

* A run stopped by ngspice keeps its vectors up to the stop, so figures are
* printed only from a run that reached its end with PGOOD risen.
let tlast = time[length(time) - 1]
let margin = v(pgood) - 0.5 * v(vstore)
meas tran time_rise when margin=0 rise=1
meas tran pgood_rise find v(vstore) at=time_rise
meas tran peak max v(vstore)
if tlast > 499u
  echo "pgood_rise_v = $&pgood_rise"
  echo "vstore_max_v = $&peak"
else
  echo "coldstart: the run stopped at $&tlast s"
end
.endc

.end
