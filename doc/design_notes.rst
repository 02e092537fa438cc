.. ===========================================================================
.. design_notes.rst  Design failures met and their fixes
.. ===========================================================================

=============================
rivwake design failure notes
=============================

1. RF chain
===========

1.1 Short rectifier windows read low
------------------------------------

The first rectifier bench took its figures from 100 ns runs. These read the
settled current 1.5 to 3.7% low, because the stage capacitors had not yet
charged from their start state. The 100 ns runs now only rank the bank codes,
and the figures come from 0.6 us runs, which agree with a 1.5 us run at tt.

1.2 A vector read past its end
------------------------------

An ngspice transient that stopped early left a vector shorter than its
window, and indexing past its end returned a plausible current instead of an
error. The rectifier bench now checks that every run reached its end time and
exits with an error where one did not.

1.3 Coarse time step on the whole chain
---------------------------------------

A maximum step of 1/25 of the carrier period read the rectified current 3.3%
low against a 2 ps step. The whole-chain benches now use 1/50 of the period,
which agrees within 0.3%.

1.4 RF nodes started at 0 V
---------------------------

The whole-chain runs started RFP, RFN and the stage-2 inputs at 0 V. The
board DC blocks then charge over microseconds from the rectifier's small net
current, so the first microsecond of a run did not show the steady state. The
runs now start these nodes at their settled DC levels, scaled with VSTORE.

1.5 Whole-chain operating point
-------------------------------

With PGOOD and the switch gate forced by .ic, the operating point of the
whole chain often failed at the default gmin of 1e-12 S. ngspice then fell
back to a transient operating point, which drops every .ic, so a run meant to
start with PGOOD high started with it low. The whole-chain bench now tries
rshunt and gmin settings in turn in a run of four time steps, keeps the first
whose operating point converges, and gives no figure where none does.

1.6 Comparator delay in the main run
------------------------------------

The first main run started on 470 pF at 1.07 V and stopped after 2.5 us with
VSTORE at 1.166 V and PGOOD still low. The comparator needs about 1.7 us to
decide at the small overdrive of a 40 mV/us ramp. The rise phase now runs on
220 pF for 3 us, which passes the threshold within about 0.3 us.

1.7 Clamp probe that read nothing
---------------------------------

The whole-chain bench saved the MCL current without the 'n.' prefix that
ngspice gives OSDI devices. ngspice then saved zeros without an error, so the
check that the clamp idles passed in every run, also at slow_cold, where the
clamp drew 64 uA at the bracket's high start of 1.18 V. The probe now names
the device correctly, and a run whose clamp current is exactly zero gives no
figure. At that corner the clamp sat low because rf_vout ran at trim code 8,
so every RF bench now trims at 27 C first.

1.8 Whole-chain held points too slow for CI
-------------------------------------------

The first held points ran the whole chain at 0.36 us of carrier per
CPU-minute, because ngspice evaluated the detector's devices at every RF
step. The RF benches took about 260 of the 312 CPU-minutes of a CI run. A
held VSTORE is the only node that the front end (source, coils, bank,
rectifier) shares with the core (detector, clamp, switch, ties and loads),
so each held point now runs the two as separate decks at the same voltage
and adds their currents. The front end runs 1 us of carrier in about 16 s,
the core 1 us without a carrier in about 1 s. Free-store runs (main's rise
phase, the long runs, the RF step) keep the whole chain.

1.9 Bracket bounds that hid the margin
--------------------------------------

rf_clamp printed its high start of 1.28 V at every corner, and rf_vout the
bound of its high start, because a pair of same-sign currents was turned
into a bound. Each bracket now holds a point at the row's limit, steps
outward by 0.1 V where every current has one sign, and narrows the pair
that changes sign to 20 mV or less. The figure is the end of that pair on
the row's failing side, so it moves with the design's margin. The first
narrowing used the secant root of the net current, which crawled in 9 mV
steps along the clamp's knee (rf_vout at tt stayed 61 mV wide after eight
points). The guess between a pair now takes the rectifier's current
linearly between the pair and bisects the core's current, which is cheap,
so two front-end runs close the pair.

1.10 Core operating point below 0.8 V
-------------------------------------

The core alone at a held 0.70 V (rf_low's limit point) found no operating
point with PGOOD and the switch gate forced, in any of the six solver
settings, as the whole chain had failed at 0.75 V before. With bias-good
also forced high the operating point converges at the first setting. A
held level is one the store reaches after start-up, so the reference is
up there.

1.11 Front-end runs over the CPU budget
---------------------------------------

With every held point's front end run for 1 us, the RF benches spent about
50 of CI's 177 CPU-minutes in front-end runs. The front end is bound by its
time step (50 points a carrier cycle), so solver tolerances change little:
reltol 1e-3 instead of 1e-4 saved 5% and moved the current by 0.002%. A
0.6 us run reads the rectified current low against a 1 us run, because the
stage capacitors are still charging from their start state: by 0.01% on
rf_vout at fast_hot and 2.50 GHz (held at 0.965 V) and by 1.2% on rf_low at
slow_cold, -14 dBm and 2.40 GHz (held at 0.70 V), both schematic. A low
current moves a level down, which is the failing side of a row with a
minimum, so rf_vout, rf_low and main now run every front end for 0.6 us.
rf_clamp, whose row has a maximum, keeps 1 us at every point, narrowing
points included.

1.12 Main's rise phase too short at slow_cold
---------------------------------------------

With the extracted core, main at slow_cold printed no figure, because PGOOD
had not risen by the end of the 1.5 us rise phase (VSTORE 1.1657 V at the
end, rising threshold 1.0874 V). The core alone, with VSTORE ramped at
67 mV/us from 1.0724 V at slow_cold, raises PGOOD at 1.172 V, about 1.3 us
after the crossing, and at 10 mV/us at 1.105 V (schematic detector). The
rise phase now lasts 2 us. It gives no figure and only has to show PGOOD
rising and the switch closing, so it runs at 25 points a carrier cycle,
which charges the store about 3% slower (1.3) at about half the CPU time a
microsecond.

2. Detector
===========

2.1 Leaking lv switches at fast_hot
-----------------------------------

lv nMOS switches in the reference leaked several nA each at ff and 70 C,
which raised the reference current to 30 nA and moved VREF. Low-side
switches are now hv nMOS and high-side switches pMOS gated by bias-good.

2.2 Bias-good stuck mid-rail
----------------------------

hv switches on high-side nodes could not conduct, so bias-good sat mid-rail,
the boost loop oscillated and a crowbar current of microamps flowed. The
pMOS switches of 2.1 and a hysteresis unit on the bias-good node fixed it.

2.3 Start-up pull strength
--------------------------

A strong start-up pull overshot VREF to 0.46 V and a weak one settled too
slowly. An lv pull of 0.15 um by 10 um is kept.

2.4 PGOOD glitch at the threshold
---------------------------------

The tap switch kicked the comparator input by 16 mV while the slow second
stage sat mid-rail, so PGOOD glitched at the threshold. A Schmitt trigger
follows the second stage, and MIM capacitors hold the comparator input and
VREF.

2.5 Time step stops at PGOOD edges
----------------------------------

ngspice stopped with 'timestep too small' where PGOOD and bias-good switch in
25 to 50% of the mismatch runs, and no option cured it. The detector benches
drive VSTORE through 0.1 Ohm and retry at maximum steps of 2, 1 and 0.5 us.
In the 60 threshold runs at three corners, 7 needed a retry and none failed.

2.6 Input pair current in power-down
------------------------------------

Holding the first-stage output low in power-down drew 5.3 uA at ff and 70 C
through the input pair. PD now holds both stage outputs high.

2.7 PGOOD glitch on a fast ramp
-------------------------------

After 2.6, PGOOD glitched high near VSTORE = 0.45 V on the 10 us ramp because
bias-good floated. MIM capacitors from bias-good to VSS and from VSTORE to the
second-stage output hold both nodes.

2.8 Slow reference settling
---------------------------

The reference settled with a time constant near 10 us on about 0.8 pF of
boost-copy gates. The boost copies' gates are now switched off the core once
the boost ends, and the bias mirrors are smaller.

2.9 Divider lag on ramps
------------------------

The first divider carried a MIM capacitor across each of its 31 segments,
sized for equal RC. The taps then followed a step, but on a ramp they lagged
by about 50 us, because a tap's steady lag on a ramp is the first moment of
its transfer function, and with equal segment RCs that moment depends on the
string's resistance and its 2.5 pF of capacitance to the substrate alone.
Runs with no segment capacitors and with ten times larger ones gave the same
lag, and PGOOD fell at 0.50 V when RF was removed from a loaded 1 nF store.
Pure MIM compensation would have needed about 190 pF and would not track the
rhigh parasitic over corners. The string now has 13 segments. The rhigh from
VSTORE down through the trim bits sits over an n-well tied to VSTORE, whose
charge tracks the substrate part below, and the MIM capacitors are sized from
VSS upwards for the charge of the nodes below them. The lag at 90 mV/us is
below 2 mV at tt and 6 to 10 mV at the other corners, with 34 pF of MIM in
all. The n-well under the top of the string is a layout requirement.

2.10 Comparator delay on a falling VSTORE
-----------------------------------------

With the taps following, PGOOD still fell at 0.846 V at tt when RF was
removed from a loaded 1 nF store. The comparator takes about 2.5 us at tt and
5 us at slow_cold to decide after TAP_FALL crosses VREF, and VREF drops by
about 9 mV as VSTORE falls. Tripling the comparator bias reached only 0.882 V.
The row stays open until the comparator is faster.

2.11 Floating boost nodes in the operating point
-------------------------------------------------

After the boost ends, the drains of the boost copies sat between two off
pMOS devices that leak femtoamperes, and the operating point of any bench
with the reference failed to converge. ngspice named the first node of the
netlist, which pointed at the reference's core by accident. Four hv nMOS
devices gated by bias-good now park those nodes at VSS, and the stability
bench finds its level by one DC sweep instead of sixteen operating points.

2.12 VREF kicked by the comparator on a 10 us ramp
--------------------------------------------------

Once the divider taps followed VSTORE (2.9), the comparator's input pair
followed TAP_RISE during a 10 us cold-start ramp and kicked VREF by about 2%.
The follower sinks only about 2 nA, so VREF was within 2% of its settled
value only at 1.2 V at slow_cold and fast_hot. A larger VREF capacitor fixed
slow_cold but not fast_hot. The row stays open.

2.13 Comparator current in power-down
-------------------------------------

With PD high at fast_hot and 1.15 V the comparator and its logic drew
25 nA, because lv gates stayed on VSTORE. The comparator's
stages and logic now sit on VDDC behind an hv pMOS header whose gate is PD,
and an hv nMOS holds PGOOD low. The PD inverter, the blanking RC, the tap
select inverter and the header are hv, and the tap switches only connect
taps. The iq deck at fast_hot and 1.15 V, run once with the comparator and
once with the comparator left out, gave 91.9 and 91.2 nA with PD high
(schematic), so the comparator's share is 0.7 nA. The rest of iq_pd belongs
to the reference, the divider and the clamp.

2.14 Comparator decision time
-----------------------------

The comparator's tail is a multiple of IBCMP, which the reference sets at
2.1 nA at slow_cold, 5.9 nA at tt and about 30 nA at fast_hot. The falling
case of pgfast (RF removed from a loaded 1 nF store, 42 mV/us, code 8) was
run as a standalone deck with the comparator nodes probed, each attempt at
slow_cold (schematic):

* Tail of 28 IBCMP units, 8u/1u pair: PGOOD fell at 0.882 V, about 1.1 us
  after TAP_FALL crossed VREF.
* Same tail, 4u/2u pair and smaller loads on O1: 0.893 V, 0.9 us.
* Tail of 64 units: 0.907 V and 0.49 us, but 2.5 uA at fast_hot (2.15).
* 32 units over a 75 kOhm rhigh degeneration, which flattens the tail to
  137 nA at slow_cold, 288 nA at tt and 765 nA at fast_hot: 0.912 V and
  0.33 us with the first divider, 0.904 V and 0.42 us once the divider was
  sized for the new tap loads (2.16).
* First buffer 1 um long with a wider nMOS, so that O2 needs less swing:
  0.906 V and 0.35 us. This buffer stalled ngspice in the trim search
  (2.15), so it is back at 4 um.

A larger second stage or a trip point nearer VDDC gave no gain, because the
time goes into moving O1 by about 0.15 V on the few nA that a 2 to 6 mV
overdrive steers. With the 4 um buffer the comparator decides 0.42 us after
the crossing at slow_cold, 0.11 us at tt and within 0.01 us at fast_hot, so
the 0.3 us target at slow_cold is missed. A tail of 40 units instead of 32
gained 1.8 mV at slow_cold for 25% more current in a standalone run, and was
not taken. The row pgood_fast_fall holds at every corner, with 0.902 V at
slow_cold, 0.935 V at tt and 0.943 V at fast_hot (pgfast, code 8,
schematic). At slow_cold it is helped by the taps' lead (2.16).

2.15 First buffer of the comparator
-----------------------------------

At fast_hot the pgfast store, fed by 50 uA through 24 kOhm, settled at
1.125 V instead of 1.2 V and PGOOD never rose. With the input within 3 mV
of balance, O2 sat mid-rail and a 0.5 um first inverter drew about 2 uA,
which the weak source turned into a drop that held the input at balance. A
harvester is such a source. A 4 um inverter draws little there, and the same
store settles at 1.17 V with PGOOD high.

A 1 um inverter with a wider nMOS saved 3 mV of the fast fall at slow_cold
(2.14), but 15 of 20 threshold samples at slow_cold and 3 of 20 at fast_hot
then stopped with 'timestep too small' at the slow crossing of the rise,
at every maximum step of the retry. The 4 um inverter runs the same failing
searches through (sample 2 at both corners, as standalone decks). So does
the 1 um inverter once the trim deck sets ngspice's charge tolerance to 1e-18 C, as
the startup, pdfall and pgfast decks already did, because the reference's
nodes hold about 1 fC. The trim deck now sets it, and the 4 um inverter is
kept for its smaller crowbar current.

2.16 Tap loads and the dummy
----------------------------

The first divider was sized for 186 fF on TAP_RISE and 6 fF on TAP_FALL.
The new comparator loads each tap with one input pair gate or its dummy,
two switches and wires. A dummy with source and drain on VSS measured 85 fF
against 22 fF for the pair's gate at 27 C (a standalone gate ramp), because
the pair's source sits near 0.2 V. The dummy's channel is now on the tail
node, which matches the pair in both PD states, and the divider is sized
for 35 fF on each tap. With RF removed from a loaded 1 nF store, each tap
at VSTORE = 1.0 V sits within these distances of its static level, referred
to VSTORE (schematic, pgfast's falling case probed, negative is ahead of
VSTORE):

.. list-table::
   :header-rows: 1

   * - Corner
     - TAP_FALL (mV)
     - TAP_RISE (mV)
   * - tt
     - -2.8
     - -3.4
   * - slow_cold
     - -6.4
     - -8.8
   * - fast_hot
     - 1.3
     - 2.5

At slow_cold the taps lead by more than 5 mV, because the wcs MIM and the
wcs rhigh parasitic move apart. The lead makes PGOOD fall earlier on a
falling edge and rise earlier on a rising one.

2.17 VREF kicked by the comparator, continued
---------------------------------------------

A filter of rhigh and MIM now sits between VREF and the pair (2.12). It
does not remove the charge that the pair moves, it only spreads it, and its
capacitor loads VREF while the reference rises. The startup deck's 10 us
ramp was run standalone with each filter, and the VSTORE at which VREF last
left its 2% band was read as in the bench (schematic). Rows marked "1 um
buffer" used the first buffer of 2.15, which moves the fast_hot figure by
about 3 mV; the others used the final comparator.

.. list-table::
   :header-rows: 1

   * - Filter
     - slow_cold (V)
     - fast_hot (V)
   * - VREFC held by an ideal source (earlier comparator)
     - 0.915
     - 0.941
   * - 2 fF, with 0, 2 or 10 MOhm (1 um buffer)
     - 1.200
     - 1.200
   * - 0.5 MOhm, 0.1 pF (1 um buffer)
     - 1.200
     - 1.199
   * - 1 MOhm, 55 fF (1 um buffer)
     - 1.200
     - 1.200
   * - 1.5 MOhm, 75 fF
     - 1.200
     - 0.987
   * - 2 MOhm, 55 fF (1 um buffer)
     - 1.200
     - 0.990
   * - 2 MOhm, 60 fF
     - 1.200
     - not run
   * - 2 MOhm, 64 fF
     - 0.869
     - 0.992
   * - 2 MOhm, 68 fF
     - 0.863
     - 0.997
   * - 2 MOhm, 75 fF
     - 0.863
     - 1.000
   * - 2 MOhm, 0.1 pF (1 um buffer)
     - 0.849
     - 1.011
   * - 2.5 MOhm, 64 fF
     - 0.853
     - 1.008
   * - 3 MOhm, 75 fF (1 um buffer)
     - 0.839
     - 1.024
   * - 3 MOhm, 0.1 pF (1 um buffer)
     - 0.833
     - 1.038
   * - 4 MOhm, 0.12 pF (1 um buffer)
     - 1.200
     - 1.090

A figure of 1.2 V means that PGOOD's rise at the top of the ramp kicked VREF
out of its 2% band. The pair's gate charge is large while it carries the
whole tail, and the follower sinks about 2 nA, so a 2 MOhm filter has a
narrow optimum: 60 fF fails at slow_cold and 75 fF at fast_hot, so 64 fF
is used. In the startup bench ref_startup is met at every corner,
with 0.991 V at fast_hot on the 10 us ramp. A reference that sinks more
current would widen the window.

2.18 Release from power-down
----------------------------

With the old header-less comparator a stale input could latch PGOOD high
when PD fell at 1.0 V. The tap select now stays on VSTORE, so VIN follows
TAP_RISE through power-down, and an hv RC of 5 MOhm and 0.5 pF on the PD
inverter's output keeps BLANK high for about 3 us after PD falls. BLANK
holds PGOOD low through the hv nMOS and through the NOR gate. In pdfall,
PGOOD stays below 3 mV for 100 us after PD falls at VSTORE = 1.0 V, after
PD high for 10 us and for 10 ms, at every corner (schematic).

2.19 iq stopped at fast_hot
---------------------------

The iq deck stopped with 'timestep too small' in the reference at 8.8 us of
its 10 us supply rise, at fast_hot and 1.15 V. The rise now takes 20 us;
the currents are still read between 2 and 4 ms.
2.20 Clamp bias copies across corners
-------------------------------------

The two IBCLAMP copies of 0.5 um by 2 um did not track the core over the
corners, because their length differed from MN1's. They passed 0.66 nA each
at slow_cold and 7 nA each at fast_hot, against a core unit of 4.2 nA at
fast_hot, so the clamp's bias alone drew 14 nA in power-down. IBCLAMP is now
one copy at MN1's 4 um length, half a unit by width (4.7 nA at fast_hot,
schematic, 1.15 V, PD high). IBCMP is unchanged (5.0 nA at tt, 2.0 nA at
slow_cold and 21.3 nA at fast_hot, schematic, PD low, 1.15 V).


2.21 Reference settling after the start-up boost
------------------------------------------------

On the 10 us ramp the startup bench reads the reference ready only at
1.2 V at slow_cold and fast_hot. A copy of that deck with the comparator's
VREF input behind 100 MOhm of rhigh still reads 1.2 V. At slow_cold VREF
reaches 0.387 V at 8 us (VSTORE 0.96 V), falls to 0.367 V by 40 us once the
boost has ended and recovers to 0.372 V by 200 us, so the reference's own
settling after the boost, and not only the comparator's kick (2.12), keeps
it outside its 2% band. The boost copies' ratio to the core has not been
changed, and the row stays open.

2.22 Comparator current at fast_hot
-----------------------------------

The 1 uA ripple run at fast_hot gave no figure (3.21), because the
comparator drew 0.85 uA at 1.15 V there. Its tail and second stage were
multiples of IBCMP, which spreads 14 times over the corners, and the 75 kOhm
degeneration of 2.14 only cut that to 5.6 times.

The bias now comes from a small cell on VDDC. One unit of IBCMP feeds the
sense device MNS (0.5/1 um), whose VGS is held across RB (rhigh, 13 MOhm)
by the follower MNR. The VGS of that device at a few nA falls from 0.19 V at
slow_cold to 0.09 V at fast_hot, while wcs rhigh at 0 C is 1.96 times bcs
rhigh at 70 C, so I(RB) stays between 8 and 10 nA. MPF and MPN copy it into
the diode MNT, and the tail is 16 units of MNT with no degeneration. MNT,
MTL and MO2N are 2 um long, because with 1 um the diode's VDS of 58 mV at
fast_hot made the tail 40% larger than its ratio. MO2N is two units, so the
second stage sinks about 18 nA at every corner instead of 8 nA at slow_cold
and 120 nA at fast_hot.

The comparator's supply current was read from a DC sweep of the reference,
the divider (code 8) and the comparator, with the comparator on its own
supply source, PD low and PGOOD high (schematic). The sweep ran from 1.25 V
down, and its first point is left out because its operating point came from
ngspice's transient fallback. The figures in the following table are at
1.15 V. pgood_fast_fall is the pgfast row at slow_cold, code 8.

=============================  ========  ========  =========  ===============
Comparator                     fast_hot  tt        slow_cold  pgood_fast_fall
                               (nA)      (nA)      (nA)       slow_cold (V)
=============================  ========  ========  =========  ===============
32 units over 75 kOhm (2.14)   850       308       144        0.902
VGS over rhigh, 16 units       255       178       166        0.906
=============================  ========  ========  =========  ===============

From 1.10 to 1.24 V the new comparator draws 250 to 264 nA at fast_hot,
174 to 184 nA at tt and 163 to 172 nA at slow_cold. With PGOOD low the
second stage adds its 18 nA. In the ripple bench at fast_hot and 1 uA the
store now settles at 1.2204 V with 0.744 uA in MCL, so the macro itself
draws 0.256 uA there, and the run gives 0 mV (schematic).

The larger second-stage current also shortens the rising decision at
slow_cold. The core (rivwake_core) was run with VSTORE driven by a PWL source
from 1.0724 V, code 9, PD low, and PGOOD, the switch gate and BGOOD started
at their settled levels. The rising threshold on slow ramps is 1.0874 V. The
results are given in the following table (schematic).

============  ===================  ===================
Ramp          old bias, PGOOD at   new bias, PGOOD at
============  ===================  ===================
67 mV/us      1.1726 V (1.27 us)   1.1298 V (0.63 us)
10 mV/us      1.1052 V (1.78 us)   1.0975 V (1.01 us)
============  ===================  ===================

The times in parentheses are counted from the crossing of 1.0874 V.

2.23 PGOOD latched at power-up
------------------------------

With the bias of 2.22, sample 8 of thr at slow_cold (code 7) set PGOOD at
0.95 V, 1 us after the bench's 20 us rise to that level, and PGOOD then held
until the store fell to 0.933 V. BGOOD rose at 20.7 us while VREF was still
at 0.34 V of its final 0.40 V, so TAP_RISE sat above VREFC. The comparator,
biased within a few microseconds by the new cell, took this as a rise and
selected TAP_FALL. The old bias took longer to come up than VREF took to
settle, which hid the race.

The PD inverter is now an hv NOR of PD and BGOODB, so the 5 MOhm and 0.5 pF
blanking starts only once BGOOD is high. BGOODB comes from the comparator's
lv inverter on VDDC. It sits near 0 V while VDDC is off, where PD already
holds PDB low. Neither version of the gate draws static current.

The first version of the gate had its own hv inverter of BGOOD. In a
standalone copy of the failing sample's deck, BLANK then fell at 26 us, the
comparator settled low at 22.4 us once VREFC had passed TAP_RISE, and PGOOD
stayed below 14 mV over the first 60 us. In thr at slow_cold the sample
then rose at 1.0927 V (code 7). The same version moved ref_startup at
fast_hot on the 10 us ramp from 0.994 V to 1.00005 V, against a limit of
1.0 V. VREF rises by only about 0.1 V per volt of VSTORE as it enters its 2%
band, so a shift of 0.6 mV in VREF moves that figure by 6 mV. With BGOODB
the same standalone copy of the startup deck gives 0.998 V, and thr at
slow_cold gives the sample a rise of 1.1035 V (code 8, schematic).

2.24 PGOOD released before VREF had settled
-------------------------------------------

On the trim search's first ramp (0 to 0.95 V in 20 us through 0.1 Ohm into
1 nF) the core at tt and 0 C, with no mismatch and code 8, raised PGOOD at
0.950 V as the ramp ended and held it through the hold. Bias-good rose at
17.5 us with VSTORE at 0.83 V and VREF at 0.304 V of its settled 0.393 V,
and the comparator, enabled by bias-good, compared TAP_RISE with that low
VREF. In the current-fed cold starts of the booster's runs (3.32) samples 8
and 12 at slow_cold raised PGOOD at 0.80 to 0.90 V. pgood_fast_rise, which
ran the detector alone, read 1.0544 V at slow_cold, also early, but the row
holds only an upper bound.

Bias-good flags the core's headroom, not VREF. VREF's follower sinks one
unit (about 1.7 nA at tt), and CREF with the clamp's 0.5 pF input filter
behind 2 MOhm sets its last approach. The times from bias-good to VREF
within 1 % of its settled value are given in the following table (hold
ramp above, schematic, no mismatch).

==========================  ========  ======  =======  =========
Core on the hold ramp       fast_hot  tt      tt 0 C   slow_cold
==========================  ========  ======  =======  =========
detector alone              5.9 us    5.6 us  5.6 us   1.0 us
with the clamp and switch   10.6 us   27.6 us 29.7 us  38.0 us
READY after bias-good       9.3 us    36.8 us 47.4 us  82.4 us
==========================  ========  ======  =======  =========

The reference now has a READY output that enables the comparator in place
of bias-good. One IBCLAMP, a copy of the clamp's MB diode and so of the
follower's unit, charges 65 fF from bias-good on, and two long inverters
give READY (last row of the table). Bias-good still releases the clamp's
booster and hold-down at once, because the booster must catch a fast rise
at once. The versions in the following table were run.

============================================  ==============================================
Timer                                         Result
============================================  ==============================================
a copy of PB, 0.5 by 8 um, into 0.1 pF        ref_startup at fast_hot moved from 0.9982 to
                                              1.0088 V, since the extra gate on PB slows
                                              the core
a copy of PB, 0.15 by 10 um                   ref_startup 0.9973 V, but READY 15 to 200 us
                                              after bias-good over the corners
a VG copy emptying a precharged capacitor     READY within 2 us on the 10 us ramp, because
                                              the inverter's threshold follows VSTORE up
a VG copy through a pMOS mirror, latched      the iq bench stopped with 'timestep too
and cut once READY was up                     small' at the cut with PD high
one IBCLAMP into 0.12 pF                      the 94 uA cold start of one slow_cold sample
                                              rose at 1.148 V, because READY came 162 us
                                              after bias-good, after the store had passed
                                              the threshold
one IBCLAMP into 65 fF (kept)                 the same sample rises at 1.0855 V
============================================  ==============================================

A READY driver of 1 um stopped the core's threshold and cold-start runs with
'timestep too small' as READY rose at the 5 us maximum step, and the 4 um
driver passes. With READY, pgood_fast_rise on the detector alone read
1.2468 V at tt and 1.2565 V at slow_cold, because the store passed 1.1 V
within about 15 us of bias-good. The clamp's booster holds a cold start on
1 nF near 2 mV/us from bias-good on, so the bench now runs the core as the
macro wires it (1.1024, 1.0622 and 1.1302 V at tt, slow_cold and fast_hot).
ref_startup gives 0.99781 V at fast_hot on the 10 us ramp (startup bench).
The clamp's stand-in diode on IBCLAMP in the detector benches is now MB's
1 by 4 um, so that READY comes as late as in the macro.

3. Clamp and load switch
========================

3.1 One stage could not hold both gain and margin
-------------------------------------------------

A one-stage amplifier on the MCL gate gave either the DC gain or the phase
margin at 1 nF and 100 nA of sink current, never both. A second stage now
drives the diode MD, so MCL is a 25:1 mirror and the gate pole follows the
sink current.

3.2 Adaptive tail with two operating points
-------------------------------------------

The adaptive tail formed a positive loop that peaked near 100 nA and gave two
operating points. The replica now feeds back 1/32 of the MCL current instead
of 1/16, with a dead zone below about 7 nA of replica current.

3.3 Leakage through the mirror gain
-----------------------------------

lv devices in the second stage and the booster leaked microamps into MCL at
fast_hot through the mirror gain. They are now hv devices.

3.4 Loop broken at the wrong node
---------------------------------

Breaking the loop at TAP_CLAMP gave a loop gain of the wrong sign, because the
path from VSTORE through VREF to the amplifier stayed closed. The stability
bench breaks the loop at the MCL gate.

3.5 TAP_CLAMP did not follow edges
----------------------------------

With the first divider the tap ratio fell from 0.33 to 0.002 above 10 kHz,
and the first surge on 1 nF reached 2.96 V. A 1 pF capacitor from VSTORE to
TAP_CLAMP was added to the clamp. Once the divider was mended (2.9) that
capacitor drove TAP_CLAMP 75% high after a step, so it was removed again.

3.6 Booster firing during bias start
------------------------------------

The edge booster fired while bias-good was rising on an unsettled bias, so
MCL held VSTORE at 0.65 V on a cold start. The booster is held off until
bias-good, and the bias-good inverter of the clamp is skewed.

3.7 Late booster
----------------

With an unbiased hv diode the booster fired only after VSTORE had risen about
0.24 V. That node is now biased at 1.7 nA by a current-source pull-up.

3.8 VREF kicked by the tail
---------------------------

Tail swings kicked VREF by about 30 mV through the pair's gate capacitance.
An RC filter of 2 MOhm and 0.5 pF sits on the amplifier's VREF input.

3.9 False states of the stability bench
---------------------------------------

Feeding VSTORE with a current let the operating point settle in false states
at a low VSTORE. The stability bench holds VSTORE through a 1e12 H inductor
and bisects its level.

3.10 Surge precharge through the booster
----------------------------------------

A precharge of 11.5 mA into 1 uF drained charge through the booster, so
VSTORE was not at 1.15 V before the step. The precharge now takes 400 us.

3.11 Clamp gate snapping near its level
---------------------------------------

The replica device that raises the amplifier's tail current with the MCL
current forms a positive loop with the tail mirror. Near 1.25 V the MCL gate
jumps from 0.38 V to 0.82 V in under 1 us, VSTORE falls to 1.214 V and the
cycle repeats, and the cold-start transient stops with 'timestep too small'
in one of these snaps. Without the replica the cold start integrates, with
PGOOD rising at 1.114 V and a peak of 1.260 V, but the surge, stability and
offset rows have not been rerun without it. The cold-start rows stay open.

3.12 Replica tail removed
-------------------------

The replica MR and its mirror are removed, so the clamp's bias holds no
positive loop. The cold start now runs to its end at every corner, with
PGOOD rising at 1.1016, 1.0669 and 1.1200 V and peaks of 1.2380, 1.2026 and
1.2515 V at tt, slow_cold and fast_hot (coldstart bench, schematic), and
every one of the 18 stability runs gives a figure. The ripple bench gives at
most 0.033 mV at every feed and corner that gives a figure (3.17).

3.13 First-stage swing without the replica
------------------------------------------

Without the replica's extra tail current, the pMOS pair held X below VREF
plus one VSG, about 0.8 V at slow_cold, and M2 could not pass the 12 uA that
MD needs for 300 uA in MCL. The versions in the following table were run on
a copy of the surge deck at slow_cold on 1 nF (schematic, trim code 8, to
1.2 ms).

=============================================================  ===============================
Change                                                         Result
=============================================================  ===============================
replica removed, nothing else                                  VSTORE settles at 1.576 V
pair 1 um by 8 um, M2 2.5 times wider, 2:1 output mirror       settles at 1.277 V, X at 0.787 V
nMOS pair, hv nMOS M2 as before                                300 uA at 1.163 V, gate at rest
                                                               0.585 V, 0.7 uA in MCL at 1.142 V
nMOS pair, pMOS M2 from X straight into MD (kept)              300 uA at 1.208 V
=============================================================  ===============================

The nMOS pair lets X swing to within 0.1 V of VSTORE, and the pMOS output
device carries a defined share of the tail at balance, so MCL rests off.

3.14 Surge peak on 1 nF
-----------------------

With the pair's tail at half an IBCLAMP, X moves a few mV/us, so the first
half microsecond of a 300 uA step on 1 nF is carried by the edge paths
alone. The attempts in the following table were run on the same copy of the
surge deck on 1 nF (schematic, peak after the step).

The first booster had CK at 0.15 pF, MJU at two IBCLAMP and MTB 1 um wide.

=============================================  =========  =========
Change                                         slow_cold  tt
=============================================  =========  =========
3.13 design with the first booster             1.352 V    1.363 V
0.1 pF from VSTORE to the tail diode NB        1.317 V    1.308 V
and CK 0.3 pF                                  1.309 V    1.300 V
and MJU one IBCLAMP                            1.301 V    1.290 V
and MTB 0.3 um wide (kept)                     1.297 V    1.285 V
=============================================  =========  =========

A narrower MTB loads J less, so J falls within the first half microsecond.
The surge bench then gives 1.2969 V at slow_cold, 1.2847 V at tt and
1.2829 V at fast_hot on 1 nF (schematic).

The kept booster is sensitive enough to act on any VSTORE rise above about
2 mV/us once bias-good is high, and it then holds the rise near that rate.
Below the clamp level this wastes the rectifier's surplus: the cold start on
1 nF reaches PGOOD after 293 us at tt instead of 100 us. Two ways of keeping
the booster off below the clamp level were run and dropped, because both
peaked above 1.3 V at slow_cold: a pMOS gated by X in series with MTB
(1.312 V) and a slower booster with 1 pF on NB (1.304 V).

3.15 Phase margin on 1 nF
-------------------------

At half an IBCLAMP of tail current, X is a pole of a few kHz, inside the
loop's bandwidth on 1 nF, and with M2 drawing its current from VSTORE it
also gives the store a resonance near 20 kHz at 300 uA. The stability bench
(schematic) gave the following worst margins on 1 nF. Every run on 1 uF
gives 77 deg or more.

==================================================  ======================
Change                                              Worst margin on 1 nF
==================================================  ======================
3.13 design                                         8.8 deg (tt, 10 uA)
0.2 pF from VSTORE to D1, a lead at X               16.3 deg (tt, 10 uA)
0.1 pF from VSTORE to NB (kept)                     30.1 deg (tt, 300 uA)
0.3 pF from VSTORE to NB                            24.0 deg (tt, 300 uA)
==================================================  ======================

The kept design gives 48.2, 48.9 and 30.1 deg at tt, 34.9, 34.4 and 43.3 deg
at slow_cold and 79.6, 40.0 and 44.6 deg at fast_hot for 100 nA, 10 uA and
300 uA. The row stays open. A wider margin needs X's pole above the loop's
crossover, which needs microamperes in the first stage.

The earlier figures of this bench came with a 1 pF capacitor from VSTORE to
TAP_CLAMP in the bench that the clamp does not have (3.5), now removed. At
fast_hot, four of the six runs gave no figure. The operating point at the
found level failed and fell back to a transient one, in which the hold
inductor is open, and left VSTORE at 0.41 V with the hold source at 1.22 V.
A node set of 1.2 V on VSTORE cured it then. Note 3.22 gives the bench's
present operating point.

3.16 Power-down current
-----------------------

The iq bench gives 84.1 nA at fast_hot, 1.15 V and PD high (75.7 nA at
1.0 V, schematic), against 50 nA. A copy of the iq deck with one supply
source for each block splits it as in the following table.

==============================  ==========  ===========
Branch                          Drawn       Plan
==============================  ==========  ===========
reference and bias-good         21.6 nA     8 nA
clamp amplifier at rest         20.4 nA     8 nA
MCL at rest                     0.2 nA      5 nA
divider                         16.2 nA     20 nA
comparator and its logic        21.8 nA     off
switch and leakage              2.1 nA      5 nA
==============================  ==========  ===========

In the clamp amplifier, IBCLAMP's own diode takes 4.7 nA, the tail branch
and its mirror 8.4 nA, the booster's K bias and its copy 6.2 nA, and
leakage of the lv output devices about 1 nA. The bias-good inverter's
pull-down in the clamp was an lv nMOS whose gate drew 3 nA from BGOOD at
fast_hot, and it is now hv. Halving IBCLAMP (a copy 8 um long) brings the
amplifier to about 10 nA, but the surge then peaks at 1.3006 V at slow_cold
and the booster acts on the surge deck's 2.9 mV/us precharge, so it was not
kept. The reference's three core branches carry 4.2 nA each at fast_hot,
and reaching 8 nA needs a core unit of about 1.5 nA there, with R1 near
90 MOhm and the comparator's bias copies tripled to keep IBCMP. That has not
been done, and the row stays open.

Three attempts on iq_pd are recorded, all with the iq bench at fast_hot,
1.15 V and PD high (schematic): the comparator and its logic moved behind
an hv header cut by PD (2.13), kept, which leaves the comparator a share of
0.7 nA; the bias-good pull-down in the clamp made hv (above), kept; and
IBCLAMP halved, not kept for the surge peak at slow_cold (above). Later
changes to the clamping flag that raised iq_pd were undone (3.26, 3.29).
The row reads 58.7 nA.

3.17 Store parked at the rising threshold
-----------------------------------------

With a feed of 1 uA at fast_hot, the ripple bench leaves VSTORE at 1.1065 V
with TAP_RISE 1.2 mV below VREF (schematic). The comparator's second stage
sits mid-rail there and draws the whole feed, so the store never reaches
PGOOD's threshold or the clamp. That run gives no ripple figure, because
MCL carries none of the feed. The comparator's current near its trip point
must stay well below the weakest feed for the store to pass the threshold.

3.18 Cold-start bench stopped at fast_hot
-----------------------------------------

With the booster of 3.14, the cold-start transient at fast_hot stopped with
'timestep too small' at 124 us, at VSTORE 1.12 V where PGOOD rises, and the
deck still printed a peak of 1.1199 V from the vectors up to the stop. The
deck now prints its figures only from a run that reached its end, and runs
at a maximum step of 0.1 us, with which the fast_hot run reaches its end.

3.19 Clamp level budget at 300 uA
---------------------------------

The clamp's level at 300 uA is the sum of the terms in the following table,
taken from the stability bench's level search at trim code 8 and from the
clampoff bench with 20 samples at each corner (schematic).

===========================================  =========  =========  =========
Term                                         tt         slow_cold  fast_hot
===========================================  =========  =========  =========
level at 100 nA, code 8                      1.2051 V   1.1674 V   1.2191 V
regulation from 100 nA to 300 uA             42.5 mV    42.2 mV    45.3 mV
clampoff mean after the 27 C trim            1.2574 V   1.2448 V   1.2539 V
clampoff sigma                               16.0 mV    14.7 mV    14.1 mV
clampoff worst of 20 samples                 1.2795 V   1.2684 V   1.2764 V
===========================================  =========  =========  =========

The regulation term is the loop's answer for MCL's gate travel over its gain,
measured directly. The sigma holds the trim's quantisation (a uniform half
step of 11.6 mV at the clamp, 6.7 mV sigma) and the offset term, so the two
pairs' offsets differ by about 4.8 mV sigma referred to VREF. The worst
samples stay below the 1.29 V of the budget at every corner. MCL's width and
the pair's area were not changed for this row.

3.20 Clamp offset runs stopped in ngspice
-----------------------------------------

The clampoff deck fed the store from an ideal current source, and 7 of the
first 60 samples stopped with 'timestep too small'. With the reworked clamp
and a 100 us precharge, one tt sample stopped at 33 us, where bias-good
releases the edge booster on an 11.5 mV/us ramp. With a 300 us precharge
three tt samples stopped near 1.01 ms, on the feed's 20 us ramp into the
store. The feed now comes through 11 kOhm of rppd from a stepped source, as in
the surge bench, and tt runs all 20 samples. Three samples at slow_cold
(stops at 352, 566 and 777 us) and one at fast_hot (288 us) still stopped.
In the slow_cold sample that stopped at 352 us the store was crossing
PGOOD's rising threshold with the comparator's second stage falling through
mid-rail, the stop of 2.5. The bench now repeats a run that stops at
maximum steps of 0.05 and 0.025 us, and at 0.05 us all 60 samples reach
their end.

3.21 Cold-start and ripple runs stopped at PGOOD's decision
-----------------------------------------------------------

With the comparator behind its hv header and the hv PGOOD hold, the
cold-start transient stopped with 'timestep too small' and trouble with node
vstore at 295 us at tt and 126 us at fast_hot, even at the 0.1 us maximum
step of 3.18. The ripple runs at 10, 100 and 300 uA at
fast_hot and at 10 uA at slow_cold stopped in the same way between 294 and
598 us. In every stopped run the store was crossing the rising threshold and
the comparator's second stage (O2) was falling through mid-rail, with its two
inverters just starting to switch. PGOOD was still below 1 uV, the switch
was open, the blanking node was at rest and the booster was idle. Every node
was smooth up to the last accepted step, and none was floating.

The stop is numerical, not a fault of the circuit. The fast_hot cold start
with only the PD tie moved to the top of the netlist, which changes the
matrix order and nothing else, reaches its end with PGOOD rising at 1.1254 V
and a peak of 1.2389 V. The options in the following table were tried on the
six runs that stopped (schematic, second-order gear unless named).

=================================  ============================================
Option                             Result
=================================  ============================================
itl4=100                           cold start at tt, the only run tried, stops
                                   at 294.5 us as before
rshunt=1e15                        5 of 6, ripple at fast_hot and 100 uA stops
                                   at 295.6 us
abstol=1e-12                       5 of 6, the same run stops
pivrel=1e-2                        5 of 6, cold start at fast_hot stops at
                                   125.5 us
klu                                5 of 6, ripple at slow_cold and 10 uA stops
                                   at 597.9 us
method=trap                        6 of 6, but the cold start at slow_cold
                                   then stops at 62.1 us
maxord=1, backward Euler (kept)    6 of 6, and all 15 runs reach their end
=================================  ============================================

Both benches now integrate with backward Euler. The cold start then gives
PGOOD rising at 1.1036, 1.0660 and 1.1254 V and peaks of 1.2319, 1.1988 and
1.2386 V at tt, slow_cold and fast_hot (coldstart bench, schematic), within
0.3 mV of the runs that reached their end under the other options. The ripple
bench gives a figure in 11 of its 12 runs, at most 0.15 mV (slow_cold,
1 uA, schematic), and now prints nothing from a run that stopped.

The 1 uA ripple run at fast_hot still gives no figure, as in 3.17. A DC
sweep of a copy of the deck with one supply source for each block
(schematic) gives the comparator alone 1.01 uA at VSTORE = 1.10 V at
fast_hot, against 330 nA at tt and 138 nA at slow_cold. A 1 uA feed therefore
parks the store at 1.1174 V, below the threshold, with 0.16 nA in MCL. Above
the threshold the macro still draws 0.95 uA there, so MCL could carry no more
than about 5% of that feed. The row needs a comparator bias that does not
grow this much at fast_hot, which has not been done.

3.22 Stability bench without a figure
-------------------------------------

On the merged design, 8 of the 18 stability runs gave no figure, with the
AC operating point at VSTORE near 0 V. The level sweep rose from 1.0 V and,
at fast_hot on 1 nF, stopped at 1.119 V, where PGOOD rises and the
comparator's flip leaves no neighbouring solution. The transient operating
point that ngspice falls back on failed on 1 nF and the sweep was dropped,
so the bench ran its operating point at a level of 0 V. In the other runs
the sweep ended, but the separate operating point at the found level did
not converge from its cold start. ngspice then fell back on a transient
one, in which the 1e12 H hold and break inductors are open, and VSTORE sat
near 0 V. A cold operating point converged only with node sets close to
the corner's own values for the reference and the clamp amplifier, and the
tt values in the deck are too far off at slow_cold. ngspice starts every
analysis from its node sets, so the sweep's solution does not carry over
to the AC analysis.

The bench now pins 15 nodes of the reference and the clamp amplifier to
guide sources, each through a conductance of exp(pinctl) siemens and a
1e15 H inductor that opens it for AC. One DC sweep releases the pins at
1.36 V from 1 S to 4e-18 S and then lowers the hold source in 1 mV steps to
1.12 V. Going down keeps PGOOD high throughout. A second sweep releases the
pins at the level, starting from guides interpolated between the two points
around it, and its last point, the free circuit at the level, supplies the
guides of the pinned operating point of the AC analysis. A figure is
printed only where that operating point holds VSTORE at the level within
1 uV, MCL within 5% of isink, PGOOD and bias-good high and every pin below
1 pA, and where no point of either sweep fell back to a transient operating
point. After such a fallback the later points can settle on slightly
different values of the rhigh string: a trial release from 1.30 V found the
slow_cold level at 100 nA 1.6 mV higher than the free sweep.

Every one of the 18 runs now gives a figure, with no fallback, at most
4.3 fA in a pin and MCL within 0.3% of isink. Where the earlier bench gave
a figure the two agree within 0.1 deg. The 18 runs take 49 CPU-seconds,
down from 690. A copy of the deck with one guide moved by
0.5 V after the release (0.42 uA in its pin), and one with an isink of
100 mA that the sweep never reaches, printed no figure. The margins are
given in the following table (stab bench, trim code 8, schematic).

=========  ===========  ==========  ===========  ===========  ==========  ===========
Corner     1 nF 100 nA  1 nF 10 uA  1 nF 300 uA  1 uF 100 nA  1 uF 10 uA  1 uF 300 uA
=========  ===========  ==========  ===========  ===========  ==========  ===========
tt         48.3         48.9        30.1         92.1         88.4        78.5
slow_cold  35.1         34.3        43.3         92.0         83.0        81.7
fast_hot   79.4         39.7        44.7         92.4         91.4        89.0
=========  ===========  ==========  ===========  ===========  ==========  ===========

At the crossings of make crossings, sf and fs at 70 C and ff with wcs
passives give a figure in all 18 runs (worst 32.9 deg, sf at 70 C on 1 nF
at 300 uA). At sf and fs at 0 C and at ss with bcs passives the pinned
first point or its release does not converge from the tt guides, and these
runs give no figure. Guides at slow_cold values mend fs at 0 C only.

The comparator's bias cell of 2.22 brought the failure back in 8 of the 18
runs: its VGS-over-rhigh loop was not found by the operating point of the
AC analysis, which fell back on a transient one with VSTORE near 0.2 V.
Its four nodes (VA, NS, PF, NT) now have pins of their own. They stay
released through the level search, whose tt guides put the first point of
slow_cold out of reach, and follow the other pins from the second sweep on,
at 1 mS instead of 1 S, because a 1 S pin on a node that carries a few nA
held it a few pV off its free value with 20 pA, over the 1 pA that the pin
check allows. All 18 runs then give a figure, within 0.01 deg of the runs
before the bias change (stab, schematic).

3.23 Phase margin on 1 nF, continued
------------------------------------

Opened at the MCL gate, the loop is close to L = N Y / (sC + Y), with N the
MCL to MD ratio of about 25, C the store and Y the admittance through which
M2 draws the amplifier's output current from VSTORE. Y is gm of M2 times
(1 + A), where A is the gain from VSTORE to X, and falls with X's pole. The
DC loop gain is therefore close to N (26.3 dB at tt and 300 uA, 28.3 dB at
100 nA). At 300 uA, Y is a few mS below X's pole and resonates with the
store near 20 kHz, and the phase recovers only above Y's zero, near X's
pole times (1 + A). At 100 nA the crossover lies near N Y / C, about 8 kHz
at tt, on top of X's pole. Because M2 and MD run in weak inversion there,
N Y is the sink current times (1 + A) over n Ut whatever their sizes, so
only a faster X (more first-stage current), a smaller A (more regulation
error) or a larger store moves it.

A capacitor from X to VSS lowers X's pole and Y's zero with it. The
attempts in the following table were run on copies of the stab deck on
1 nF with a cap_cmim added to clamp_ota (schematic, margins in deg for
100 nA, 10 uA and 300 uA).

==================================  ================  ================  ================
Change                              tt                slow_cold         fast_hot
==================================  ================  ================  ================
Present design                      48.3  48.9  30.1  35.1  34.3  43.3  79.4  39.7  44.7
X to VSS, 4.2 um square (30 fF)     30.3  76.2  77.8  26.9  73.2  88.6  60.6  35.4  75.3
X to VSS, 8 um square (0.1 pF)      28.1  86.1  89.6  32.9  86.3  93.5  43.5  50.1  87.0
X to VSS, 11.3 um square (0.2 pF)   30.7  89.5  92.2  40.4  89.9  94.3  37.0  62.7  90.4
X to VSTORE, 11.3 um square         11.2   9.0  75.8   7.9  19.6  86.6  27.9   5.0  20.9
==================================  ================  ================  ================

The capacitor to VSS mends 10 uA and 300 uA, but at 100 nA it brings X's
pole down onto the store's and the margin there falls to between 27 and
43 deg. A slower X also holds the gate back after the booster's pulse. A
copy of the surge deck at slow_cold on 1 nF (schematic) peaks at 1.2956 V
as drawn, 1.2992 V with 30 fF, 1.3900 V with 0.1 pF and 1.4199 V with
0.2 pF. None of them is kept, and the row stays open at 30.1 deg (tt, 1 nF,
300 uA).

3.24 Clamp benches over the CPU budget
--------------------------------------

The surge bench ran 2.5 ms at a 20 ns maximum step (about 2 CPU-minutes a
run, and the planted narrow_shunt fault reruns all six), because coarser
steps stopped with 'timestep too small' while the comparator decided during
the precharge. It now starts from the operating point with the store at
1.15 V, PGOOD high, the switch closed and bias-good up, held by the
rectifier stand-in through its rppd, and steps the source at 10 us. The
comparator then never switches, and the run reaches its end at a 0.2 us
maximum step in about 8 CPU-seconds. The peak reads within 0.4 mV of a
20 ns run of the same deck (1.2844 against 1.2846 V at tt and 1.2970
against 1.2974 V at slow_cold on 1 nF, schematic). Against the precharged
run it reads 2.3 mV higher at tt, 1.4 mV higher at slow_cold and 0.2 mV
lower at fast_hot on 1 nF, and the same on 1 uF.

The ripple bench reads the same ripple at a 50 ns maximum step as at
20 ns, within 1 uV, in 22 instead of 55 CPU-seconds a run. The clamp-offset
bench, whose level is read from a settled store, integrates with backward
Euler as the cold-start and ripple benches do (3.21): all 20 samples at
fast_hot then reach their end at the 0.5 us first step, with the same
levels within 0.01 mV, in half the time.

3.25 Edge booster holds the store back after a fast rise
--------------------------------------------------------

The whole chain stepped to -5 dBm on 1 nF from 1.0725 V at tt (rf-step,
100 kOhm on VOUT, extracted core) rose at about 70 mV/us to 1.1533 V and
then fell back to 1.1195 V at 10 us, with MCL still sinking 59 to 69 uA
over the last microsecond, well below the clamp's level of about 1.22 V.
The edge booster senses VSTORE through a capacitor and lifts MCL's gate on
the fast rise, and the gate then releases only at the booster's slow rate,
so the clamp keeps sinking most of the rectifier's current after the rise
has stopped. Started at the clamp's level with its operating point, the
same run settles at 1.2230 V with MCL at 56 uA (README section 5.1). No
row is missed, since the store stays above PGOOD's fall and below 1.3 V,
but the store wastes current until the booster lets go. The booster has
not been changed.

3.26 Clamping flag kicked the clamp loop
----------------------------------------

The first flag with a wide replica (3.6 um in 12 fingers on MCL's gate)
against an uncascoded pull-up of about 35 IBCLAMP made the clamp cycle at
the flag's threshold. With a constant feed of 1 uA, which leaves MCL near
0.7 uA, the ripple row read 7.647 mV at tt and gave no figure at slow_cold
(11.5 mV peak to peak), against 0.144 mV before, and vstore_peak at
slow_cold on 1 nF rose from 1.2970 to 1.3047 V (ripple and surge benches,
schematic). Every edge of SENSE coupled through the replica's gate-drain
capacitance into MCL's gate and through the pull-up's into IBCLAMP, which
moved MCL back across the threshold.

SENSE now sits between two cascodes, an hv nMOS with its gate on VSTORE
above the replica and an hv pMOS with its gate on VSS below the pull-up,
and the pull-up is five IBCLAMP (2 um by 1 um), which halves the threshold
to about 0.4 uA at tt. The 1 uA feed then holds the flag steadily high and
the ripple at tt reads 0.002 mV. The cascoded nodes have no unique cold
operating point at slow_cold, so the benches that start from an operating
point set them (surge and flag by .ic). The stability bench's level
search passes the flag's flip, after which the operating point at the
level did not converge cold at fast_hot and the runs at 100 nA gave no
figure, so SENSE and both cascode nodes are pinned there like the
comparator's bias cell.

The first cascode and the inverter's pull-down were lv devices. Their
gates sit at full VSTORE across the oxide at rest, and the gate current
raised iq_pd at fast_hot from 58.7 to 59.4 nA (iq bench, schematic). Both
are hv now, and iq_pd reads 58.7 nA again. The hv pull-down trips higher
on SENSE, which slows the flag's fall (3.27).

3.27 Clamping flag slower than 1 us
-----------------------------------

The flag bench times each edge from MCL's current crossing the threshold
found on a slow falling ramp. The flag follows MCL's current, and MCL's
current moves slowly through the threshold in both directions. During the
bleed it falls by half in about 0.8 us at slow_cold, and when the clamp
engages again at 4 uA of excess it stays within a factor of two above the
threshold for several microseconds while the store still rises. Where the
rising ramp's own last edge was used as the rise reference, the hunting of
the engaging clamp put it at 1.43 uA against 0.65 uA on the falling ramp
at tt and gave a negative delay, so both delays now use the falling ramp.

The attempts are given in the following table (flag bench, schematic,
delays in us as fall / rise). Attempts 1 to 4 timed the rise from the
rising ramp's threshold.

====  ================================================  ===========  ===========  ===========
Try   Flag                                              tt           slow_cold    fast_hot
====  ================================================  ===========  ===========  ===========
1     0.3 um replica, 3 IBCLAMP pull-up, hv inverter    1.69 / 2.91  not run      not run
2     1.2 um replica, pull-up 4 um by 1 um              0.97 / 0.94  2.20 / 0.48  not run
3     3.6 um replica, pull-up 8 um by 0.5 um            1.17 / 0.07  2.91 / 0.24  not run
4     as 3 with an lv inverter pull-down                0.67 / 0.01  1.42 / 1.37  0.18 / 0.20
5     cascoded, five IBCLAMP, lv inverter pull-down     0.70 / 2.51  1.42 / 2.38  0.20 / 0.64
6     as 5 with hv cascode and pull-down (as drawn)     0.93 / 1.14  2.02 / 1.69  0.27 / 0.48
====  ================================================  ===========  ===========  ===========

Attempt 4 limit-cycled the clamp and attempt 5 raised iq_pd (3.26). In
attempts 5 and 6 the pull-up is five IBCLAMP, and at slow_cold IBCLAMP
falls from 0.65 nA to about 0.25 nA while the bleed takes the store from
1.17 to 1.05 V, so SENSE rises at a few tenths of a volt per microsecond. A larger pull-up raises the threshold,
and a wider replica loads MCL's gate, which moved vstore_peak at slow_cold
by 7.7 mV in attempt 4. The rows flag_fall_delay (slow_cold, 2.02 us) and
flag_rise_delay (tt 1.14 us, slow_cold 1.69 us) stay open. A flag biased
from a supply-independent current of tens of nA while the clamp conducts,
or a rise timed from the clamp carrying half the excess, has not been
tried.

3.28 Cold start stopped at slow_cold
------------------------------------

With the flag drawn, the cold-start run at slow_cold stopped with
'timestep too small' at 55 us as bias-good rose, at the default maximum
step of 0.1 us. At 50 ns and at 0.2 us it reaches its end with the same
levels within 0.03 mV (1.06359 V at PGOOD's rise, schematic). The bench
now runs at 50 ns.

3.29 Clamping flag as a level on TAP_CLAMP
------------------------------------------

The replica flag of 3.26 and 3.27 read MCL's current, which the edge booster
also raises on any fast rise, so CLAMPING rose far below the clamp level.
The flag is now a comparator in clamp_ota. A pMOS pair (MFA on TAP_CLAMP,
MFB on the filtered VREF, 0.5 and 0.52 um by 1 um) on a tail of four
IBCLAMP drives an nMOS mirror, and the mirror output FO drives MF2 against
a pull-up of eight IBCLAMP, followed by an hv inverter. The tail is cut by
an hv header while PD is high, FO is then held low and CLAMPING is low.
The level sits below the clamp by the pair's width ratio, the trip of MF2
and the clamp amplifier's own offset, which is about 4 mV at the tap at tt.

The flag bench ramps the store at 0.5 mV/us through the flag and the clamp
and back, takes the clamp level at 1 uA in MCL, and times each edge from
the store passing the static level at 40 mV/us (fall) and at 2 mV/us
(rise). The attempts are given in the following table (copies of the flag
bench, schematic, levels below the clamp in mV as rise / fall, delays in us
as fall / rise). Attempts 1 and 2 ran an earlier timing of the bench.

====  ==================================================  ===========================  ===========================  ===========================
Try   Flag                                                tt                           slow_cold                    fast_hot
====  ==================================================  ===========================  ===========================  ===========================
1     tail 3 IBCLAMP, pair 1 and 1.2 um by 2 um, mirror   27.8 / 35.5, 2.24 / 1.88     not run                      not run
      4 um long, MF2 1 um by 1 um, pull-up 4 um by 4 um
2     equal pair, pull-up 1 um by 1 um                    12.1 / 18.0, rise 1.89       19.8 / 29.5, 5.15 / 3.26     not run
3     as 2 with an hv MF2                                 no edge                      not run                      not run
4     as 2 with MF2 0.3 um by 0.5 um                      not run                      17.8 / 22.0, 2.52 / 2.10     not run
5     as 4 with 3 fF of MIM from CLAMPING to FO           not run                      16.0 / 22.2, 3.28 / 3.90     not run
6     tail 5 IBCLAMP, pair 0.5 um by 1 um, mirror 1 um    9.4 / 11.1, 0.92 / 0.58      19.3 / 21.4, 1.85 / 0.68     not run
7     as 6 with MFB 0.52 um, pull-up 2 um by 1 um         10.9 / 12.6, 0.84 / 0.53     21.6 / 23.6, 1.59 / 0.59     no edge
8     as 7 with the mirror 4 um long                      13.2 / 15.3, 1.00 / 0.59     22.9 / 25.5, 1.88 / 0.95     3.2 / 3.9, 0.32 / 1.07
9     as 8 with an nMOS diode limiting FO                 not run                      no edge                      not run
10    as 8, tail 4 IBCLAMP, hv foot under MF2             12.3 / 14.8, 1.07 / 0.75     22.1 / 25.2, 2.03 / 1.30     -1.0 / -0.7, 0.19 / 1.22
11    as 10 with MF2 0.6 um wide                          not run                      23.1 / 28.2, 2.43 / 1.69     4.2 / 5.1, 0.38 / 1.25
12    as 10 with MF2 1 um wide (as drawn)                 14.0 / 19.3, 1.49 / 1.43     23.4 / 30.8, 2.94 / 2.18     12.6 / 14.0, 0.52 / 1.29
====  ==================================================  ===========================  ===========================  ===========================

Attempt 8 raised iq_active at tt by 5.1 nA and iq_pd at fast_hot from
58.7 to 61.8 nA (iq bench, schematic). Its tail was five IBCLAMP, and MF2,
an lv nMOS with VSTORE on its drain, leaked about 3 nA at fast_hot with PD
high. The tail is now four IBCLAMP, and an hv nMOS foot (MF2C) under MF2 is
turned off by an hv inverter of PD, so iq_pd reads 58.7 nA again.

The flag's nodes move on a few nA. On a store rising at 2 mV/us the tap
moves 0.67 mV/us, so the pair's imbalance grows slowly, and FO and FO2 must
each swing several hundred mV before the inverter trips. A wider MF2 brings
FO's trip down, which moves the level at fast_hot from the clamp level to
about 13 mV below it, but its gate and Miller capacitance slow the flag at
slow_cold. The level also follows the clamp amplifier's offset, which moves
by about 3 mV at the tap between tt and fast_hot, so the level spans 12.6 to
30.8 mV below the clamp over the three corners, against a window of 15 mV.
The rows flag_fall_level (slow_cold) and both delay rows stay open.

3.30 Bleed at 20 uA
-------------------

The bleed drew 50 uA at 1.2 V, while the search is sized for 20 uA (7.4).
Its rppd is now 230 um long instead of 88 um, and the bleed bench reads
19.9, 18.2 and 21.9 uA at tt, slow_cold and fast_hot (schematic).

3.31 Stability runs at the flag's trip
--------------------------------------

With the flag of 3.29 the stability bench first gave no figure in two tt
runs on 1 nF, where the pinned operating point at the level failed. The
foot node F2S under MF2 is now pinned like the flag's other nodes, and
every tt and fast_hot run gives a figure. At slow_cold the 100 nA level
(1.1672 V) lies within about 2 mV of the flag's rise, and both 100 nA runs
still give no figure: the release of the pins at the level fails gmin and
source stepping, and the operating point then leaves MCL at 0.6 pA with
50 uA in a pin. A copy of the bench with the flag cut by its PD input gave
no figure in any of the six slow_cold runs, and was dropped.


3.32 Booster held on by mismatch
--------------------------------

In DC, J is held high only by MJU, one IBCLAMP, against MKM's copy of the
half IBCLAMP in MKD, a margin of about 23 mV at MKM's gate. MKD and MKM were
0.5 um by 1 um, with 9.9 mV of VT sigma each, so the pair's offset of 14 mV
sigma could take the whole margin and leave MCL on. Above bias-good the
booster also sets the store's rise during a cold start. J then settles where
CK carries the difference between MJU's current over the copy's gain and
MKB's current, so the rise slows by about 6% for each mV that the offset
takes from the margin.

The cold starts and the hold at 1.0 V that are now part of the thr bench
(design note 2.24) were run with 20 samples at each corner on the design
before the change. With VSTORE held at 1.0 V MCL sank up to 142, 103 and
188 uA at tt, slow_cold and fast_hot, and samples 11 and 12 kept the store
below PGOOD on nearly every feed at every corner. With the new sizes no
sample holds MCL on in DC.

Larger devices load the booster, and on 1 nF a 300 uA step reaches the
clamp's level in about 0.5 us, so the surge peak follows the booster's
delay. On the old sizes, 0.6 fF more on J raised the peak at slow_cold by
4.9 mV, 17 fF more on K raised it by 5.9 mV, and MKM 10% wider lowered it
by 5.5 mV. MKD and MKM at 2 um by 4 um put 8 fF of gate on K each, add
1 fF of drain on J and lose the drain-induced barrier lowering that gave
the 1 um long copy about 10% more current than MKD while J is high. The
attempts in the following table were run on the surge testbench on 1 nF
(schematic).

===========================================================================  =========  =========
Change                                                                       slow_cold  tt
===========================================================================  =========  =========
As drawn before                                                              1.2968 V   1.2843 V
MKD and MKM 2 um by 4 um                                                     1.3199 V   1.3079 V
and two fingers each                                                         1.3166 V   1.3046 V
and CK 15.3 um square (0.36 pF)                                              1.3145 V   1.3023 V
and CK 16 um square (0.39 pF)                                                1.3135 V   1.3013 V
2 um by 4 um, two fingers, MJU two fingers, MJH 0.3 um, CK 15.3 um           1.3111 V   1.2999 V
and MTB 0.2 um long                                                          1.3013 V   1.2879 V
as the last with CK as drawn                                                 1.3031 V   1.2898 V
and MKM 2.2 um wide                                                          1.2998 V   1.2862 V
MKD and MKM 1 um by 2 um, nothing else                                       1.3057 V   1.2936 V
1.7 um by 3.4 um, two fingers, MJU two fingers, MJH 0.3 um, MTB 0.2 um long  1.2989 V   1.2854 V
1.5 um by 3 um, the same                                                     1.2960 V   1.2827 V
and MTB 0.4 um wide (kept)                                                   1.2956 V   1.2821 V
===========================================================================  =========  =========

MTB 0.15 um long lowered the peak by a further 1.5 mV, but its leakage into
MD raised iq_pd at fast_hot from 58.7 to 59.1 nA, so it was dropped. With
MTB 0.3 um wide the stability bench's level search at slow_cold fell back
to a transient operating point between 1.167 and 1.172 V, where the
clamping flag trips, and none of the six slow_cold runs gave a figure. At
0.4 um wide the same four runs as before give a figure.

MKD and MKM are now 1.5 um by 3 um in two fingers, 4.5 um2 each, with
3.3 mV of VT sigma each and 4.7 mV for the pair. The two fingers share one
drain, which halves MKM's junction on J. MJU is drawn as two fingers of
MKB's 0.5 um width, which sets its current at twice MKB's. The single
1 um finger gave about 9% less and held 2.8 mV less of margin at tt. MJH is
0.3 um wide, and MTB is 0.4 um by 0.2 um, so it conducts earlier in J's
fall. The booster's figures are given in the following table, from a copy
of the clamp amplifier and the reference with VSTORE at 1.0 V (schematic).
The margin is the offset at MKM's gate that brings J to 0.5 V, the delay
is J's fall to 0.5 V on a 300 mV/us ramp, and the threshold is the slowest
100 mV ramp that pulls J 0.5 V below VSTORE (from 0.8 V at slow_cold).
Where a cell holds three figures, they are for tt, slow_cold and fast_hot.

=====================  ======================  ======================
Figure                 Before                  After
=====================  ======================  ======================
margin                 22.1, 24.4, 20.3 mV     26.6, 25.7, 29.7 mV
delay                  412, 460, 315 ns        439, 485, 353 ns
threshold, tt          2.0 mV/us               2.8 mV/us
threshold, slow_cold   0.95 mV/us              0.95 mV/us
=====================  ======================  ======================

The surge peak on 1 nF at fast_hot rises from 1.2797 to 1.2920 V with the
longer delay there, and stays below the slow_cold figure.

At slow_cold the threshold of about 0.95 mV/us holds the store from
bias-good, near 0.7 V, to PGOOD's rise, and the nominal 10 uA start reaches
PGOOD after 362 us before and 393 us after the change. Samples whose pair
offset and MKB's against MJU together favour MKM rise slowest. Sample 6
reaches PGOOD from 10 uA after 603 us at tt and 1.17 ms at slow_cold. The
thr bench's rise runs last 1.5 ms and it reads VOUT from 0.9 to 1.0 ms on
20 uA, and every sample passes there. A faster held rise at slow_cold would
need a threshold above the 2.8 mV/us at tt, because IBCLAMP at slow_cold is
about 0.44 of its tt value, and the threshold has not been moved.

The rows of the clamp's benches are compared in the following table
(schematic, no mismatch unless stated).

=======================================  ==========================  ==========================
Row, where                               Before                      After
=======================================  ==========================  ==========================
vstore_peak, 1 nF (tt, sc, fh)           1.2843, 1.2968, 1.2797 V    1.2821, 1.2956, 1.2920 V
vstore_peak, 1 uF (tt, sc, fh)           1.2471, 1.2120, 1.2635 V    the same
clamp_pm below 45 deg, 1 nF              30.1, 34.7, 43.2, 39.9 deg  30.2, 34.7, 43.2, 39.8 deg
clamp_pm, runs without a figure          2 of 18                     2 of 18 (none, note 2.24)
clamp_ripple, worst (slow_cold, 1 uA)    0.127 mV                    0.175 mV
coldstart_pgood (slow_cold)              1.0636 V                    1.0637 V
coldstart_peak (fast_hot)                1.2408 V                    1.2422 V
flag_rise_level (slow_cold)              23.41 mV                    23.36 mV
bleed_on, bleed_off (fast_hot)           21.89 uA, 0.0147 nA         the same
iq_active (fast_hot, 1.15 V)             341.97 nA                   342.02 nA
iq_pd (fast_hot, 1.15 V)                 58.717 nA                   58.764 nA
clampoff bench, 20 samples (tt, sc, fh)  1.2679, 1.2645, 1.2728 V    1.2678, 1.2648, 1.2728 V
=======================================  ==========================  ==========================

The margins below 45 deg are at tt and 300 uA, slow_cold at 10 and 300 uA,
and fast_hot at 10 uA. The open flag rows move by less than 0.2 us and
0.1 mV, except the fall delay at tt, which rises from 1.49 to 1.64 us.

In the clampoff bench, since folded into thr, samples 2 and 6 at slow_cold
read 1.141 and 1.119 V, with the store still rising at about 0.4 mV/us
under the booster 180 us after the feed's step. The row is an upper bound,
and its worst figure was unchanged.


4. Load switch and wake
=======================

4.1 Power-down leakage of lv logic
----------------------------------

The first load switch built its PD inverter, NAND and keeper from lv devices.
With PD high at ff and 70 C it drew 2.14 nA at VSTORE = 1.15 V, and 9.6 nA
with PD low and PGOOD low. At that corner an off lv nMOS passes 3 to 7 nA
per um of width whatever its length, and the keeper's lv nMOS, held on by
GATE, drew 1.65 nA of gate tunnelling current alone. The PD inverter, the
NAND and the keeper's nMOS are now hv, and the two lv pMOS left in the
keeper are 2 and 4 um long. The switch draws 0.195 nA with PD high at
fast_hot and 1.15 V (``switch`` bench, schematic), and Ron is 1.648 kOhm at
slow_cold and 1.0 V.

4.2 Wake bench stopped in the precharge
---------------------------------------

At fast_hot the wake transient stopped with 'timestep too small' at 35 us,
where bias-good switches with VSTORE near 0.42 V during the precharge. The
same deck passed with a 0.5 or 0.2 us step limit, with a 400 us precharge or
with an earlier stop time, so it was not a circuit failure. The case with
PGOOD high before PD rose then stopped at slow_cold 3 ns into PD's rising
edge, and a 0.05 us step limit stopped at the same point. The reference's
nodes hold about 1 fC, a tenth of ngspice's default charge tolerance of
10 fC, so the step control did not follow them into these fast events. With
chgtol=1e-18, as in the detector's benches, every case at tt, slow_cold and
fast_hot runs to its end.

4.3 VOUT decay read as a leaking switch
---------------------------------------

The first check that VOUT stays off under PD took the VOUT peak from 5 us
after PD rose. With PD high for only 10 us that read 0.093 V at tt, which is
the tail of 1.19 V decaying through 100 kOhm and 20 pF, not a switch left
on. The bench now checks that the switch's gate stays within 0.1 V of
VSTORE from 1 us after PD rises, and that VOUT is below 0.1 V when PD falls.

5. Layout
=========

The rectifier is drawn by ``layout/core.tcl`` in Magic with the kit's device
generators, and ``make layout`` writes ``build/layout/rect.gds``. Each stage
has its NMOS pair between two dummies and its PMOS pair as A B B A between
two dummies, every device in its own guard ring. The two stages share one
vertical axis, with the coupling pair mirrored between them, so that RFP
and RFN (and INP2 and INN2) are mirror images. The stage and output
capacitors sit at the sides and are reached on TopMetal1 (top plate) and
Metal5 (bottom plate). Figure 1 is written by ``make pictures``.

.. figure:: layout_rect.png

   Figure 1. Drawn rectifier (``build/layout/rect.gds``).

The match bank is drawn by the same script (Figure 2). The MIM pairs on RFP
sit at the left and those on RFN at the right, the switches of each unit in
one row on the axis, and the seven rhigh resistors in two fields at the
sides, the X nets and MID at the left and the Y nets at the right. RFP and
RFN run on TopMetal1 at the two edges.

.. figure:: layout_capbank.png

   Figure 2. Drawn match bank (``build/layout/capbank.gds``).

``make build`` draws both layouts, measures LU.b and the wide-metal
spacings on them with ``layout/rules.py`` (a notch within one shape counts
as a space when one of its sides is wide), extracts them and writes the
netlists that the benches simulate (5.10). ``signoff/core.toml`` runs the
kit's DRC on both layouts, compares each with its schematic, extracts its
capacitances and plants the crossed-drain fault, and ``signoff/rivwake.toml``
simulates both cells from their extracted netlists. The schematics carry no
wire-load estimates, because the layout draws that wiring.

5.1 Devices placed by their corner
----------------------------------

The first extraction shorted RFP, RFN and VSTORE to the substrate. The
generator places a new cell with its lower left corner at the box, not its
origin, so every device sat half a cell up and right of its wiring. Each
instance is now moved after placement so that its centre lands on the
intended point.

5.2 Generator vias against the risers
-------------------------------------

The first DRC run gave 28 Metal2 area errors (M2.d) and 72 Metal2 space
errors (M2.b). The generator puts a via1 and a small Metal2 patch on both
gate contacts and on every source and drain, and the risers to the buses
passed 0.025 um from the patch on the far gate contact. Leaving the lower
gate contact off (``botc 0``) instead gave pSD enclosure errors (pSD.i,
pSD.j), because the generator then trims the implant on that side. The
generator now draws no vias (``viagate 0 viasrc 0 viadrn 0``). The script
places one via on the gate contact that faces the gate buses and one on
each source and drain, and pads both gate contacts with the Metal1 that
the generator draws beside a gate via (M1.d, V1.c). The PMOS rows are drawn
upside down so that their gate contact faces the gate buses. DRC in the
kit's KLayout deck then gave no error.

5.3 Wire-load estimates in the LVS netlist
------------------------------------------

LVS refused the schematic netlist because its cparasitic wire loads are
ideal elements that cannot be drawn. Until the switch-over ``make layout``
wrote the LVS netlist from the schematic's netlist without those lines. The
estimates have since been removed from both schematics, and LVS reads the
xschem netlists as they are.

5.4 RF nodes heavier than their estimate
----------------------------------------

The extracted rectifier loads RFP with 22 fF and RFN with 24 fF (sum of
the capacitances on each net in ``build/extracted/rect.spice``, 9 fF of it
to VSS and 6.5 fF between the two), where the schematic carried 2 fF each.
The input straps, the three buses of each net and the TopMetal1 run to the
coupling pair make up most of it. With this netlist the rect bench picks
bank code 0, the lowest capacitance, at tt, slow_cold and fast_hot, so the
bank has no step left below its optimum. The rectified current still meets
its row: 17.90 uA at tt, 12.22 uA at slow_cold and 19.61 uA at fast_hot
(``rect`` bench, extracted rectifier, ``signoff run
signoff/drawn/rect.toml``, a configuration since replaced by
``signoff/core.toml``). The bank's fixed pair has since been made smaller
(5.9).

5.5 rhigh without its implant and extraction block
--------------------------------------------------

The first LVS of the bank found no resistor in the layout. Magic's GDS of
the generated rhigh lacks nSD (7/0) and EXTBlock (111/0), without which the
kit's extraction sees no device. ``layout/rhigh_layers.py`` adds both to
every rhigh cell after Magic has written the GDS, as the box around the
resistor's poly grown by 0.18 um. LVS then matched.

5.6 TopMetal1 notch at the large bank capacitor
-----------------------------------------------

DRC found one TopMetal1 notch (TM1.b, 1.64 um) between the Y2 strap and the
top plate of the 6.8 um capacitor, because the strap ran under the plate as
an L. The strap is now one block from the via stack up to the plate.

5.7 Drawn bank and rectifier detune the match
---------------------------------------------

With both leaves simulated from their extracted layouts (a trial of the
switch-over, ``signoff sim signoff/rivwake.toml rect`` at tt), the rect bench
read 6.87 uA at bank code 0 and less at every higher code, against 19.75 uA
at code 3 on the schematics. The drawn switch nodes carry about 28 fF each
and the drawn RF nodes about 23 fF, so even the open bank holds the tank
below 2.45 GHz. Copies of the extracted bank netlist with a smaller fixed
pair gave 18.4 uA at code 0 (5 um), 18.4 uA at code 1 (4 um) and 18.2 uA at
code 2 (3 um). The bank redrawn with a 3 um fixed pair put the rect bench
at codes 2, 1 and 4 and 18.76, 15.76 and 21.16 uA at tt, slow_cold and
fast_hot. The match bench, whose stand-in is a bare 10 kOhm rppd without
the rectifier's input capacitance, then read 15.8 to 27.0 uW against its
27 uW rows, because the tank it sees lacks that capacitance. The switch-over
was therefore not taken: the schematics keep the 7 um pair and their wire
estimates, the drawn leaves stay under ``signoff/drawn/``, and the next step
is a stand-in that carries the rectifier's capacitance together with the
3 um pair. These runs were made outside CI and are schematic and extracted
figures as stated. Sections 5.8 and 5.9 take those steps.

5.8 Rectifier capacitance in the match stand-in
-----------------------------------------------

The match bench's stand-in was a bare 10 kOhm rppd, so it saw a tank
without the rectifier's input capacitance and picked codes that the rect
bench did not (5.7). That capacitance was read from the rectifier itself. A
copy of the rect bench deck with the extracted rectifier (the bank from its
schematic at code 0, VSTORE held at 1.03 V) was run for 600 ns, and the
fundamental of the differential input current was projected on the input
voltage over the last 490 carrier cycles. The results are given in the
following table.

=========  ============  ==========  ============
Corner     Swing (V)     Rin (kOhm)  C (fF, diff)
=========  ============  ==========  ============
tt         0.812         11.87       39.2
slow_cold  0.824         17.62       39.0
fast_hot   0.774         9.99        39.5
=========  ============  ==========  ============

The resistance agrees with the bench's own ``rin_kohm`` (11.88 kOhm at tt),
which checks the projection. A cparasitic of 39 fF now sits across the
stand-in beside the rppd, outside the current probe, so the match rows still
give the power into 10 kOhm alone.

5.9 Fixed pair for the drawn RF nodes
-------------------------------------

With the stand-in of 5.8 and the extracted bank, the 7 um fixed pair gave
code 0 at every corner in the match bench and 17.4 uW at 2.40 GHz at
slow_cold. Copies of the extracted bank netlist with the fixed pair
resized were run in the match bench, and some of them in the rect bench
with the extracted rectifier. The best codes (tt, slow_cold, fast_hot) are
given in the following table.

==========  ============  ============
Fixed pair  match         rect
==========  ============  ============
7.0 um      0, 0, 0       not run
4.0 um      1, 0, 3       not run
3.0 um      2, 0, 5       2, 1, 4 (5.7)
2.5 um      3, 1, 5       not run
2.0 um      3, 1, 6       3, 2, 4
1.5 um      4, 2, 6       4, 3, 5
1.2 um      4, 2, 6       not run
==========  ============  ============

The 2.0 um pair puts both benches nearest the middle of the eight codes,
and a smaller MIM would bring its TopMetal1 plate near the 1.64 um minimum
width (TM1.a), so 2.0 um is drawn.
The fixed pair now gives about 3 fF of the bank's capacitance, and the
switched units set the span. The redrawn bank is DRC clean and matches
its schematic, and it gives codes 3, 1 and 6 in the match bench and 3, 2
and 5 in the rect bench (5.11).

5.10 Front-end decks slowed by the drawn devices
------------------------------------------------

On the extracted core a front-end held point of ``rf_vout`` (tt, 2.40 GHz,
VSTORE 1.1725 V, 1 us) took 50.2 s against 19.4 s on the schematics. The
extracted rectifier holds eight dummies whose four pins sit on one net,
and the bank's switches come out as fourteen single fingers where the
schematic has three multi-finger devices, so the deck evaluated 38 PSP
instances instead of 11. The same deck cut to 0.2 us gave the following
CPU times and net currents.

============================================  ========  ==============
Netlist                                       CPU (s)   inet (uA)
============================================  ========  ==============
Magic's extraction                            19.2      16.9893
null dummies dropped                          11.3      16.9893
and equal fingers as one device with ng       8.6       17.0897
and equal fingers as one device with m        6.4       16.9893
============================================  ========  ==============

A dummy with every pin on one net carries no current and holds no charge,
and equal fingers on the same nets are one device with m, so both steps
leave the current unchanged to the last digit. Folding the fingers into ng
moved it by 0.6%, because the model's multi-finger geometry differs, and
was not used. ``layout/merge_devices.tcl`` writes ``build/layout/CELL.pex.spice``
from Magic's netlist, and ``signoff/parts/rf.toml`` names it as each cell's
extraction. Signoff requires such a netlist to match the schematic and to
hold at least half of Magic's capacitance, and this one holds all of it.

5.11 RF rows on the extracted core
----------------------------------

After the switch-over the RF benches were run with ``signoff sim
signoff/rivwake.toml BENCH --corner C`` at commit 6885716, with the bank and
the rectifier from their extracted layouts (5.10) and the coil and the rest
of the macro from their schematics. ``rf_low`` was run with ``--at
pin_dbm=-14``. The figures are given in the following table, the RF rows
at 2.40 and 2.50 GHz.

=====================================  ===============  ===============  ===============
Figure                                 tt               slow_cold        fast_hot
=====================================  ===============  ===============  ===============
match code                             3                1                6
match power, 2.40/2.45/2.50 GHz (uW)   29.6/31.7/32.4   28.1/30.3/31.1   31.9/33.3/33.0
bank Q, lowest code                    96.9             83.2             106.4
rect code                              3                2                5
rectified current (uA)                 18.49            15.64            21.05
rectified current, bank open (uA)      12.73            11.88            12.68
VOUT at -10 dBm (V)                    1.190/1.193      1.167/1.176      1.179/1.180
VSTORE at -14 dBm (V)                  1.018/1.114      0.993/1.137      0.975/1.005
=====================================  ===============  ===============  ===============

Every binding row of these benches is met. The stretch row at 2.45 GHz
(33 uW for a lossless bank) is missed at tt and slow_cold. ``rf_clamp`` and
``main`` were not run on the extracted core here.

6. Envelope model
=================

6.1 Hysteresis that pulled the rising threshold down
----------------------------------------------------

The first model made PGOOD's state select its own threshold linearly, as
``v_rise - state * (v_rise - v_fall)``, through a sigmoid 1 mV wide. The
state's positive feedback then tipped over about 5 mV below the rising
threshold, and the first cut of the model bench read every code 5 to 6 mV
low against the trim bench's ramps (tt, threshold part alone). The state
now selects the falling threshold through a second sigmoid centred at half
state, so a small state moves nothing, and the three codes agree within
1.3 mV at tt. An earlier slip had the selection reversed, so that a low
state used the falling threshold; the same run read code 8 82 mV low.

6.2 Fits that stopped early
---------------------------

The simplex took its centroid with integer division when its start values
were whole numbers, and stopped at the first vertex; the unit test with a
known minimum caught it (``tests/fit.test``). The edge booster turns on
between 1.5 and 2.5 mV/us of VSTORE's rise (26 nA at 1.5, 34 uA at 2.0,
135 uA at 2.5 mV/us at tt), which a simplex over a sigmoid could not
follow: it settled at an onset of 2.7 or 5.9 mV/us. The onset and width
are now searched on a grid with the two currents solved linearly at each
step, which gives 2.05 mV/us, 41 uV/us wide and 146 uA at tt.

7. Match-trim search logic
==========================

7.1 PGOOD hysteresis inverted in the model
------------------------------------------

In the first logic bench run PGOOD rose at 1.037 V and fell at 1.035 V
while a poor code was tried on 1 nF with no load. The model's detector
state chose the falling threshold while PGOOD was low and the rising one
while it was high, so the model rose at 0.946 V and fell at 1.1 V. The
state now selects the rising threshold while low and the falling threshold
while high.

7.2 Store started from the operating point
------------------------------------------

The first cases started from ngspice's operating point, which settled the
store at 0.57 V under bank code 0, because the tied MATCH_PIN inputs read
unknown at that level and MATCH followed them. Each case now starts the
store at 1.19 V with ``uic``. The model's detector state then starts low
and PGOOD rises within 1 us, before bias-good is released at 3 us.

7.3 Flag sitting between the bridge thresholds
----------------------------------------------

On 1 uF the model's CLAMPING moves from high to low over about 100 us,
since it follows MCL's current and the store moves by microvolts a cycle.
With the ADC bridge's low and high input levels at 0.48 and 0.72 V the
flag read unknown for that time, the synchronisers passed the unknown on,
every count saturated and the search had not ended after 4 ms. The bridge
now switches at a single level of 0.6 V, as the first flip-flop of a
synchroniser resolves its input to one level.

7.4 Trials that drop PGOOD under a load
---------------------------------------

These runs used the first plant, the model's placeholder defaults with
g_open raised to 168.5 and a 240 kOhm load in ``loaded_1n``. The present
``loaded_1n`` runs the rated 100 kOhm on the plant fitted at tt and does
not lose PGOOD (lowest store 1.028 V).

In ``loaded_1n`` (1 nF, 240 kOhm on VOUT, about 5 uA of load at 1.2 V) the
codes that give less current than the load pull the store from CLAMPING's
fall at 1.161 V to 0.94 V, and PGOOD falls three times. The bleed takes
about 130 mV in the 6.5 cycles after the flag falls, and the load takes
about 5 mV a cycle for up to the best sum (about 20 cycles) before the
early end returns MATCH to the best code. The search still ends on the
best code through the PGOOD-fall rule, with DONE high and BLEED low. A
fall that a code causes near the end of its count is seen after MATCH has
returned to the best code, and is then charged to the next code in the
sequence, which is skipped untried (bank code 7 in this case). Neither has
been changed in the logic. Cutting the bleed in the clamp at a second
level below the flag would bound the first part.

The bench models the 20 uA bleed that the search is sized for. A copy of
the bench with the model's first default bleed of 24 kOhm (50 uA at 1.2 V) still
ends on code 4 in ``open_1n`` and ``open_1u``, but in ``open_1n`` the store
falls to 0.887 V with no load and PGOOD falls. The clamp's bleed must
therefore stay near 20 uA for 1 nF stores.

7.5 Hold repair stopped by the clock uncertainty
------------------------------------------------

The first flow run stopped in clock-tree synthesis with RSZ-0060 after 128
hold buffers, at -0.38 ns on the synchroniser flip-flops. The 0.5 ns clock
uncertainty of the constraints applied to hold as well as setup. Hold now
takes 0.05 ns, and the routed design holds 0.13 ns of hold slack at the
fast corner (flow bench).

7.6 Flow CPU time
-----------------

The first complete flow run took 304 CPU-seconds, 187 of them in detailed
routing and 78 in global routing, with the platform's routing tracks off
the cells' grid. With tracks at 0.48 by 0.42 um on Metal1 to Metal5 and a
global routing adjustment of 0.3, the same run takes 129 CPU-seconds and
ends with no violation.

7.7 Clamping flag fed by the edge booster
-----------------------------------------

With the model fitted at tt as the plant, the edge booster fitted from the
core's ramps (146 uA above 2.05 mV/us) and CLAMPING taken from MCL's
current, open_1n lost PGOOD: the store on 1 nF rose from a trial at about
12 mV/us, the booster turned MCL on at 0.94 V, CLAMPING rose there, and
the next trial bled the store from 0.95 V to 0.93 V (``logic`` bench, RTL
with the model). A flag on MCL's current cannot tell the booster's sink
from the clamp's, so CLAMPING is now a level on TAP_CLAMP about 15 mV
below the clamp's level, in the model (``dv_flag``) and in the clamp. The
same case then ends on an accepted code with the store at 1.135 V or more.
On 1 nF the booster still holds each recovery near 2 mV/us, so the count
follows the depth of the bleed's dip rather than the recovery rate, and
the ranking of the codes is kept.
