* rivwake wake-up from power-down
* ============================================================================
* wake.sp  PD falling to VOUT at 90% of VSTORE
* ============================================================================

.include $ROOT/spice/detector.spice
.include $ROOT/spice/clamp.spice

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* pgfirst = 0 charges the store with PD high, so PD falls on a macro that has
* never been up. pgfirst = 1 charges it with PD low, holds PGOOD and VOUT high
* for 200 us, then raises PD for pdhold before it falls.
.param    pgfirst  = 0
.param    pdhold   = 1.8m
.param    tpre     = 200u
.param    trise    = {tpre + pgfirst * 200u + 10u}
.param    hold     = {pdhold}
.param    tfall    = {trise + hold}
.param    pdlow    = {1.2 * (1 - pgfirst)}
.csparam  pgfirst  = {pgfirst}
.csparam  trise    = {trise}
.csparam  tfall    = {tfall}
.csparam  tstop    = {tfall + 150u}

* ----------------------------------------------------------------------------
* Detector, clamp and switch at trim code 8, RF off
* ----------------------------------------------------------------------------
xdet      vstore   trim0 trim1 trim2 trim3 pd pgood vref tap_clamp ibclamp
+         bgood    0        detector
xclamp    vstore   vref     tap_clamp ibclamp bgood pd bleed clamping 0
+         clamp
xswitch   vstore   pd       pgood    vout     0        loadswitch
rload     vout     0        100k
cload     vout     0        20p

rtie0     trim0    0        1k
rtie1     trim1    0        1k
rtie2     trim2    0        1k
rtie3     trim3    vstore   1k
rtiebleed bleed    0        1k
xflagload clamping 0        cparasitic  C=5f

cstore    vstore   0        1u

* ----------------------------------------------------------------------------
* Precharge and PD
* ----------------------------------------------------------------------------
* 6 mA puts 1.2 V on the store in 200 us and stops, which leaves the store on
* its own. PD is a static pin tied to the store, so it rises with the store
* when pgfirst = 0. Its edges are 10 ns through 1 kOhm.
ipre      0        vstore   pwl(0 0 1u 6m {tpre} 6m {tpre + 1u} 0)
vpd       pdsrc    0        pwl(0 0 {tpre} {pdlow} {trise} {pdlow}
+                               {trise + 10n} 1.2 {tfall} 1.2 {tfall + 10n} 0)
rpd       pdsrc    pd       1k

* The reference's nodes hold about 1 fC, so the default 10 fC charge
* tolerance lets the step run blind into bias-good's switching and PD's edges,
* where the run stopped with 'timestep too small' at fast_hot and slow_cold.
.option abstol=1e-14 chgtol=1e-18

.control
save v(vstore) v(vout) v(pd) v(pgood) v(bgood) v(xswitch.gate)

tran 0.5u $&tstop 0 0.5u

* ----------------------------------------------------------------------------
* State before PD falls
* ----------------------------------------------------------------------------
* Every measure starts from a sentinel, because a failed measure keeps the
* value it had.
let vstore_fall = -1
let bgood_fall = -1
let gate_pd = 10
let vout_pd = 10
let pgood_up = 1.2
let vout_up = 1.2
let vstore_up = 1.2
meas tran vstore_fall find v(vstore) at=$&tfall
meas tran bgood_fall find v(bgood) at=$&tfall
let offfrom = pgfirst * (trise + 1u)
let overdrive = v(vstore) - v(xswitch.gate)
meas tran gate_pd max overdrive from=$&offfrom to=$&tfall
meas tran vout_pd find v(vout) at=$&tfall
if pgfirst > 0
  let before = trise - 1u
  let pgood_up = -1
  let vout_up = -1
  meas tran pgood_up find v(pgood) at=$&before
  meas tran vout_up find v(vout) at=$&before
  meas tran vstore_up find v(vstore) at=$&before
end

* ----------------------------------------------------------------------------
* PD edge to VOUT at 90% of VSTORE
* ----------------------------------------------------------------------------
let pd_edge = -1
let time_90 = -1
let edgefrom = tfall - 1u
let halfpd = 0.6
meas tran pd_edge when v(pd)=$&halfpd fall=1 from=$&edgefrom
let margin = v(vout) - 0.9 * v(vstore)
meas tran time_90 when margin=0 rise=1 from=$&tfall

let ready = 1
if vstore_fall < 1.15 | vstore_fall > 1.25
  echo "wake: VSTORE at $&vstore_fall V when PD falls"
  let ready = 0
end
if bgood_fall < 0.9
  echo "wake: BGOOD at $&bgood_fall V when PD falls"
  let ready = 0
end
if gate_pd > 0.1 | vout_pd > 0.1
  echo "wake: switch gate $&gate_pd V below VSTORE and VOUT at $&vout_pd V under PD"
  let ready = 0
end
if pgood_up < 0.9 * vstore_up | vout_up < 0.9 * vstore_up
  echo "wake: PGOOD $&pgood_up V and VOUT $&vout_up V before PD rose"
  let ready = 0
end
if pd_edge < tfall | time_90 < tfall
  echo "wake: no PD edge or no 90% crossing after it"
  let ready = 0
end

* no figure unless every state check passed
if ready > 0
  let t90_us = (time_90 - pd_edge) * 1e6
  echo "t90_us = $&t90_us"
end
.endc

.end
