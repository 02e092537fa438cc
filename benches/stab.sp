* ============================================================================
* stab.sp  Phase margin of the clamp loop
* ============================================================================

.include $ROOT/spice/detector.spice

* ----------------------------------------------------------------------------
* Detector, clamp and switch at trim code 8, PD low
* ----------------------------------------------------------------------------
xdet      vstore   trim0 trim1 trim2 trim3 pd pgood vref tap_clamp ibclamp
+         bgood    0        detector
xswitch   vstore   pd       pgood    vout     0        loadswitch
cvout     vout     0        20p

rtie0     trim0    0        1k
rtie1     trim1    0        1k
rtie2     trim2    0        1k
rtie3     trim3    vstore   1k
rtiepd    pd       0        1k
rtiebleed bleed    0        1k
xflagload clamping 0        cparasitic  C=5f

cstore    vstore   0        {cstore}

* ----------------------------------------------------------------------------
* Clamp level, opened at the MCL gate
* ----------------------------------------------------------------------------
* These lines repeat spice/clamp.spice with the gate net split. Every path
* from VSTORE back to MCL (tap, VREF, supply and the edge capacitor) runs
* through the OTA output, so one break covers them all. A dummy MCL with
* its drain on a quiet copy of VSTORE keeps the OTA output loaded.
xota      vstore   tap_clamp vref  gate_return ibclamp bgood pd clamping 0
+         clamp_ota
xmcl      vstore   gate_drive 0    0     sg13_hv_nmos  w=40u l=0.45u ng=8
xmcldummy quiet    gate_return 0   0     sg13_hv_nmos  w=40u l=0.45u ng=8
xcc       vstore   gate_return cap_cmim  w=5u l=5u
xrbleed   vstore   bleedd   0     rppd  w=1u l=230u b=0 m=1
xmbleed   bleedd   bleed    0     0     sg13_hv_nmos  w=4u l=0.45u ng=1
xwgate    gate_return 0     cparasitic  C=5f
xwdrain   vstore   0        cparasitic  C=10f

* DC-closed break: the inductor closes the loop at DC and opens it for AC
lbreak    gate_return gate_drive 1e12
cinject   inject   gate_drive 1
vinject   inject   0        dc 0 ac 1
equiet    quiet    0        hold 0   1

* VSTORE is set through an inductor that is open for AC, so the store node
* keeps the impedance of a current-fed rail
vhold     base     0        dc 1.36
bramp     hold     base     v = -0.02 * max(v(sweep) - 1, 0)
lhold     hold     vstore   1e12
* 1 V across 1/isink lets the control block read isink as a current
rtarget   target   0        {1 / isink}
vtarget   target   0        dc 1

* ----------------------------------------------------------------------------
* Operating-point pins
* ----------------------------------------------------------------------------
* A cold operating point of this circuit does not converge at every corner,
* and the transient one that ngspice then falls back on opens the 1e12 H
* inductors and leaves VSTORE near 0 V. Each pin ties a node to its guide
* source through exp(pinctl) siemens and an inductor that opens it for AC.
* The sweep source releases the pins from 1 S to 4e-18 S over its first unit
* (a factor e^2 a step of 0.05) and beyond it lowers the hold source by
* 20 mV a unit. The guides start at tt values at 1.36 V. The pins must stay
* in the order of the list 'pinned' in the control block.
vsweep    sweep    0        dc 0
bpinctl   pinctl   0        v = -40 * min(v(sweep), 1)
vguide0   guide0   0        dc 0.9436
bpin0     guide0   pin0     i = exp(v(pinctl)) * (v(guide0) - v(pin0))
lpin0     pin0     gate_return 1e15
vguide1   guide1   0        dc 0.3589
bpin1     guide1   pin1     i = exp(v(pinctl)) * (v(guide1) - v(pin1))
lpin1     pin1     xota.x   1e15
vguide2   guide2   0        dc 1.1686
bpin2     guide2   pin2     i = exp(v(pinctl)) * (v(guide2) - v(pin2))
lpin2     pin2     xota.d1  1e15
vguide3   guide3   0        dc 0.0676
bpin3     guide3   pin3     i = exp(v(pinctl)) * (v(guide3) - v(pin3))
lpin3     pin3     xota.nb  1e15
vguide4   guide4   0        dc 0.3465
bpin4     guide4   pin4     i = exp(v(pinctl)) * (v(guide4) - v(pin4))
lpin4     pin4     xota.tail 1e15
vguide5   guide5   0        dc 0.4042
bpin5     guide5   pin5     i = exp(v(pinctl)) * (v(guide5) - v(pin5))
lpin5     pin5     xota.inf 1e15
vguide6   guide6   0        dc 0.4134
bpin6     guide6   pin6     i = exp(v(pinctl)) * (v(guide6) - v(pin6))
lpin6     pin6     xota.k   1e15
vguide7   guide7   0        dc 1.3409
bpin7     guide7   pin7     i = exp(v(pinctl)) * (v(guide7) - v(pin7))
lpin7     pin7     xota.j   1e15
vguide8   guide8   0        dc 0.4537
bpin8     guide8   pin8     i = exp(v(pinctl)) * (v(guide8) - v(pin8))
lpin8     pin8     tap_clamp 1e15
vguide9   guide9   0        dc 1.1171
bpin9     guide9   pin9     i = exp(v(pinctl)) * (v(guide9) - v(pin9))
lpin9     pin9     ibclamp  1e15
vguide10  guide10  0        dc 0.4042
bpin10    guide10  pin10    i = exp(v(pinctl)) * (v(guide10) - v(pin10))
lpin10    pin10    vref     1e15
vguide11  guide11  0        dc 0.0885
bpin11    guide11  pin11    i = exp(v(pinctl)) * (v(guide11) - v(pin11))
lpin11    pin11    xdet.xref.vg 1e15
vguide12  guide12  0        dc 1.072
bpin12    guide12  pin12    i = exp(v(pinctl)) * (v(guide12) - v(pin12))
lpin12    pin12    xdet.xref.pb 1e15
vguide13  guide13  0        dc 0.5007
bpin13    guide13  pin13    i = exp(v(pinctl)) * (v(guide13) - v(pin13))
lpin13    pin13    xdet.xref.vh 1e15
vguide14  guide14  0        dc 0.0529
bpin14    guide14  pin14    i = exp(v(pinctl)) * (v(guide14) - v(pin14))
lpin14    pin14    xdet.xref.x 1e15

* The comparator's bias cell, whose VGS-over-rhigh loop the cold operating
* points at the level do not find alone. Its pins stay released through the
* level search, whose tt guides do not suit it at slow_cold, and follow the
* other pins from the second sweep on at 1 mS. Its nodes carry a few nA,
* so a 1 S pin would hold a guide a few pV off the free value with more
* than the 1 pA that the pin check allows.
vpinmode  pinmode  0        dc 0
bpinctl2  pinctl2  0        v = v(pinmode) > 0.5 ? v(pinctl) - 7 : -40
vguide15  guide15  0        dc 0.1370
bpin15    guide15  pin15    i = exp(v(pinctl2)) * (v(guide15) - v(pin15))
lpin15    pin15    xdet.xcmp.va 1e15

vguide16  guide16  0        dc 0.2674
bpin16    guide16  pin16    i = exp(v(pinctl2)) * (v(guide16) - v(pin16))
lpin16    pin16    xdet.xcmp.ns 1e15

vguide17  guide17  0        dc 1.0749
bpin17    guide17  pin17    i = exp(v(pinctl2)) * (v(guide17) - v(pin17))
lpin17    pin17    xdet.xcmp.pf 1e15

vguide18  guide18  0        dc 0.1541
bpin18    guide18  pin18    i = exp(v(pinctl2)) * (v(guide18) - v(pin18))
lpin18    pin18    xdet.xcmp.nt 1e15

* The clamping flag's comparator flips once in the level search, and its
* stage nodes are pinned the same way. FO2's foot node needs a pin too, or
* two tt runs on 1 nF fall back to a transient operating point.
vguide19  guide19  0        dc 0.3
bpin19    guide19  pin19    i = exp(v(pinctl2)) * (v(guide19) - v(pin19))
lpin19    pin19    xota.fo  1e15

vguide20  guide20  0        dc 0.01
bpin20    guide20  pin20    i = exp(v(pinctl2)) * (v(guide20) - v(pin20))
lpin20    pin20    xota.fo2 1e15

vguide21  guide21  0        dc 0.15
bpin21    guide21  pin21    i = exp(v(pinctl2)) * (v(guide21) - v(pin21))
lpin21    pin21    xota.fa  1e15

vguide22  guide22  0        dc 0.01
bpin22    guide22  pin22    i = exp(v(pinctl2)) * (v(guide22) - v(pin22))
lpin22    pin22    xota.f2s 1e15

* The reference's READY timer sits at VSTORE through a pMOS that carries no
* current there, and the operating point does not converge without pins on
* it and its inverters.
vguide23  guide23  0        dc 1.36
bpin23    guide23  pin23    i = exp(v(pinctl)) * (v(guide23) - v(pin23))
lpin23    pin23    xdet.xref.timer 1e15

vguide24  guide24  0        dc 0
bpin24    guide24  pin24    i = exp(v(pinctl)) * (v(guide24) - v(pin24))
lpin24    pin24    xdet.xref.readyb 1e15

vguide25  guide25  0        dc 1.36
bpin25    guide25  pin25    i = exp(v(pinctl)) * (v(guide25) - v(pin25))
lpin25    pin25    xdet.ready 1e15

* ----------------------------------------------------------------------------
* Starting guess for the reference and the PGOOD logic at 1.2 V
* ----------------------------------------------------------------------------
* The pinned first point of the level search still needs it for the
* comparator and the bias-good logic, and without it does not converge at
* slow_cold. Logic-high nodes are given at 1.2 V, which is close enough for
* every point that starts cold.
.nodeset  v(xdet.xref.vg)=0.0875   v(xdet.xref.pb)=0.913     v(xdet.xref.vh)=0.500
.nodeset  v(xdet.xref.x)=0.0514    v(xdet.xref.ng)=0.009     v(xdet.xref.nh)=0.009
.nodeset  v(xdet.xref.boost)=0     v(xdet.xref.pbb)=1.2      v(xdet.xref.vgb)=0
.nodeset  v(xdet.xref.sn)=0        v(bgood)=1.2              v(vref)=0.401
.nodeset  v(vstore)=1.2             v(hold)=1.2
.nodeset  v(pgood)=1.2             v(xdet.xcmp.o1)=1.2       v(xdet.xcmp.o2)=0
.nodeset  v(xdet.xcmp.o2b)=1.2     v(xdet.xcmp.o2s)=0        v(xdet.xcmp.selr)=0
.nodeset  v(xdet.xcmp.readyb)=0    v(xdet.xcmp.pdb)=1.2      v(xdet.xcmp.vin)=0.505
.nodeset  v(xdet.xref.timer)=1.2   v(xdet.xref.readyb)=0     v(xdet.ready)=1.2

.control
save all @n.xmcl.nsg13_hv_nmos[ids]
set pinned = ( gate_return xota.x xota.d1 xota.nb xota.tail xota.inf xota.k xota.j tap_clamp ibclamp vref xdet.xref.vg xdet.xref.pb xdet.xref.vh xdet.xref.x xdet.xcmp.va xdet.xcmp.ns xdet.xcmp.pf xdet.xcmp.nt xota.fo xota.fo2 xota.fa xota.f2s xdet.xref.timer xdet.xref.readyb xdet.ready )

* ----------------------------------------------------------------------------
* Level search
* ----------------------------------------------------------------------------
* The pins are released at 1.36 V, and the hold source then steps down 1 mV
* a point, each point starting from its neighbour. Going down keeps PGOOD
* high, because the rising threshold, where the comparator flips, lies
* below the sweep. A point that fell back to a transient operating point has
* VSTORE away from the hold source, and the points after it can settle on
* slightly different values of the rhigh string (1.6 mV of level seen at
* slow_cold), so any such point voids the run. The sink current grows about
* sevenfold a millivolt, so the crossing is interpolated on its log.
let target = 0
let level = 0
let found = 0
let fraction = 0
let failed = 0
let released = 0
let sink = 0
dc vsweep 0 13 0.05
let const.target = -i(vtarget)[0]
let sink = ln(abs(@n.xmcl.nsg13_hv_nmos[ids]) + 1e-18) - ln(const.target)
let sweep = v(hold)
let valid = (abs(v(vstore) - sweep) lt 1e-6) & (v(bgood) gt 0.9 * sweep) & (v(pgood) gt 0.9 * sweep)
let valid = valid & (v(pinctl) lt -39.9)
let points = length(sink)
if points < 261
  let const.failed = const.failed + 1
end
let k = 0
while k < points
  if valid[k] = 0 & k >= 20
    let const.failed = const.failed + 1
  end
  if abs(v(vstore)[k] - sweep[k]) > 1e-6
    let const.failed = const.failed + 1
  end
  let k = k + 1
end
let k = 21
while k < points
  if const.found = 0 & valid[k - 1] > 0 & valid[k] > 0 & sink[k - 1] >= 0 & sink[k] < 0
    let const.fraction = sink[k - 1] / (sink[k - 1] - sink[k])
    let const.level = sweep[k - 1] + const.fraction * (sweep[k] - sweep[k - 1])
    let const.found = k
  end
  let k = k + 1
end
echo "stab: $&points sweep points, $&const.failed failed, level $&const.level V"

* guides at the level, interpolated between the two points around it
if const.found > 0
  let above = const.found - 1
  let index = 0
  foreach node $pinned
    let guide = v($node)[above] + const.fraction * (v($node)[const.found] - v($node)[above])
    alter vguide$&index dc = guide
    let index = index + 1
  end
end

* ----------------------------------------------------------------------------
* Operating point at the level
* ----------------------------------------------------------------------------
* The pins are released again at the level. The last point is the free
* circuit there, and its nodes become the guides of the pinned operating
* point of the AC analysis. Pins that pass no current show that this
* operating point is the free one.
alter vhold dc = const.level
alter vpinmode dc = 1
dc vsweep 0 1 0.05
let last = length(v(vstore)) - 1
let k = 0
while k <= last
  if abs(v(vstore)[k] - const.level) > 1e-6
    let const.failed = const.failed + 1
  end
  let k = k + 1
end
let const.released = (abs(v(vstore)[last] - const.level) lt 1e-6) & (v(bgood)[last] gt 0.9 * const.level) & (v(pgood)[last] gt 0.9 * const.level)
let index = 0
foreach node $pinned
  let guide = v($node)[last]
  alter vguide$&index dc = guide
  let index = index + 1
end

alter vsweep dc = 0
op
let const.sink = @n.xmcl.nsg13_hv_nmos[ids]
let vstore_op = v(vstore)
let pin_current = 0
let index = 0
foreach node $pinned
  let current = abs(i(vguide$&index))
  if current > pin_current
    let pin_current = current
  end
  let index = index + 1
end
let sink_error = abs(const.sink - const.target) / const.target
let held = (const.failed eq 0) & (const.found gt 0) & (const.released gt 0) & (sink_error lt 0.05) & (abs(vstore_op - const.level) lt 1e-6)
let held = held & (v(bgood) gt 0.9 * vstore_op) & (v(pgood) gt 0.9 * vstore_op) & (pin_current lt 1e-12)
set held = "$&held"
echo "stab: VSTORE $&vstore_op V, MCL $&const.sink A for $&const.target A, pins $&pin_current A"

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
ac dec 40 1m 1g
let loop = -v(gate_return) / v(gate_drive)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
let points = length(gain)

* phase referred to the lowest frequency, which a negative loop puts near 0
let turns = floor((phase[0] + 180) / 360)
let phase = phase - 360 * turns
let negative = real(loop[0]) gt 0

* worst margin over every unity crossing
let margin = 1000
let crossings = 0
let k = 1
while k < points
  if gain[k - 1] >= 0 & gain[k] < 0
    let ratio = gain[k - 1] / (gain[k - 1] - gain[k])
    let crossing = phase[k - 1] + ratio * (phase[k] - phase[k - 1])
    let candidate = 180 + crossing
    if candidate < margin
      let margin = candidate
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end

* no figure unless the operating point holds the requested sink current
if crossings > 0 & $held > 0 & negative > 0
  echo "pm_deg = $&margin"
else
  echo "stab: no margin, $&crossings crossings, margin $&margin"
end
.endc

.end
