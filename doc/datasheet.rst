..  ==========================================================================
..  datasheet.rst  Datasheet of the rivwake harvester macro
..  ==========================================================================

=====================================================
rivwake: 2.45 GHz RF energy harvester for IHP SG13G2
=====================================================

1. Description
==============

rivwake is a hard macro that harvests RF energy at 2.40 to 2.50 GHz for a
batteryless sensor tag. A balanced 50 Ohm port drives an L-match made of two
half-coils and a 3-bit switched MIM bank, which raises the swing across a
two-stage cross-coupled differential CMOS rectifier in sg13_lv. The rectifier
charges an external store on VSTORE. A self-biased MOS reference and one
trimmed rhigh divider serve a PGOOD comparator with hysteresis and a shunt
clamp that keeps VSTORE below 1.3 V. An sg13_hv PMOS switch connects VSTORE
to VOUT while PD is low and PGOOD is high. Every block runs from VSTORE, so
the macro has no supply pin. The clamp also takes a bleed request and gives a
clamping flag, which a match-trim search in the PMIC's always-on logic uses to
refine the bank code in the field (section 7).

The block diagram below shows the signal path and the shared divider.

::

   RFP --[ coil ]--+- RF+ -+----------------+
                 [bank]    | rect, 2 stages +-- VSTORE --+-- [MSW hv PMOS] -- VOUT
   RFN --[ coil ]--+- RF- -+----------------+     |      |        ^ PGOOD and not PD
                 MATCH[2:0]                       |   [MCL hv NMOS] <-- clamp OTA <-- TAP_CLAMP, VREF
                                                  |      BLEED --> sink    CLAMPING <-- level comparator
                 divider (rhigh + MIM, TRIM[3:0] at the top) -- TAP_FALL, TAP_RISE -- comparator -- PGOOD
                                                  |        reference (VREF, bias, READY)      PD --+

2. Pins
=======

The macro's pins are listed in the following table.

==========  =========  ==========================================================
Pin         Direction  Function
==========  =========  ==========================================================
RFP, RFN    in         balanced 50 Ohm RF port, 2.40 to 2.50 GHz, -20 to -5 dBm, no DC path to VSS
VSTORE      inout      rectifier output and supply of every block, 1 nF to 1 uF
VOUT        out        switched output, rated into 100 kOhm in parallel with 20 pF
PGOOD       out        rises at 1.1 V, falls at 0.95 V, low while PD is high
PD          in         power down, high active, static
TRIM[3:0]   in         threshold trim, static, code 8 is mid-scale
MATCH[2:0]  in         shunt bank code, static or driven by the search logic
BLEED       in         switches a sink of about 20 uA onto VSTORE while high
CLAMPING    out        high above a level 12 to 31 mV below the clamp's (sign-off corners), low with PD
VSS                    ground and substrate
==========  =========  ==========================================================

Static inputs are tied to VSTORE or VSS. They read low while VSTORE is below
about 0.5 V, so the bank is open and VOUT is off during a cold start.

The first rectifier stage is DC-coupled to RFP and RFN, so the port must
have no DC path to VSS. The pins are driven through DC blocks (10 pF on each
pin in the characterisation) or from a floating balun winding, and a centre
tap tied to VSS is outside the characterised conditions.

PGOOD can rise only once the reference has settled. A timer started by the
reference's bias-good enables the comparator about 10 us (fast_hot), 40 us
(tt) and 80 us (slow_cold) later. On 1 nF the clamp's edge booster holds
the store's rise to about 1 mV/us (slow_cold) to a few mV/us (fast_hot)
from bias-good on, so the timer ends well before the store reaches 1.1 V.
On that rise PGOOD's first rise lies up to about 40 mV above the slow-ramp
threshold at fast_hot (``first_rise`` rows of section 4). Where a large feed
outruns the booster, PGOOD's first rise comes when the timer ends, above
1.1 V.

3. Operating conditions
=======================

The macro is specified over the conditions in the following table.

=============================  ===================================
Condition                      Range
=============================  ===================================
RF frequency                   2.40 to 2.50 GHz
Available RF power             -20 to -5 dBm, balanced 50 Ohm
Temperature                    0 to 70 C
Storage capacitor on VSTORE    1 nF to 1 uF
Load on VOUT                   down to 100 kOhm in parallel with 20 pF
Coil                           the pi model of section 1, Q of 10 or more
RF port DC path                none to VSS, DC blocks or a floating winding
Search logic clock             1 MHz (section 7)
=============================  ===================================

Process corners are tt at 27 C, ss at 0 C with worst-case passives
(slow_cold) and ff at 70 C with best-case passives (fast_hot). The crossed
corners (sf, fs, passives against transistors) were run once outside CI
(README section 5.2).

4. Electrical characteristics
=============================

Every row of the sign-off configuration is listed in the following table,
with its limit and the figure nearest to failing over every corner and
mismatch sample. The figures come from the ``.ci/run`` of commit 3c38ea0 (``signoff run
signoff/rivwake.toml``). The view names what was simulated: the extracted
rectifier and match bank inside otherwise schematic decks, the schematics
with estimated wire loads, the envelope model, the RTL, or the flow's
routed netlist. Corners are tt, slow_cold (ss, 0 C) and fast_hot (ff,
70 C). Rows marked stretch gate nothing.

.. include:: characteristics.rst

The drawn rectifier and bank also pass the kit's DRC and LVS in
``signoff/core.toml``, whose bank Q (at least 30) is taken on Magic's own
extraction.

5. Trim procedure
=================

Both codes are chosen at 27 C on every part, with the part on a probe card
that ties the static pins through the tester. The match code depends on the
process corner and the threshold code on the reference and the comparator's
offset, so neither can be fixed in the design.

The match code is chosen first, with the store held by the tester:

1. Tie PD high and TRIM to code 8. Force VSTORE to 1.10 V from a source that
   measures its current.
2. Drive RFP and RFN in antiphase at 2.45 GHz with -10 dBm available from a
   balanced 50 Ohm source.
3. For each MATCH code from 0 to 7, wait 10 us and read the current that the
   rectifier pushes into the forcing source.
4. Keep the code with the most current. Where two codes are within the
   tester's resolution, keep the lower one.

The threshold code is chosen with RF off:

1. Tie PD low and MATCH to its chosen code. Drive VSTORE through 0.1 Ohm from
   0 V to 0.95 V in 20 us and hold it there until 0.6 ms, then ramp it at
   300 mV/ms to 1.03 V and on at 30 mV/ms to 1.25 V.
2. With TRIM at code 8, record VSTORE where PGOOD rises through half of
   VSTORE.
3. Take the code ``8 + round((1.100 V - Vrise) / 21.3 mV)``, limited to 0 to
   15, and repeat the ramp at that code and its neighbour on the far side of
   1.100 V.
4. Keep the code whose rising threshold lies closest to 1.100 V. A tie keeps
   the lower code. Where PGOOD does not rise by 1.25 V, the code counts as
   above the target.
5. Ramp down from 1.25 V at 300 mV/ms to 1.08 V and on at 30 mV/ms, and
   check that PGOOD falls at least 100 mV below its rise.

The divider lags a ramp by about 50 us, so a faster ramp moves both
thresholds outwards by its slope times 50 us. The fast segments end 20 mV or
more before any threshold that the ramps read, by which point their lag has
decayed. The benches of section 4 trim
in the same way (``benches/lib/trim.tcl``) on every mismatch sample at 27 C
and then measure at the corner's temperature.

6. Untrimmed spread of the rising threshold
===========================================

The rising threshold at code 8, before any trim, is listed in the following
table for the 20 mismatch samples of the ``thr`` bench at each corner's
process, measured at 27 C by the trim search's first ramp in the ``.ci/run`` of commit 3c38ea0. The
trim's range of 16 codes of 22 mV covers it at every corner.

.. include:: untrimmed_spread.rst

7. Match-trim search
====================

The search logic (``rtl/match_search.sv``) is synthesisable SystemVerilog
that runs in the PMIC's always-on domain. Once PGOOD and AUTO are both high,
it tries every bank code, starting with the production code, and keeps the
one under which the store recovers fastest from a bleed of the clamp. Its
design, pins and sequence are given in ``doc/match_search.rst``.

Its bench, reset test and flow give the rows ``logic_bench``,
``logic_reset``, ``flow_routing``, ``flow_slack_slow`` and
``flow_slack_fast`` of section 4. The flow times the slow and fast corners
of the kit's library with a 5 % derate on a 10 MHz clock, five times the
fastest CLK, and its routed block holds about 610 cells.

At the 1 MHz clock of its bench the search keeps PGOOD and VOUT up on 1 nF
and 1 uF with no load and at the rated 100 kOhm load, where four codes give
less current than the load and never recover. Only 1 MHz was run. A trial's
dip grows as 1/fclk (``doc/match_search.rst`` section 5), so below 1 MHz
PGOOD can fall on 1 nF at the rated load. It works while the excess current at the clamp level lies
between about 3 uA and the bleed current, and keeps MATCH_PIN outside that
range.

8. Envelope model
=================

``model/rivwake.va`` is a Verilog-A module without events, compiled with
OpenVAF (``make model``). Its pins are those of the macro, less the RF port,
whose available power and frequency are parameters. It reads as follows:

- The bank's switches close once their gates, the static MATCH pins, pass
  ``v_switch``, so the bank is open during a cold start. The shunt
  capacitance ``c_fixed + code * c_unit`` tunes the L-match against
  ``l_match``, and the power into the rectifier is the available power over
  ``1 + (q_load * (f / f0 - f0 / f))^2``.
- The rectifier is a source whose open voltage ``g_open * sqrt(P) - v_loss``
  and resistance ``r_ref * (p_ref / P)^r_power`` follow that power, less a
  reverse conduction ``g_leak * sqrt(P / p_ref) * VSTORE``.
- The core draws a line in VSTORE in each PD state, a clamp current
  ``g_clamp * w_clamp * ln(1 + exp((VSTORE - clamp_ratio * Vrise) / w_clamp))``,
  ``c_core`` on the rail, and the edge booster's ``i_edge`` once the store
  rises faster than ``s_edge``.
- PGOOD is a continuous state that selects its own threshold: the rise
  ``v_rise_mid + v_step * (TRIM - 8)`` and the fall ``fall_ratio`` times
  the rise. It carries no READY delay, which matters only where the store
  rises faster than the booster holds it. The switch is ``r_on`` while
  PGOOD is high and PD low.
- BLEED switches ``r_bleed`` onto VSTORE, and CLAMPING is high above a level
  ``dv_flag`` below the clamp's.

The ``model`` bench fits every parameter at the corner it runs at, from
transistor runs of that corner that it makes itself: the held points of its
own VOUT reference, short front-end runs of every bank code at 2.45 GHz, of
the best code's neighbours at 2.40 and 2.50 GHz, of the open bank at 0.3
and 0.6 V and of the best code at 0.6 V and at -14 dBm, the core's
quiescent and clamp currents at held levels, the core on VSTORE ramps of
0.5 to 10 mV/us for the booster, and the rising thresholds at codes 0
and 15. The defaults in the file are the fit at tt. Between -14 and
-10 dBm the rectifier's fit is known within about 10 %
(``tests/fit.test``), and below -14 dBm the model extrapolates.

9. Curves
=========

The curves below are drawn by ``doc/plots.py`` from the ``.ci/run`` of commit 3c38ea0. Lines are the
envelope model fitted at each corner, markers the transistors.

.. image:: plot_power.png

.. image:: plot_trim.png

.. image:: plot_clamp.png

The drawn core, the rectifier and the match bank, is shown below.

.. image:: layout_rect.png

.. image:: layout_capbank.png

10. Open items
==============

The rows below are missed or give no figure in the ``.ci/run`` of commit
3c38ea0 and stand in ``signoff/pending`` with their attempts. Of the specification's binding
rows only the power-down current is missed. ``clamp_pm`` is the locked
stability row of the clamp loop, and the flag rows are the project's own.

- ``iq_pd``: 58.7 nA with PD high at fast_hot against 50 nA. The reference
  and the clamp amplifier draw about 22 and 20 nA there against their
  8 nA budgets (design notes 2.13 and 3.16).
- ``clamp_pm``: 4 of 18 runs miss 45 deg, all on 1 nF: 30.1 deg at tt
  and 300 uA, 34.7 and 43.2 deg at slow_cold (10 and 300 uA) and 39.9 deg
  at fast_hot (10 uA). Both 100 nA runs at slow_cold give no figure,
  because that level sits within about 2 mV of the clamping flag's trip,
  so the table above shows none. Every 1 uF run has 78 deg or more. On
  1 nF the ripple bench shows no sustained oscillation at any feed
  (0.127 mV peak to peak at most). The attempts are in design notes 3.15
  and 3.23, and 3.31 covers the runs without a figure.
- ``flag_fall_level``, ``flag_fall_delay`` and ``flag_rise_delay``: the
  clamping flag falls up to 31 mV below the clamp level and takes up to
  3 us to follow the store (design note 3.29). Each of the search's trial
  counts then carries the two delays, about the same for every code.
- At the crossed corners the stability bench gives no figure at sf 0 C,
  fs 0 C and ss with bcs passives, and the power-down current misses at
  ff 70 C with VSTORE at 1.0 V (README section 5.2).

The stretch rows are printed and gate nothing: VSTORE at -18 dBm gives no
figure, because its level lies below 0.5 V where the core is out of its
state, and the 33 uW match budget at 2.45 GHz is missed at tt and
slow_cold.
