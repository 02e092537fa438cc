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

cstore    vstore   0        {cstore}

* ----------------------------------------------------------------------------
* Clamp level, opened at the MCL gate
* ----------------------------------------------------------------------------
* These lines repeat spice/clamp.spice with the gate net split. Every path
* from VSTORE back to MCL (tap, VREF, supply and the edge capacitor) runs
* through the OTA output, so one break covers them all. A dummy MCL with
* its drain on a quiet copy of VSTORE keeps the OTA output loaded.
xota      vstore   tap_clamp vref  gate_return ibclamp bgood 0  clamp_ota
xmcl      vstore   gate_drive 0    0     sg13_hv_nmos  w=40u l=0.45u ng=8
xmcldummy quiet    gate_return 0   0     sg13_hv_nmos  w=40u l=0.45u ng=8
xcc       vstore   gate_return cap_cmim  w=5u l=5u
xwgate    gate_return 0     cparasitic  C=5f
xwdrain   vstore   0        cparasitic  C=10f

* DC-closed break: the inductor closes the loop at DC and opens it for AC
lbreak    gate_return gate_drive 1e12
cinject   inject   gate_drive 1
vinject   inject   0        dc 0 ac 1
equiet    quiet    0        hold 0   1

* VSTORE is set through an inductor that is open for AC, so the store node
* keeps the impedance of a current-fed rail
vhold     hold     0        dc 1.2
lhold     hold     vstore   1e12
* 1 V across 1/isink lets the control block read isink as a current
rtarget   target   0        {1 / isink}
vtarget   target   0        dc 1

* ----------------------------------------------------------------------------
* Starting guess for the reference and the PGOOD logic at 1.2 V
* ----------------------------------------------------------------------------
* Without it the operating point at the first sweep point or at the level
* does not converge at some at-combinations. A failed operating point falls
* back to a transient one, in which the hold inductor is open, and at
* fast_hot that left VSTORE at 0.41 V with the hold source at 1.22 V. Logic-high nodes are given at
* 1.2 V, which is close enough over the whole sweep.
.nodeset  v(xdet.xref.vg)=0.0875   v(xdet.xref.pb)=0.913     v(xdet.xref.vh)=0.500
.nodeset  v(xdet.xref.x)=0.0514    v(xdet.xref.ng)=0.009     v(xdet.xref.nh)=0.009
.nodeset  v(xdet.xref.boost)=0     v(xdet.xref.pbb)=1.2      v(xdet.xref.vgb)=0
.nodeset  v(xdet.xref.sn)=0        v(bgood)=1.2              v(vref)=0.401
.nodeset  v(vstore)=1.2             v(hold)=1.2
.nodeset  v(pgood)=1.2             v(xdet.xcmp.o1)=1.2       v(xdet.xcmp.o2)=0
.nodeset  v(xdet.xcmp.o2b)=1.2     v(xdet.xcmp.o2s)=0        v(xdet.xcmp.selr)=0
.nodeset  v(xdet.xcmp.bgoodb)=0    v(xdet.xcmp.pdb)=1.2      v(xdet.xcmp.vin)=0.505

.control
save all @n.xmcl.nsg13_hv_nmos[ids]

* The level comes from one DC sweep, whose points each start from their
* neighbour. Separate operating points fail now and then to converge on the
* detector's logic, and any failure voids the run. The sink current grows
* about sevenfold a millivolt, so the crossing is interpolated on its log.
let target = 0
let level = 0
let found = 0
let sink = 0
dc vhold 1.0 1.4 1e-3
let const.target = -i(vtarget)[0]
let sink = ln(abs(@n.xmcl.nsg13_hv_nmos[ids]) + 1e-18) - ln(const.target)
let sweep = v(hold)
let points = length(sink)
let k = 1
while k < points
  if const.found = 0 & sink[k - 1] < 0 & sink[k] >= 0
    let fraction = -sink[k - 1] / (sink[k] - sink[k - 1])
    let const.level = sweep[k - 1] + fraction * (sweep[k] - sweep[k - 1])
    let const.found = 1
  end
  let k = k + 1
end

alter vhold dc = const.level
op
let const.sink = @n.xmcl.nsg13_hv_nmos[ids]
let vstore_op = v(vstore)
let bgood_op = v(bgood)
let sink_error = abs(const.sink - const.target) / const.target
let held = (sink_error lt 0.05) & (bgood_op gt 0.9 * vstore_op) & (const.found gt 0)
set held = "$&held"
echo "stab: VSTORE $&vstore_op V, MCL $&const.sink A for $&const.target A"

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
