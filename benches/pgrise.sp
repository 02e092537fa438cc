* rivwake PGOOD's first rise in a fast cold start
* ============================================================================
* pgrise.sp  PGOOD's first rise in a cold start of 1 nF on 90 uA
* ============================================================================

.include $ROOT/spice/detector.spice
.include $ROOT/spice/clamp.spice
* The reference runs on a few nA, and the default 1 pA tolerance stops the
* run with 'timestep too small' where PGOOD switches.
.option abstol=1e-14 chgtol=1e-18

* ----------------------------------------------------------------------------
* Core at code 8 as the macro wires it, rated load on VOUT
* ----------------------------------------------------------------------------
* Without the clamp's booster the store would pass 1.1 V within about 15 us
* of bias-good, a rise that READY holds PGOOD back from.
xdet      vstore   trim0    trim1    trim2    trim3    pd       pgood    vref     tap_clamp ibclamp bgood 0 detector
xclamp    vstore   vref     tap_clamp ibclamp bgood   pd       bleed    clamping 0        clamp
xswitch   vstore   pd       pgood    vout     0        loadswitch
rvout     vout     0        100k
cvout     vout     0        20p
rtrim0    trim0    0        1k
rtrim1    trim1    0        1k
rtrim2    trim2    0        1k
rtrim3    trim3    vstore   1k
rpd       pd       0        1k
rbleed    bleed    0        1k
xflagload clamping 0        cparasitic C=5f

* ----------------------------------------------------------------------------
* 90 uA into 1 nF from 0 V
* ----------------------------------------------------------------------------
ifeed     0        vstore   pwl(0 0 1u 90u)
rfeed     vstore   0        10meg
cstore    vstore   0        1n

.control
save v(vstore) v(pgood)
stop when v(pgood) > 0.9
tran 20n 400u 0 100n uic
meas tran rise_v find v(vstore) when v(pgood)=0.5 rise=1
.endc
.end
