* rivwake load switch on-resistance and power-down current
* ============================================================================
* switch.sp  Load switch Ron and supply current from VSTORE
* ============================================================================

.param    vstore   = 1.0
.param    pdset    = 0
.param    pgset    = 1
.csparam  vstore   = {vstore}

* ----------------------------------------------------------------------------
* Switch alone, store held, static pins through 1 kOhm
* ----------------------------------------------------------------------------
vstore    vstore   0        {vstore}
vpd       pdsrc    0        {pdset * vstore}
rpd       pdsrc    pd       1k
vpgood    pgsrc    0        {pgset * vstore}
rpgood    pgsrc    pgood    1k

xswitch   vstore   pd       pgood    vout     0        loadswitch

rload     vout     0        100k
cload     vout     0        20p

.option abstol=1e-15

.control

* ----------------------------------------------------------------------------
* On: drop across MSW into the rated load
* ----------------------------------------------------------------------------
* Every figure starts from a sentinel, because a failed measure or operating
* point keeps the value it had.
let ron_kohm = -1
let pd_na = -1
op
let drop = v(vstore) - v(vout)
if drop > 0 & v(xswitch.gate) < 0.1 * vstore
  let const.ron_kohm = drop / (v(vout) / 100k) / 1k
end

* ----------------------------------------------------------------------------
* Off: PD high, PGOOD low, VOUT held near ground by its load
* ----------------------------------------------------------------------------
alter vpd dc = $&vstore
alter vpgood dc = 0
op
if v(xswitch.gate) > 0.99 * vstore & v(vout) < 0.01
  let const.pd_na = -i(vstore) * 1e9
end

if const.ron_kohm > 0 & const.pd_na > 0
  echo "ron_kohm = $&const.ron_kohm"
  echo "pd_na = $&const.pd_na"
else
  echo "switch: no figure, Ron $&const.ron_kohm kOhm, power-down $&const.pd_na nA"
end
.endc

.end
