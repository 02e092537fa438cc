# rivwake

rivwake is a 2.45 GHz RF energy-harvesting hard macro for IHP SG13G2. It is
the front end of a PMIC for batteryless sensor tags. A balanced 50 Ohm port
drives an L-match made of two half-coils and a 3-bit switched MIM bank, which
raises the RF swing across a two-stage cross-coupled differential rectifier in
sg13_lv. The rectifier charges an external store on VSTORE. A self-biased MOS
reference and one trimmed rhigh divider serve a PGOOD comparator with
hysteresis and a shunt clamp that keeps VSTORE below 1.3 V. An sg13_hv PMOS
switch connects VSTORE to VOUT while PD is low and PGOOD is high. Every block
runs from VSTORE, so the macro has no supply pin.

## 1. Block diagram

```
 RFP ──[ coil ]──┬─ RF+ ─┬───────────────┐
               [bank]    │ rect, 2 stages ├── VSTORE ──┬── [MSW hv PMOS] ── VOUT
 RFN ──[ coil ]──┴─ RF- ─┴───────────────┘     │       │        ^ PGOOD and not PD
                 MATCH[2:0]                    │    [MCL hv NMOS] <── clamp_ota <── TAP_CLAMP, VREF
                                               │
                 divider (rhigh + MIM, TRIM[3:0] at the top) ── TAP_FALL, TAP_RISE ── comparator ── PGOOD
                                               │        vref (VREF, bias, BGOOD)           PD ──┘
```

## 2. Pins

The macro's pins are listed in the following table.

| Pin        | Direction | Function                                                      |
|------------|-----------|---------------------------------------------------------------|
| RFP, RFN   | in        | balanced 50 Ohm RF port, 2.40 to 2.50 GHz, -20 to -5 dBm      |
| VSTORE     | inout     | rectifier output and supply of every block, 1 nF to 1 uF      |
| VOUT       | out       | switched output, rated into 100 kOhm in parallel with 20 pF   |
| PGOOD      | out       | rises at 1.1 V, falls at 0.95 V, low while PD is high         |
| PD         | in        | power down, high active, static                               |
| TRIM[3:0]  | in        | threshold trim, static, code 8 is mid-scale                   |
| MATCH[2:0] | in        | shunt bank code, static                                       |
| BLEED      | in        | bleed request, sinks about 20 uA from VSTORE while high       |
| CLAMPING   | out       | high above a level 12 to 31 mV below the clamp's, low with PD |
| VSS        |           | ground and substrate                                          |

Static inputs are tied to VSTORE or VSS. BLEED and CLAMPING serve the
match-trim search logic, and BLEED is tied low where the logic is absent.

## 3. Results

The table below gives every row as `signoff run signoff/rivwake.toml`
printed it in the `.ci/run` of commit 9728d5c on this machine. The rectifier
and the match bank are simulated from their extracted layouts (Magic,
capacitances), everything else from the schematics with estimated wire
loads. The CI run of the landed commit prints the definitive table, and
`signoff/pending` names every row it may miss. "Worst" is the figure
closest to the limit.

| Row | Limit | Worst | Unit | Where | View | Status |
|---|---|---|---|---|---|---|
| `vout_m10dbm` | at least 1.0 | 1.1652 | V | slow_cold, 2.40 GHz, -10 dBm, Q 10 | extracted core | met |
| `vstore_m14dbm` | at least 0.7 | 0.9686 | V | slow_cold, 2.40 GHz, -14 dBm | extracted core | met |
| `vstore_max_m5dbm` | at most 1.3 | 1.2409 | V | tt, Q 0, PD high | extracted core | met |
| `thr_rise` | 1.05 to 1.15 | 1.0847 | V | slow_cold sample 20 | schematic | met |
| `thr_hyst` | at least 0.1 | 0.1571 | V | slow_cold sample 3 | schematic | met |
| `iq_active` | at most 500 | 209.7 | nA | tt, 1.0 V | schematic | met |
| `iq_pd` | at most 50 | 58.7 | nA | fast_hot, 1.15 V | schematic | missed, open |
| `vstore_peak` | at most 1.3 | 1.2970 | V | slow_cold, 1 nF | schematic | met |
| `wake_t90` | at most 50 | 4.255 | us | slow_cold | schematic | met |
| `vstore_m18dbm` | at least 0.7 | - | V | - | extracted core | no figure, level below 0.5 V (stretch) |
| `coldstart_model` | at most 2 | - | ms | - | model | not built (stretch) |
| `main_typical` | at least 1.0 | 1.1928 | V | tt | extracted core | met |
| `main_corners` | at least 1.0 | 1.1763 | V | slow_cold | extracted core | met |
| `clamp_pm` | at least 45 | 30.0 | deg | tt, 1 nF, 300 uA; 6 of 18 runs below 45 deg, every 1 uF run 78 deg or more | schematic | missed, open |
| `ref_startup` | at most 1.0 | 0.9982 | V | fast_hot, 10 us ramp | schematic | met |
| `model_agreement` | at most 5 | - | % | - | model | not built, open |
| `logic_bench, logic_reset, flow_*` | 0 or at least 0 | - |  | - | logic | not built, open |
| `match_power_240/245/250` | at least 27 | 28.13 | uW | slow_cold, 2.40 GHz | extracted bank | met |
| `match_budget_245/250` | at least 33 / 31 | 30.30 | uW | slow_cold, 2.45 GHz | extracted bank | missed at tt and slow_cold (stretch) |
| `bank_q` | at least 30 | 83.2 |  | slow_cold | extracted | met |
| `rect_current` | at least 10.6 | 15.64 | uA | slow_cold | extracted core | met |
| `rect_current_open` | at least 1 | 11.88 | uA | slow_cold | extracted core | met |
| `thr_step` | at most 25 | 21.7 | mV | tt | schematic | met |
| `trim_ratio` | at most 0.5 | 0.008 | % | tt | schematic | met |
| `pgood_first_rise` | at least 1.05 | 1.0642 | V | slow_cold, 10 ms ramp | schematic | met |
| `vout_before_rise` | at most 0.1 | 0.00008 | V | fast_hot, 10 us ramp | schematic | met |
| `pd_fall_hold` | at most 0.1 | 0.0026 | V | fast_hot, PD high 10 us | schematic | met |
| `pgood_fast_fall` | at least 0.90 | 0.9062 | V | slow_cold | schematic | met |
| `pgood_fast_rise` | at most 1.15 | 1.1378 | V | fast_hot | schematic | met |
| `coldstart_pgood` | at least 1.05 | 1.0636 | V | slow_cold | schematic | met |
| `coldstart_peak` | at most 1.3 | 1.2404 | V | fast_hot | schematic | met |
| `clamp_offset` | at most 1.3 | 1.2722 | V | fast_hot sample 16 | schematic | met |
| `clamp_ripple` | at most 10 | 0.144 | mV | slow_cold, 1 uA | schematic | met |
| `wake_t90_long` | at most 50 | 4.27 | us | slow_cold, PD high 10 ms | schematic | met |
| `switch_ron` | at most 3 | 1.648 | kOhm | slow_cold, 1.0 V | schematic | met |
| `switch_pd` | at most 5 | 0.195 | nA | fast_hot, 1.15 V | schematic | met |

`signoff/core.toml` passes on both drawn cells in the same run: DRC with the
kit's deck, LVS, extraction, `bank_q` on Magic's own bank netlist and the
planted layout fault `rect_crossed_drain`, which LVS catches.

## 4. Tools and commands

The project needs the machine's `signoff` command, ngspice 45 with its
d_cosim code model for Icarus, xschem, Magic, KLayout with its `klayout`
Python module, Netgen, OpenVAF, Icarus Verilog, Yosys and OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, Tcl 8.6 with tcltest, Python 3
with matplotlib, GNU make and the IHP SG13G2 PDK under `$PDK_ROOT` (default
`/opt/pdk`). `signoff` is the project's sign-off. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the pending list, which is the state of this design.

The two commands below do all the set-up.

| Command     | What it does                                                                  |
|-------------|-------------------------------------------------------------------------------|
| `make`      | netlists the schematics, builds the coil model, draws and extracts the core, and runs the whole circuit at -10 dBm at tt |
| `make test` | runs the Tcl and Python unit tests, `signoff run` on every configuration in `signoff/`, and draws the datasheet's curves into `build/plots/` |

`make build` draws the rectifier and the match bank in Magic
(`layout/core.tcl`) into `build/layout/`, runs the project's own LU.b and
wide-metal spacing measurement (`layout/rules.py`) on both layouts, extracts
them with `signoff extract` and writes the netlists that the benches
simulate (`layout/merge_devices.tcl` drops the dummies whose pins share one
net and folds equal fingers into `m`). `signoff/core.toml` runs the kit's
DRC, LVS, the extraction, the bank's Q and the planted layout fault on both
cells, and `signoff/rivwake.toml` simulates them from their extracted
netlists.

`make build` also compiles the envelope model `model/rivwake.va` with
OpenVAF into `build/model/`. The `model` bench fits it at each corner from
its own transistor runs, the `logic` bench runs `rtl/match_search.sv` in
Icarus through ngspice's d_cosim around it, and the `flow` bench takes the
same RTL through the kit's stock OpenROAD flow in `build/flow/` (the flow's
`make lvs` fails as installed and is not run). `make plots` draws the
datasheet's curves and its table of the untrimmed threshold spread from the
last `signoff run`, and the copies in `doc/` come from the CI run named in
the datasheet.

`.ci/run` installs Tcl and make (and the `klayout` and `matplotlib` Python
modules where they are missing), checks that the simulators, the logic and
layout tools and the flow are present, prints
`signoff/pending`, calls `make test`, and prints its wall time and the CPU
time of all its child processes.

Further targets run outside CI: `make logic` and `make flow` run those
benches alone, `make pictures` renders
`doc/layout_rect.png` and `doc/layout_capbank.png`, and `make crossings`,
`make long-rf-vout`, `make long-main` and `make rf-step` are the runs of
section 5.

## 5. Runs outside CI

### 5.1 Held brackets against free-store runs

Every RF row comes from held VSTORE points, each run as two decks (the front
end with the carrier, the core without it) whose currents add. Each bracket
holds both starts 0.1 V either side of a centre taken from the bench's own
trim search, a point at the row's limit, outward steps of 0.1 V where the
currents share a sign, and narrowing points until the pair is at most 20 mV
wide; the figure is the end on the row's failing side. The free runs start
the whole chain on a free store with every node at its operating point. Both
were run at tt on the extracted rectifier and bank with the merged clamp.
The brackets are those of the `.ci/run` of commit 097b775, whose RF benches
are the same and whose comparator draws about 0.13 uA more at tt.

| Target | Free run | Held bracket of the same case | Difference |
|---|---|---|---|
| `make long-rf-vout VSTART=1.2088` (2.40 GHz, 100 pF, 10 us from the pair's middle) | VSTORE 1.2083 V at 10 us, 1.2082 V over the last 2 us, VOUT 1.1985 V | `rf_vout`: level between 1.1998 and 1.2178 V, figure VOUT 1.1900 V at 1.1998 V | 8.4 mV above the failing end, inside the pair |
| `make rf-step VSTART=1.2258` (-5 dBm, 1 nF, 100 kOhm, Q 10, 10 us from the pair's middle) | VSTORE 1.2230 V at 10 us, 1.2226 V over the last 1 us, MCL steady at 56 uA | `rf_clamp` PD low, Q 10: level between 1.2168 and 1.2348 V, figure 1.2348 V | 11.8 mV below the failing end, inside the pair |
| `make rf-step` (as above, 10 us from the centre, 1.0725 V) | peak 1.1533 V, 1.1195 V at 10 us, MCL sinking 59 to 69 uA over the last 1 us | the same | not settled |

Both free runs started at the middle of their held pair settle inside it,
within 20 mV of the printed end and on its passing side, so the printed
figure lies on the failing side of the free level. The `rf_vout` run used
commit 3e108c0 and the last `rf-step` run commit 6748551, which has the
comparator's new bias; both were built from their commit. The step run from
the centre does not reach the clamp's level in 10 us: the clamp's edge
booster, sensed through a capacitor from VSTORE, turns MCL on while the
store rises at about 70 mV/us and keeps it sinking about 60 uA after the
rise has stopped, so VSTORE falls back to 1.12 V, below the clamp's level
(design note 3.25). A 40 us run at 25 points a carrier cycle was stopped
at 15 us for lack of time. `long-main` was not rerun.

### 5.2 Crossings

`make crossings` runs each block's shortest bench once at sf and fs at 0 C
and 70 C, ss with bcs passives, ff with wcs passives, and ff at 70 C with
VSTORE at 1.0 V, with its own configuration `signoff/runs/crossings.toml`
(no mismatch). It was run on commit 3c43751 (extracted rectifier and bank,
schematic detector, clamp and switch). The figures are given in the
following table.

| Row | Worst at the crossings | Where | Limit | Status |
|---|---|---|---|---|
| match_power_240 / 245 / 250 | 27.83 / 30.04 / 30.91 uW | ff, wcs | at least 27 | met |
| bank_q | 86.4 | ff, wcs | at least 30 | met |
| rect_current / rect_current_open | 14.97 / 6.40 uA | ss, bcs | at least 10.6 / 1 | met |
| crossing_thr_rise | 1.0920 to 1.1078 V | ss, bcs (lowest) | 1.05 to 1.15 | met |
| crossing_thr_hyst | 0.1582 V | fs, 0 C | at least 0.1 | met |
| crossing_wake_t90, wake_t90_long | 4.43, 4.83 us | ff, wcs | at most 50 | met |
| switch_ron, switch_pd | 1.648 kOhm, 0.195 nA | ss, bcs / ff, wcs | at most 3 / 5 | met |
| crossing_iq_active (1.0 V) | 334.1 nA | ss, bcs | at most 500 | met |
| crossing_iq_pd (1.0 V) | 40.98 nA, and 54.16 nA at ff 70 C with VSTORE 1.0 V | ff, wcs | at most 50 | missed at 1.0 V on ff 70 C bcs |
| crossing_clamp_pm | 32.8 deg where measured; no figure in 18 of 36 runs | sf, 70 C, 1 nF, 300 uA | at least 45 | missed |
| bleed_on, bleed_off | 17.99 to 22.13 uA, 0.015 nA | ff wcs, ss bcs / ff wcs | 15 to 25 uA / at most 1 nA | met |
| flag_rise_level, flag_fall_level | 11.6 to 18.8 mV, 14.4 to 25.8 mV below the clamp | sf 70 C / ss bcs | 10 to 25 mV | fall level missed at ss bcs |
| flag_fall_delay, flag_rise_delay | 0.61 to 1.88 us, 0.05 to 2.55 us | sf 0 C / ss bcs | at most 1 us | missed at four of six |

The bleed and flag rows were run the same way on commit b840f6b with the
level comparator (`signoff sim signoff/runs/crossings.toml flag bleed`).
The power-down current misses where iq_pd misses at fast_hot, and for the
same reason (design notes 2.13 and 3.16). The stability bench starts its
operating point from guide voltages taken at tt, which do not converge at
sf 0 C, fs 0 C and ss with bcs passives, so those 18 runs give no figure;
on 1 nF the measured margins miss 45 deg as they do at the three main
corners (design note 3.22). Both stand in `signoff/pending` under
`crossings`.

## 6. Run time

ngspice integrates the front end at 2.45 GHz with a maximum step of 1/50 of
the carrier period, one thread a run. A held point's front end runs 0.6 us
for a row with a minimum and 1 us for `rf_clamp` (design note 1.11), about
11 and 17 CPU-seconds, and the core alone about 1 second without a carrier.
The extracted netlists are written without the dummies whose pins share one
net and with equal fingers folded into `m` (design note 5.10), which keeps
them as fast as the schematics. Main's whole-chain rise phase runs 2 us at
25 points a carrier cycle (design note 1.12), and the clamp benches start
from a settled store or integrate with backward Euler where the comparator
decides (design notes 3.21 and 3.24).

The `.ci/run` of commit 9728d5c took 124.5 CPU-minutes (1209 s of wall time
on 8 cores, while one long run shared the machine), against the
architecture's budget of 150. Its benches' shares, summed from the file
times of their run folders, are given in the following table. These wall
times overstate CPU time on a loaded machine, and the table is meant for
the proportions.

| Bench    | Runs | Sum of run times (min) | Main cost |
|----------|------|------------------------|-----------|
| rf_clamp | 12   | 30.9                   | five to six held points of 1 us |
| main     | 3    | 23.8                   | whole-chain rise phase, then held points |
| rf_low   | 12   | 21.7                   | held points; the -18 dBm runs step down to 0.5 V |
| thr      | 60   | 19.8                   | trim search and threshold ramps |
| clampoff | 60   | 16.0                   | trim search and a 1.2 ms run |
| rf_vout  | 6    | 11.3                   | held points |
| ripple   | 12   | 5.8                    | 1.2 ms at a 50 ns step |
| others   | 66   | 10.3                   | |

## 7. Open items

Everything not met or not built yet stands in `signoff/pending`, which CI
prints. Design failures met so far and their fixes are kept in
`doc/design_notes.rst`, and the design review's findings with their coverage
in `doc/design_review.rst`.
