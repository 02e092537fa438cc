* ============================================================================
* iq.sp  Supply current of detector, clamp and switch
* ============================================================================

.include $ROOT/spice/detector.spice
.include $ROOT/spice/clamp.spice

* ----------------------------------------------------------------------------
* Detector, clamp and switch at trim code 8, RF off, VOUT unloaded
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

* PD is tied through 1 kOhm to one rail and 1 TOhm to the other, so that
* alterparam can move it without a change to the netlist
.param    pdset   = 0
rpdhigh   pd       vstore   {1k + (1 - pdset) * 1e12}
rpdlow    pd       0        {1k + pdset * 1e12}

* store held by the source after a 20 us rise from 0 V
* A 10 us rise stopped the reference with 'timestep too small' at ff 70 C
* and 1.15 V; the currents are read after 2 ms, so the rise time is free.
vhold     vstore   0        pwl(0 0 20u {vstore})

* nA branches and fC nodes need tighter tolerances than the defaults
.option abstol=1e-14 chgtol=1e-18

.control
save v(vstore) i(vhold) v(pgood) v(bgood)

* ----------------------------------------------------------------------------
* PD low, then PD high; each settles 3 ms and is averaged over the last ms
* ----------------------------------------------------------------------------
let active = 0
let powerdown = 0
let settled = 1
foreach state 0 1
  alterparam pdset = $state
  reset
  tran 1u 4m
  meas tran early avg i(vhold) from=2m to=3m
  meas tran late avg i(vhold) from=3m to=4m
  meas tran bgood_end find v(bgood) at=4m
  let current_na = -late * 1e9
  let drift = abs(late - early) / abs(late)
  echo "iq: PD $state, $&current_na nA, drift $&drift, BGOOD $&bgood_end V"
  if drift > 0.05 | bgood_end < 0.5
    let const.settled = 0
  end
  if $state = 0
    let const.active = current_na
  else
    let const.powerdown = current_na
  end
  destroy all
end

* no figure unless both currents settled with the reference up
if const.settled > 0
  echo "active_na = $&const.active"
  echo "pd_na = $&const.powerdown"
else
  echo "iq: a current did not settle"
end
.endc

.end
