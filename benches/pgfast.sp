* rivwake PGOOD levels on fast VSTORE slopes
* ============================================================================
* pgfast.sp  PGOOD levels on fast slopes of a 1 nF store
* ============================================================================

.include $ROOT/spice/detector.spice
* The reference runs on a few nA, and the default 1 pA tolerance stops the
* run with 'timestep too small' where PGOOD switches.
.option abstol=1e-14 chgtol=1e-18

* ----------------------------------------------------------------------------
* RF removed from a loaded store
* ----------------------------------------------------------------------------
* 50 uA into 24 kOhm holds 1.2 V, and the store then falls at 42 mV/us
* through 1.0 V.
ifall     0        vfall    pwl(0 50u 300u 50u 300.01u 0)
rfallsrc  vfall    0        10meg
rfall     vfall    0        24k
cfall     vfall    0        1n
xdetfall  vfall    f0       f1       f2       f3       pdf      pgfall   vreff    tapcf    ibcf     bgf      0 detector
rf0       f0       0        1k
rf1       f1       0        1k
rf2       f2       0        1k
rf3       f3       vfall    1k
rpdf      pdf      0        1k
xbiasf    ibcf     ibcf     vfall    vfall    sg13_lv_pmos w=1u l=4u
xloadf    pgfall   0        cparasitic C=20f

* ----------------------------------------------------------------------------
* RF removed from the rated load alone
* ----------------------------------------------------------------------------
* 12 uA into 100 kOhm through the switch holds about 1.2 V; once the source
* stops, the store falls with a 100 us time constant.
iload     0        vload    pwl(0 12u 300u 12u 300.01u 0)
rloadsrc  vload    0        10meg
cload     vload    0        1n
xdetload  vload    l0       l1       l2       l3       pdl      pgload   vrefl    tapcl    ibcl     bgl      0 detector
xswload   vload    pdl      pgload   voutl    0        loadswitch
rvoutl    voutl    0        100k
cvoutl    voutl    0        20p
rl0       l0       0        1k
rl1       l1       0        1k
rl2       l2       0        1k
rl3       l3       vload    1k
rpdl      pdl      0        1k
xbiasl    ibcl     ibcl     vload    vload    sg13_lv_pmos w=1u l=4u

.control
save v(vfall) v(pgfall) v(vload) v(pgload)
tran 20n 400u 0 100n uic

* A fall after 295 us exists only if PGOOD was high when the source
* stopped. Without it the measures fail and the run gives no figure.
meas tran time_fall when v(pgfall)=0.5 fall=1 td=295u
meas tran fall_v find v(vfall) at=time_fall

* rated load, judged under the same name
meas tran time_load when v(pgload)=0.5 fall=1 td=295u
meas tran load_v find v(vload) at=time_load
echo "fall_v = $&load_v"

.endc
.end
