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
| VSS        |           | ground and substrate                                          |

Static inputs are tied to VSTORE or VSS.

## 3. Results

The table below gives every row as `signoff run signoff/rivwake.toml` printed
it on this machine for the merged design of commit 3f7bd35, before the trim
search and the clamp-offset bench moved to larger first time steps (commit
7370441, which reads the same thresholds within 0.05 mV and the same clamp
level within 1 uV). The CI run of the landed commit prints the definitive
table, and `signoff/pending` names every row it may miss. Every figure of
`signoff/rivwake.toml` is simulated from the schematic (transistors with
estimated wire loads), although `vout_m10dbm` and `vstore_m14dbm` are rated
on the extracted core. The drawn rectifier and bank are signed off in their
own configurations under `signoff/drawn/` (`make drawn`, extracted view),
outside CI, because the switch-over waits for the match to be re-centred
(design note 5.7). "Worst" is the figure closest to the limit.

| Row | Limit | Worst | Unit | Where | View | Status |
|---|---|---|---|---|---|---|
| `vout_m10dbm` | at least 1.0 | 1.1756 | V | slow_cold, 2.40 GHz, -10 dBm, Q 10 | schematic | met |
| `vstore_m14dbm` | at least 0.7 | 0.9765 | V | fast_hot, 2.40 GHz, -14 dBm | schematic | met |
| `vstore_max_m5dbm` | at most 1.3 | 1.2403 | V | tt, Q 0, PD high | schematic | met |
| `thr_rise` | 1.05 to 1.15 | 1.1152 | V | fast_hot sample 8 | schematic | met |
| `thr_hyst` | at least 0.1 | 0.1572 | V | slow_cold sample 4 | schematic | met |
| `iq_active` | at most 500 | 331.5 | nA | tt, 1.0 V | schematic | met |
| `iq_pd` | at most 50 | 58.7 | nA | fast_hot, 1.15 V | schematic | missed, open |
| `vstore_peak` | at most 1.3 | 1.2956 | V | slow_cold, 1 nF | schematic | met |
| `wake_t90` | at most 50 | 4.21 | us | slow_cold | schematic | met |
| `vstore_m18dbm` | at least 0.7 | - | V | - | schematic | no figure, level below 0.5 V (stretch) |
| `coldstart_model` | at most 2 | - | ms | - | model | not built (stretch) |
| `main_typical` | at least 1.0 | 1.1933 | V | tt | schematic | met |
| `main_corners` | at least 1.0 | 1.1772 | V | slow_cold | schematic | met |
| `clamp_pm` | at least 45 | 30.0 | deg | tt, 1 nF, 300 uA; 8 of 18 runs no figure | schematic | missed, open |
| `ref_startup` | at most 1.0 | 0.9925 | V | fast_hot, 10 us ramp | schematic | met |
| `model_agreement` | at most 5 | - | % | - | model | not built, open |
| `logic_bench, logic_reset, flow_*` | 0 or at least 0 | - |  | - | logic | not built, open |
| `match_power_240/245/250` | at least 27 | 27.84 | uW | slow_cold, 2.40 GHz | schematic | met |
| `match_budget_245/250` | at least 33 / 31 | 29.69 | uW | slow_cold | schematic | missed (stretch) |
| `bank_q` | at least 30 | 121.8 |  | slow_cold | schematic | met |
| `rect_current` | at least 10.6 | 16.92 | uA | slow_cold | schematic | met |
| `rect_current_open` | at least 1 | 7.98 | uA | fast_hot | schematic | met |
| `thr_step` | at most 25 | 21.7 | mV | tt | schematic | met |
| `trim_ratio` | at most 0.5 | 0.008 | % | tt | schematic | met |
| `pgood_first_rise` | at least 1.05 | 1.0659 | V | slow_cold, 10 ms ramp | schematic | met |
| `vout_before_rise` | at most 0.1 | 0.00008 | V | fast_hot, 10 us ramp | schematic | met |
| `pd_fall_hold` | at most 0.1 | 0.0027 | V | fast_hot, PD high 10 us | schematic | met |
| `pgood_fast_fall` | at least 0.90 | 0.9023 | V | slow_cold | schematic | met |
| `pgood_fast_rise` | at most 1.15 | 1.1349 | V | fast_hot | schematic | met |
| `coldstart_pgood, coldstart_peak` | 1.05 / 1.3 | 1.066 / 1.199 | V | slow_cold; tt and fast_hot stop in ngspice | schematic | open |
| `clamp_offset` | at most 1.3 | 1.2795 | V | tt, 20 samples (clamp work, before the merge) | schematic | see below |
| `clamp_ripple` | at most 10 | 0.151 | mV | slow_cold, 1 uA; 5 of 12 runs stop | schematic | open |
| `wake_t90_long` | at most 50 | 4.22 | us | slow_cold, PD high 10 ms | schematic | met |
| `switch_ron` | at most 3 | 1.648 | kOhm | slow_cold, 1.0 V | schematic | met |
| `switch_pd` | at most 5 | 0.195 | nA | fast_hot, 1.15 V | schematic | met |
| `rect_current (drawn)` | at least 10.6 | 12.22 | uA | slow_cold | extracted | met in make drawn, outside CI |
| `bank_q (drawn)` | at least 30 | 123.7 |  | slow_cold | extracted | met in make drawn, outside CI |

`clamp_offset` printed no figure in that run for one of its 60 samples
(fast_hot sample 1 stopped at every time step). With the 0.5 us first step
that sample reads 1.2364 V, and the worst of the 60 samples on the clamp work
before the merge was 1.2795 V at tt.

## 4. Tools and commands

The project needs the machine's `signoff` command, ngspice 45, xschem, Magic,
KLayout with its `klayout` Python module, Netgen, Tcl 8.6 with tcltest,
Python 3, GNU make and the IHP SG13G2 PDK under `$PDK_ROOT` (default
`/opt/pdk`). `signoff` is the project's sign-off. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on
the pending list, which is the state of this design.

The two commands below do all the set-up.

| Command     | What it does                                                                  |
|-------------|-------------------------------------------------------------------------------|
| `make`      | netlists the schematics, builds the coil model, draws and extracts the core, and runs the whole circuit at -10 dBm at tt |
| `make test` | runs the Tcl and Python unit tests and `signoff run` on every configuration in `signoff/` |

`make build` draws the rectifier and the match bank in Magic
(`layout/core.tcl`) into `build/layout/`, runs the project's own LU.b and
wide-metal spacing measurement (`layout/rules.py`) on both layouts, extracts
them with `signoff extract` and writes the netlists that the benches
simulate (`layout/merge_devices.tcl` drops the dummies whose pins share one
net and folds equal fingers into `m`). `signoff/core.toml` runs the kit's
DRC, LVS, the extraction, the bank's Q and the planted layout fault on both
cells, and `signoff/rivwake.toml` simulates them from their extracted
netlists.

`.ci/run` installs Tcl and make (and the `klayout` module where it is
missing), checks that the simulators and layout tools are present, prints
`signoff/pending`, calls `make test`, and prints its wall time and the CPU
time of all its child processes.

Further targets run outside CI: `make pictures` renders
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
wide; the figure is the end on the row's failing side. The long runs start
the whole chain on a free store and run 10 us of carrier. All figures below
are schematic, at tt, on the design before the reference, clamp and
comparator work was merged (commit f8bbcd4 to 23e6391 with the first-cut
detector and clamp).

| Target | Long run | Held bracket of the same case | Difference |
|---|---|---|---|
| `rf-step` (-5 dBm, 1 nF, 100 kOhm, Q 10) | VSTORE 1.2122 V at 10 us, peak 1.2124 V | `rf_clamp` PD low, Q 10: level between 1.2074 and 1.2254 V, figure 1.2254 V | 13 mV, inside the pair |
| `long-rf-vout` (2.40 GHz, 100 pF, from the clamp's onset) | VSTORE 1.2379 V, VOUT 1.2282 V over 8 to 10 us, not settled (MCL drew under 0.1 uA) | `rf_vout`: level between 1.1980 and 1.2160 V, VOUT 1.1882 V | 40 mV |

The step run agrees within 20 mV. The long `rf_vout` run does not: its level
sits on the clamp's knee, where the held core at 1.2346 V sinks 92 uA, yet in
the free run the first-cut clamp's nA amplifier had not moved the MCL gate
after 10 us, so the store was still rising through the knee. The bracket's
figure lies on the failing side of the free run. A free run long enough for
the clamp's loop (tens of us of carrier, over 100 CPU-minutes) was not made,
and neither long run was repeated on the merged clamp. `long-main` was not
rerun.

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

The power-down current misses where iq_pd misses at fast_hot, and for the
same reason (design notes 2.13 and 3.16). The stability bench starts its
operating point from guide voltages taken at tt, which do not converge at
sf 0 C, fs 0 C and ss with bcs passives, so those 18 runs give no figure;
on 1 nF the measured margins miss 45 deg as they do at the three main
corners (design note 3.22). Both stand in `signoff/pending` under
`crossings`.

## 6. Run time

ngspice integrates the front end at 2.45 GHz with a maximum step of 1/50 of
the carrier period, one thread a run: 1 us of carrier takes about 16
CPU-seconds, and the core alone about 1 second without a carrier. The whole
chain runs at about 0.36 us of carrier per CPU-minute and is kept for main's
1.5 us rise phase and the long runs.

The full `signoff run` of commit 3f7bd35 took 225 CPU-minutes (44 minutes of
wall time at `-j 6` beside other work). The time of each bench in that run,
summed over its runs from the file times of its run folders, is given in
the following table.

| Bench    | Runs | Sum (min) | Main cost                                             |
|----------|------|-----------|-------------------------------------------------------|
| clampoff | 60   | 45        | trim search and a 1.2 ms run at 0.1 us a sample       |
| rf_low   | 12   | 34        | held points; the -18 dBm runs step down to 0.5 V      |
| thr      | 60   | 33        | trim search and threshold ramps at 2 us steps         |
| rf_clamp | 12   | 31        | held points                                           |
| main     | 3    | 30        | whole-chain rise phase, then held points              |
| surge    | 6    | 20        | 2.5 ms at 20 ns; coarser steps stop in ngspice        |
| rf_vout  | 6    | 18        | held points                                           |
| stab     | 18   | 14        |                                                       |
| ripple   | 12   | 12        |                                                       |
| others   | 43   | 10        |                                                       |

Commit 7370441 moved the trim ramps to a 5 us first step and the clamp
offset run to a 0.5 us first step (each repeated at smaller steps if ngspice
stops), which took a threshold run from 6.3 to 3.4 CPU-seconds and a
clamp-offset run from 15 to 4, and runs the core decks without a trial
operating point. `.ci/run` prints the CPU time of the landed commit; the
architecture's budget is 150 CPU-minutes.

## 7. Open items

Everything not met or not built yet stands in `signoff/pending`, which CI
prints. Design failures met so far and their fixes are kept in
`doc/design_notes.rst`, and the design review's findings with their coverage
in `doc/design_review.rst`.
