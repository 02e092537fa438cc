* rivwake clamping flag thresholds and delays
* ============================================================================
* flag.sp  Clamping flag against MCL current on 1 nF
* ============================================================================

.include $ROOT/spice/detector.spice
.include $ROOT/spice/clamp.spice

* ----------------------------------------------------------------------------
* Detector, clamp and switch at trim code 8, PD low
* ----------------------------------------------------------------------------
xdet      vstore   trim0 trim1 trim2 trim3 pd pgood vref tap_clamp ibclamp
+         bgood    0        detector
xclamp    vstore   vref     tap_clamp ibclamp bgood bleed clamping 0
+         clamp
xswitch   vstore   pd       pgood    vout     0        loadswitch
cvout     vout     0        20p

rtie0     trim0    0        1k
rtie1     trim1    0        1k
rtie2     trim2    0        1k
rtie3     trim3    vstore   1k
rtiepd    pd       0        1k
xflagload clamping 0        cparasitic  C=5f

cstore    vstore   0        1n

* ----------------------------------------------------------------------------
* Rectifier stand-in, 500 kOhm of rhigh
* ----------------------------------------------------------------------------
* The run starts from the operating point with the store at the clamp level
* and then drops the feed until MCL carries almost nothing, since a clamp
* that engages with the feed already above the flag's threshold passes it
* within microseconds. The source then ramps to about 4 uA of excess and
* back over 200 us each way, slow enough that the flag's edges give its
* static thresholds, and then gives 4 uA again for one trial of the match
* search. A small excess is the slow case for the flag's rise.
vfeed     feed     0        pwl(0 2.0 80u 2.0 100u 1.3 120u 1.3 300u 3.2 320u 3.2
+                               500u 1.3 520u 3.2)
xrfeed    feed     vstore   0        rhigh w=0.5u l=169u b=0 m=1

.ic v(pgood)=1.2 v(xswitch.gate)=0 v(bgood)=1.2 v(vout)=1.2

* The flag's cascoded nodes are set as well, or the operating point at
* slow_cold falls back to a transient one from 0 V
.ic v(xclamp.xota.sense)=1.2 v(xclamp.xota.pu)=1.2 v(clamping)=0

* ----------------------------------------------------------------------------
* Bleed request
* ----------------------------------------------------------------------------
* One trial: 3 us of bleed from the settled clamp, which covers the flag's
* fall and the two extra clock cycles of the search.
vreq      req      0        pwl(0 0 650u 0 650.01u 1.2 653u 1.2 653.01u 0)
rreq      req      bleed    1k

* nA branches need a tighter current tolerance than the default 1 pA
.option abstol=1e-14 rshunt=1e15 gmin=1e-15

* Integrate with backward Euler. Second-order gear stops with 'timestep too
* small' while the comparator's output chain switches at PGOOD's rise.
.option maxord=1

.control
save v(vstore) v(bgood) v(clamping) @n.xclamp.xmcl.nsg13_hv_nmos[ids]
tran 0.1u 720u 0 50n

let tlast = time[length(time) - 1]
let imcl = @n.xclamp.xmcl.nsg13_hv_nmos[ids]
let margin = v(clamping) - 0.5 * v(vstore)

* ----------------------------------------------------------------------------
* Static thresholds on the slow ramp
* ----------------------------------------------------------------------------
* Every measure starts at a sentinel, because a failed one keeps its old
* value. The clamp hunts for some 100 us after it engages on the rising
* ramp, so the rise is taken at the flag's last edge there, and only the
* falling ramp, on which MCL's current falls smoothly, gives the threshold
* that both delays are timed from.
let ramp_rise = -1
let ramp_fall = -1
let trial_fall = -1
let trial_rise = -1
let mcl_fall = -1
let mcl_rise = -1
meas tran vstore_start find v(vstore) at=120u
meas tran ramp_rise when margin=0 rise=LAST from=120u to=300u
meas tran ramp_fall when margin=0 fall=LAST from=320u to=500u
meas tran rise_i find imcl at=$&ramp_rise
meas tran fall_i find imcl at=$&ramp_fall

* ----------------------------------------------------------------------------
* Delays in one bleed trial
* ----------------------------------------------------------------------------
meas tran trial_sink avg imcl from=630u to=650u
meas tran trial_fall when margin=0 fall=1 from=650u to=720u
meas tran trial_rise when margin=0 rise=1 from=653u to=720u
meas tran mcl_fall when imcl=$&fall_i fall=1 from=650u to=720u
meas tran mcl_rise when imcl=$&fall_i rise=1 from=653u to=720u
meas tran bgood_end find v(bgood) at=720u

* no figure unless the run reached its end with the reference up, the
* operating point held the store, the trial started from a clamp carrying
* the excess, and every edge was found
let found = ramp_rise gt 0 and ramp_fall gt 0 and trial_fall gt 0 and trial_rise gt 0
let found = found and mcl_fall gt 0 and mcl_rise gt 0
if tlast < 719u | bgood_end < 0.6 | vstore_start < 1.0
  echo "flag: the run stopped at $&tlast s, or BGOOD or the store is low"
else
  if found = 0 | trial_sink < 2u
    echo "flag: an edge is missing or MCL carried $&trial_sink A before the trial"
  else
    let rise_ua = rise_i * 1e6
    let fall_ua = fall_i * 1e6
    let fall_delay_us = (trial_fall - mcl_fall) * 1e6
    let rise_delay_us = (trial_rise - mcl_rise) * 1e6
    echo "rise_ua = $&rise_ua"
    echo "fall_ua = $&fall_ua"
    echo "fall_delay_us = $&fall_delay_us"
    echo "rise_delay_us = $&rise_delay_us"
  end
end
.endc

.end
