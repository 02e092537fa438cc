* rivwake clamping flag levels and delays
* ============================================================================
* flag.sp  Clamping flag level against the clamp level on 1 nF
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
rtiebleed bleed    0        1k
xflagload clamping 0        cparasitic  C=5f

cstore    vstore   0        1n

* ----------------------------------------------------------------------------
* Feed through 20 kOhm of rppd
* ----------------------------------------------------------------------------
* A slow ramp at 0.5 mV/us, under the edge booster's onset, takes the store
* from 1.12 V through the flag and the clamp and back, and gives both static
* levels. The store is then charged to the clamp again, a step down by
* 1.0 V starts a 40 mV/us fall through the flag's level, and a 2 mV/us ramp
* of the source brings the store back up.
vfeed     feed     0        pwl(0 1.12 20u 1.12 320u 1.27 600u 1.13 610u 1.27
+                               680u 1.27 680.1u 0.27 681u 0.27 690u 1.10
+                               790u 1.30)
xrfeed    feed     vstore   0        rppd w=1u l=75u b=0 m=1

.ic v(vstore)=1.12 v(pgood)=1.12 v(xswitch.gate)=0 v(bgood)=1.12 v(vout)=1.12
.ic v(clamping)=0

* nA branches need a tighter current tolerance than the default 1 pA
.option abstol=1e-14 rshunt=1e15 gmin=1e-15

* Integrate with backward Euler. Second-order gear stops with 'timestep too
* small' while the comparator's output chain switches at PGOOD's rise.
.option maxord=1

.control
save v(vstore) v(bgood) v(clamping) @n.xclamp.xmcl.nsg13_hv_nmos[ids]
tran 0.1u 800u 0 50n

let tlast = time[length(time) - 1]
let imcl = @n.xclamp.xmcl.nsg13_hv_nmos[ids]
let margin = v(clamping) - 0.5 * v(vstore)

* ----------------------------------------------------------------------------
* Static levels on the slow ramp
* ----------------------------------------------------------------------------
* Every measure starts at a sentinel, because a failed one keeps its old
* value. The clamp's level is the store at 1 uA of MCL on the rising ramp.
let clamp_time = -1
let ramp_rise = -1
let ramp_fall = -1
let trial_fall = -1
let trial_rise = -1
let cross_fall = -1
let cross_rise = -1
meas tran vstore_start find v(vstore) at=20u
meas tran clamp_time when imcl=1u rise=1 from=20u to=320u
meas tran ramp_rise when margin=0 rise=LAST from=20u to=320u
meas tran ramp_fall when margin=0 fall=LAST from=320u to=600u
meas tran clamp_v find v(vstore) at=$&clamp_time
meas tran rise_v find v(vstore) at=$&ramp_rise
meas tran fall_v find v(vstore) at=$&ramp_fall

* ----------------------------------------------------------------------------
* Delays on the fast fall and the recovery
* ----------------------------------------------------------------------------
meas tran trial_fall when margin=0 fall=1 from=680u to=690u
meas tran trial_rise when margin=0 rise=1 from=690u to=800u
meas tran cross_fall when v(vstore)=$&fall_v fall=1 from=680u to=690u
meas tran cross_rise when v(vstore)=$&rise_v rise=1 from=690u to=800u
meas tran bgood_end find v(bgood) at=800u
let found = clamp_time gt 0 and ramp_rise gt 0 and ramp_fall gt 0
let found = found and trial_fall gt 0 and trial_rise gt 0
let found = found and cross_fall gt 0 and cross_rise gt 0

* store slopes at the two crossings, over 0.4 us after the step's crossing
* and over 0.5 us either side of the ramp's
let fall_rate = -1
let rise_rate = -1
if found
  let fall_early = cross_fall
  let fall_late = cross_fall + 0.4u
  let rise_early = cross_rise - 0.5u
  let rise_late = cross_rise + 0.5u
  meas tran fall_before find v(vstore) at=$&fall_early
  meas tran fall_after find v(vstore) at=$&fall_late
  meas tran rise_before find v(vstore) at=$&rise_early
  meas tran rise_after find v(vstore) at=$&rise_late
  let fall_rate = (fall_before - fall_after) * 2.5e3
  let rise_rate = (rise_after - rise_before) * 1e3
end

* no figure unless the run reached its end with the reference up, the
* store started below the flag, every edge was found and the store passed
* the levels at the intended rates
if tlast < 799u | bgood_end < 0.6 | vstore_start > 1.13
  echo "flag: the run stopped at $&tlast s, BGOOD is low or the store started high"
else
  if found = 0
    echo "flag: an edge or a crossing is missing"
  else
    if fall_rate < 30 | rise_rate < 1.5 | rise_rate > 2.5
      echo "flag: the store fell at $&fall_rate and rose at $&rise_rate mV/us"
    else
      let rise_mv = (clamp_v - rise_v) * 1e3
      let fall_mv = (clamp_v - fall_v) * 1e3
      let fall_delay_us = (trial_fall - cross_fall) * 1e6
      let rise_delay_us = (trial_rise - cross_rise) * 1e6
      echo "clamp_v = $&clamp_v"
      echo "rise_mv = $&rise_mv"
      echo "fall_mv = $&fall_mv"
      echo "fall_rate = $&fall_rate"
      echo "rise_rate = $&rise_rate"
      echo "fall_delay_us = $&fall_delay_us"
      echo "rise_delay_us = $&rise_delay_us"
    end
  end
end
.endc

.end
