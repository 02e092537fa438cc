* rivwake reference start-up
* ============================================================================
* startup.sp  Reference and PGOOD start-up from a cold VSTORE
* ============================================================================

.include $ROOT/spice/detector.spice
* The reference runs on a few nA, and the default 1 pA tolerance stops the
* run with 'timestep too small' where PGOOD switches.
.option abstol=1e-14 chgtol=1e-18

.param hold={max(200u, ramp/10)}
.csparam ramp={ramp}
.csparam tstop={ramp+hold}

* supply ramp
vsrc      src      0        pwl(0 0 {ramp} 1.2 {ramp+hold} 1.2)
rsrc      src      vstore   10
cstore    vstore   0        1n

* detector at code 8, switch into its load
xdet      vstore   trim0    trim1    trim2    trim3    pd       pgood    vref     tap_clamp ibclamp bgood 0 detector
xswitch   vstore   pd       pgood    vout     0        loadswitch
rload     vout     0        100k
cload     vout     0        20p
rtrim0    trim0    0        1k
rtrim1    trim1    0        1k
rtrim2    trim2    0        1k
rtrim3    trim3    vstore   1k
rpd       pd       0        1k
xclampbias ibclamp ibclamp  vstore   vstore   sg13_lv_pmos w=1u l=4u

.control
save v(vstore) v(vref) v(pgood) v(vout)
let step = tstop/4000
let settled = tstop*0.999
tran $&step $&tstop 0 $&step uic

* settled reference and the last time it left its 2% band
meas tran vref_end find v(vref) at=$&settled
let band = abs(v(vref) - vref_end) - 0.02*vref_end
let index = length(band) - 1
while index > 0
  if band[index] > 0
    break
  end
  let index = index - 1
end
let vstore_ready = v(vstore)[index]
echo "ready_v = $&vstore_ready"

* PGOOD's first rise and VOUT before it
meas tran time_pgood when v(pgood)=0.5 rise=1
meas tran first_rise_v find v(vstore) at=time_pgood
meas tran vout_peak_v max v(vout) from=0 to=time_pgood
.endc
.end
