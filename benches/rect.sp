* ============================================================================
* rect.sp  Rectifier current into a held store at -10 dBm
* ============================================================================

* ----------------------------------------------------------------------------
* Source: -10 dBm, two 25 Ohm halves in antiphase
* ----------------------------------------------------------------------------
vsrcp    srcp     0        dc 0 sin(0 0.1 2.45e9)
vsrcn    srcn     0        dc 0 sin(0 -0.1 2.45e9)
rsrcp    srcp     blkp     25
rsrcn    srcn     blkn     25
cblkp    blkp     rfp      10p
cblkn    blkn     rfn      10p

* pad and ESD load, an estimate for a 60 um pad on TopMetal2
xpadp    rfp      0        cparasitic  C=80f
xpadn    rfn      0        cparasitic  C=80f

* ----------------------------------------------------------------------------
* Match and rectifier
* ----------------------------------------------------------------------------
xcoilp   rfp      rfpi     0        coil     coil_q=10
xcoiln   rfn      rfni     0        coil     coil_q=10
xwirep   rfpi     0        cparasitic  C=15f
xwiren   rfni     0        cparasitic  C=15f
xbank    rfpi     rfni     match0   match1   match2   0   capbank

vsensep  rfpi     inp      dc 0
vsensen  rfni     inn      dc 0
xrect    inp      inn      vstore   0        rect

* store held at the end of the rectifier budget
vhold    vstore   0        dc 1.03

* bank code tied to the store through 10 kOhm
.param   code = 0
rtie0h   match0   vstore   {floor(code / 1) % 2 > 0 ? 1e4 : 1e13}
rtie0l   match0   0        {floor(code / 1) % 2 > 0 ? 1e13 : 1e4}
rtie1h   match1   vstore   {floor(code / 2) % 2 > 0 ? 1e4 : 1e13}
rtie1l   match1   0        {floor(code / 2) % 2 > 0 ? 1e13 : 1e4}
rtie2h   match2   vstore   {floor(code / 4) % 2 > 0 ? 1e4 : 1e13}
rtie2l   match2   0        {floor(code / 4) % 2 > 0 ? 1e13 : 1e4}

* The board DC blocks charge over microseconds from the rectifier's small net
* current. The RF nodes therefore start at their settled DC level, and the
* stage-1 output and the stage-2 inputs start near theirs.
.ic v(rfp)=0.28 v(rfn)=0.28 v(rfpi)=0.28 v(rfni)=0.28
+   v(xrect.mid)=0.515 v(xrect.inp2)=0.77 v(xrect.inn2)=0.77

.control
set num_threads=1
save i(vhold) v(inp) v(inn) i(vsensep) i(vsensen)

* ----------------------------------------------------------------------------
* Code search: 60 ns to settle, 98 carrier cycles to average
* ----------------------------------------------------------------------------
* The short window reads within 4% of the settled current, so it ranks the
* codes but does not give the figures.
let best_code = -1
let best_current = -1
foreach candidate 0 1 2 3 4 5 6 7
  alterparam code = $candidate
  reset
  tran 4p 100n 0 8p
  let reached = time[length(time) - 1]
  if reached < 99.9n
    echo "code $candidate stopped at $&reached s"
    quit 1
  end
  linearize i(vhold)
  let current_ua = mean(i(vhold)[15000,25000]) * 1e6
  echo "code $candidate: $&current_ua uA"
  if current_ua > best_current
    let best_current = current_ua
    let best_code = $candidate
  end
  destroy all
end
echo "best match code: $&best_code"
if best_code < 0
  echo "no code was simulated"
  quit 1
end

* ----------------------------------------------------------------------------
* Best code and open bank: 0.4 us to settle, 490 cycles to average
* ----------------------------------------------------------------------------
let final_codes = vector(2)
let final_codes[0] = best_code
let final_codes[1] = 0
let final_current = vector(2)
let final_power = vector(2)
let final_amplitude = vector(2)
let index = 0
while index < 2
  let final_code = final_codes[index]
  alterparam code = $&final_code
  reset
  tran 4p 600n 0 8p
  let reached = time[length(time) - 1]
  if reached < 599.9n
    echo "code $&final_code stopped at $&reached s"
    quit 1
  end
  linearize i(vhold) v(inp) v(inn) i(vsensep) i(vsensen)
  let absorbed = v(inp) * i(vsensep) + v(inn) * i(vsensen)
  let final_current[index] = mean(i(vhold)[100000,150000]) * 1e6
  let final_power[index] = mean(absorbed[100000,150000]) * 1e6
  let swing = v(inp) - v(inn)
  let final_amplitude[index] = sqrt(2 * mean(swing[100000,150000] * swing[100000,150000]))
  destroy all
  let index = index + 1
end

let idc = final_current[0]
let prf = final_power[0]
let idc_open = final_current[1]
let efficiency = 100 * idc * 1.03 / prf
let amplitude = final_amplitude[0]
let rin = amplitude * amplitude / (2 * prf * 1e-6) / 1e3
echo "idc_ua = $&idc"
echo "prf_uw = $&prf"
echo "pce_pct = $&efficiency"
echo "arf_v = $&amplitude"
echo "rin_kohm = $&rin"
echo "idc_open_ua = $&idc_open"
echo "code = $&best_code"
.endc

.end
