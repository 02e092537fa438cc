* ============================================================================
* match.sp  L-match power into a 10 kOhm stand-in
* ============================================================================

* ----------------------------------------------------------------------------
* Source: -10 dBm, two 25 Ohm halves in antiphase
* ----------------------------------------------------------------------------
* Pav = Voc^2 / (8 * 50) gives Voc = 0.2 V at -10 dBm, 0.1 V a half.
vsrcp    srcp     0        dc 0 ac 0.1 0
vsrcn    srcn     0        dc 0 ac 0.1 180
rsrcp    srcp     blkp     25
rsrcn    srcn     blkn     25
cblkp    blkp     rfp      10p
cblkn    blkn     rfn      10p

* pad and ESD load, an estimate for a 60 um pad on TopMetal2
xpadp    rfp      0        cparasitic  C=80f
xpadn    rfn      0        cparasitic  C=80f

* ----------------------------------------------------------------------------
* Match
* ----------------------------------------------------------------------------
xcoilp   rfp      rfpi     0        coil     coil_q=10
xcoiln   rfn      rfni     0        coil     coil_q=10

* top-level routing from the coils to the rectifier
xwirep   rfpi     0        cparasitic  C=15f
xwiren   rfni     0        cparasitic  C=15f

xbank    rfpi     rfni     match0   match1   match2   0   capbank

* bank code from a 1.03 V store through 10 kOhm ties
.param   code = 0
vstore   vstore   0        dc 1.03
rtie0h   match0   vstore   {floor(code / 1) % 2 > 0 ? 1e4 : 1e13}
rtie0l   match0   0        {floor(code / 1) % 2 > 0 ? 1e13 : 1e4}
rtie1h   match1   vstore   {floor(code / 2) % 2 > 0 ? 1e4 : 1e13}
rtie1l   match1   0        {floor(code / 2) % 2 > 0 ? 1e13 : 1e4}
rtie2h   match2   vstore   {floor(code / 4) % 2 > 0 ? 1e4 : 1e13}
rtie2l   match2   0        {floor(code / 4) % 2 > 0 ? 1e13 : 1e4}

* ----------------------------------------------------------------------------
* Rectifier stand-in: rppd, 10 kOhm differential, and the rectifier's
* input capacitance
* ----------------------------------------------------------------------------
* 39 fF is the reactive part of the drawn rectifier's input current at its
* own 0.8 V swing, VSTORE held at 1.03 V (39.0, 39.2 and 39.5 fF at
* slow_cold, tt and fast_hot). The capacitor sits outside vsense, so the
* power is still that of the resistor alone.
vsense   rfpi     loadp    dc 0
xload    loadp    rfni     0        rppd     w=1e-6 l=38.2e-6 b=0 m=1
xloadc   rfpi     rfni     cparasitic  C=39f

* ----------------------------------------------------------------------------
* Bank alone, driven across RF+ and RF-, gates at 1.0 V
* ----------------------------------------------------------------------------
vqualp   qualp    0        dc 0 ac 0.5 0
vqualn   qualn    0        dc 0 ac 0.5 180
xbankq   qualp    qualn    gate0    gate1    gate2    0   capbank

vgate    vgate    0        dc 1.0
rgate0h  gate0    vgate    {floor(code / 1) % 2 > 0 ? 1e4 : 1e13}
rgate0l  gate0    0        {floor(code / 1) % 2 > 0 ? 1e13 : 1e4}
rgate1h  gate1    vgate    {floor(code / 2) % 2 > 0 ? 1e4 : 1e13}
rgate1l  gate1    0        {floor(code / 2) % 2 > 0 ? 1e13 : 1e4}
rgate2h  gate2    vgate    {floor(code / 4) % 2 > 0 ? 1e4 : 1e13}
rgate2l  gate2    0        {floor(code / 4) % 2 > 0 ? 1e13 : 1e4}

.control
set num_threads=1

* best code at 2.45 GHz, and the lowest bank Q of any code
let best_code = -1
let best_power = 0
let worst_quality = 1e9
foreach candidate 0 1 2 3 4 5 6 7
  alterparam code = $candidate
  reset
  ac lin 1 2.45e9 2.45e9
  let vdiff = v(rfpi) - v(rfni)
  let power = 0.5 * (real(vdiff) * real(i(vsense)) + imag(vdiff) * imag(i(vsense)))
  let admittance = -i(vqualp) / (v(qualp) - v(qualn))
  let quality = imag(admittance) / real(admittance)
  if mean(power) > best_power
    let best_power = mean(power)
    let best_code = $candidate
  end
  if mean(quality) < worst_quality
    let worst_quality = mean(quality)
  end
  echo "code $candidate: $&power W, bank Q $&quality"
end
echo "best match code: $&best_code"
if best_code < 0
  echo "no code delivered power"
  quit 1
end

* band edges and centre at that code
alterparam code = $&best_code
reset
ac lin 3 2.40e9 2.50e9
let vdiff = v(rfpi) - v(rfni)
let power = 0.5 * (real(vdiff) * real(i(vsense)) + imag(vdiff) * imag(i(vsense)))
let p240 = power[0] * 1e6
let p245 = power[1] * 1e6
let p250 = power[2] * 1e6
let a240 = abs(vdiff[0])
let a245 = abs(vdiff[1])
let a250 = abs(vdiff[2])
echo "p240_uw = $&p240"
echo "p245_uw = $&p245"
echo "p250_uw = $&p250"
echo "a240_v = $&a240"
echo "a245_v = $&a245"
echo "a250_v = $&a250"
echo "bank_q = $&worst_quality"
.endc

.end
