* rivwake PGOOD hold after PD falls at 1.0 V
* ============================================================================
* pdfall.sp  PGOOD stays low when PD falls below the rise
* ============================================================================

.include $ROOT/spice/detector.spice
* The reference runs on a few nA, and the default 1 pA tolerance stops the
* run with 'timestep too small' where PGOOD switches.
.option abstol=1e-14 chgtol=1e-18

* PD high time, 10 us or 10 ms
.param    pd_high  = 10u
.param    pd_fall  = {300u + pd_high}
.csparam  pd_fall  = {pd_fall}
.csparam  tstop    = {pd_fall + 120u}
.csparam  step     = {pd_high > 100u ? 1u : 200n}

* VSTORE up to 1.2 V, down to 1.0 V within 5 us of PD rising
vsrc      src      0        pwl(0 0 20u 1.2 301u 1.2 306u 1.0 {pd_fall + 200u} 1.0)
rsrc      src      vstore   10
cstore    vstore   0        1n

* PD rises at 300 us and falls with a 10 ns edge after pd_high
vpd       pddrive  0        pwl(0 0 300u 0 300.01u 1.2 {pd_fall} 1.2 {pd_fall + 10n} 0)
rpd       pddrive  pd       1k

xdet      vstore   trim0    trim1    trim2    trim3    pd       pgood    vref     tap_clamp ibclamp bgood 0 detector
rtrim0    trim0    0        1k
rtrim1    trim1    0        1k
rtrim2    trim2    0        1k
rtrim3    trim3    vstore   1k
xclampbias ibclamp ibclamp  vstore   vstore   sg13_lv_pmos w=1u l=4u
xpgload   pgood    0        cparasitic C=20f

.control
save v(vstore) v(pgood) v(pd)
tran 20n $&tstop 0 $&step uic

* PGOOD must have been high before PD rose, and VSTORE at 1.0 V when PD fell
meas tran pgood_before find v(pgood) at=290u
meas tran vstore_release find v(vstore) at=$&pd_fall
let hold_end = pd_fall + 100u
if pgood_before > 0.6
  meas tran pgood_max_v max v(pgood) from=$&pd_fall to=$&hold_end
end
.endc
.end
