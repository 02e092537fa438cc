.. ===========================================================================
.. design_review.rst  Design review findings and their coverage
.. ===========================================================================

=========================
rivwake design review
=========================

1. Findings
===========

The plan was reviewed against the specification before design work started.
Each finding below was a failing case worked through the plan. The table
gives the case, its severity, the fix taken into the plan and the bench or run
that now covers it. A bench named here is a signoff bench of
``signoff/rivwake.toml`` unless it is called a make target.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 30 nH, Q = 10 and a 15 kOhm rectifier the L-match delivers 23 uW at
       -10 dBm, so VOUT lands near 0.9 V.
     - high
     - Rectifier input near 10 kOhm, coil 32 to 40 nH on a 2 um stacked
       trace, bank Q of at least 30, static pins tied to VSTORE.
     - ``match`` (power and amplitude at 2.40, 2.45, 2.50 GHz), ``rect``
       (DC current at VSTORE = 1.03 V), ``rf_vout`` at every corner.
   * - 2
     - A bracket centred at 1.03 V starts below PGOOD's fall, carries no load
       there and interpolates a failing design to a pass.
     - high
     - Both starts in the intended state, runs that change state give no
       figure, no extrapolation, figures only on the safe side.
     - ``rf_vout``, ``rf_low``, ``rf_clamp`` and ``main`` state checks;
       ``tests/bracket.test``; make target ``long-rf-vout``.
   * - 3
     - The 80 MOhm rhigh string has an RC near 200 us, so taps lag fast
       edges, VSTORE overshoots 1.3 V and PGOOD falls near 0.80 V.
     - high
     - A cap_cmim across every divider segment. Equal RC in each segment
       proved not to remove the lag on ramps, so the string's top sits over
       an n-well tied to VSTORE and the capacitors are sized for the charge
       below each node.
     - ``surge`` (1 nF and 1 uF), ``pgfast`` (falls at 0.90 V or above,
       rises at 1.15 V or below), make target ``rf-step``.
   * - 4
     - A 6 nA OTA slews the MCL gate over about 20 us while 1 nF passes
       1.3 V within 2 to 3 us of a step to -5 dBm.
     - high
     - Capacitor from VSTORE to the MCL gate, an OTA whose current rises
       when overdriven, gate resting just below threshold.
     - ``surge``, ``stab`` with the divider in the loop. In the ``.ci/run``
       of commit 3c38ea0 four runs on 1 nF miss 45 deg (worst 30.1 deg at
       tt and 300 uA) and the two 100 nA runs at slow_cold give no figure,
       so clamp_pm is listed in ``signoff/pending``.
   * - 5
     - PGOOD asserts before the reference is valid, or keeps a stale high
       across PD.
     - high
     - Bias-good holds PGOOD and the tap select low, PD pulls the comparator
       output low.
     - ``startup`` (first rise at 1.05 V or above, VOUT at most 0.1 V before
       it), ``pdfall`` (PGOOD stays low for 100 us after PD falls at
       VSTORE = 1.0 V).
   * - 6
     - Bottom-of-string trim gives steps of 13 to 35 mV and the clamp and
       fall do not track the rise.
     - medium
     - Trim segment at the top of the string with pMOS shorting switches.
     - ``trim`` at tt over all 16 codes (largest step at most 25 mV,
       clamp-to-rise ratio within 0.5% of 1.091).
   * - 7
     - Drift counted over 27 K only and mismatch judged at 27 C only; the
       threshold error reaches 50.5 mV at 70 C.
     - high
     - Combined drift at most 0.65 mV/K; mismatch samples at every corner.
     - ``thr`` with 20 samples at each corner.
   * - 8
     - ``main`` reads VOUT before it settles, and the CPU budget missed the
       code search.
     - high
     - VOUT taken as a settled value by the bracket after PGOOD rises and
       the switch closes; CPU budget redone with a measured rate.
     - ``main``; make target ``long-main``; bench times in the README.
   * - 9
     - The reference cannot be ready by 0.9 V on a 1 us ramp.
     - high
     - Ramps of 10 us and 10 ms, start-up boost, bias-good.
     - ``startup`` at both ramps; ``iq`` at fast_hot with PD high.
   * - 10
     - The match-trim search can hang, power-cycle the host and has no reset.
     - high
     - Trials keep PGOOD and VOUT up, saturating counts, reset by bias-good.
     - ``logic`` bench (cases open_1n, open_1u, loaded_1n and strong_1n)
       and ``logic_reset``; the search's own review is section 4.

2. Second review
================

A second reading of the plan against the specification gave four more cases.
Each case below held for the plan and is covered by the bench named in the
table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A single coil in the RFP leg leaves RFN near its DC level under a
       balanced source about ground, so the rectifier sees single-ended drive.
     - high
     - The inductance is split into two equal half-coils, one in each leg.
       Every RF bench drives RFP and RFN from two 25 Ohm halves in antiphase
       about ground, through DC blocks, with 80 fF of pad capacitance.
     - ``match``, ``rect``, ``rf_vout``, ``rf_low``, ``rf_clamp``, ``main``.
   * - 12
     - Before the reference starts, the capacitor from VSTORE lifts the MCL
       gate and nothing pulls it down. MCL then acts as a diode and holds
       VSTORE near 0.6 to 0.7 V on the 10 to 20 uA of a cold start, below
       the reference's start-up, so PGOOD never rises.
     - high
     - The MCL gate is held low until bias-good by a pull-down driven from
       VSTORE alone, which needs no reference current.
     - ``coldstart`` (from 0 V on 1 nF through a resistive feed, PGOOD must
       rise and VSTORE stay below 1.3 V). It gives PGOOD at 1.066 V or above
       and a peak of 1.239 V or below at every corner (schematic).
   * - 13
     - At fast_hot a step to 300 uA at 1.15 V on 1 nF reaches 1.3 V within
       0.5 us. The VSTORE-to-gate capacitor couples about 0.15 V and a
       nanoamp OTA cannot supply the other 0.15 V of gate drive in time.
     - high
     - An edge-driven stage charges the MCL gate with microamps while VSTORE
       rises fast and draws almost nothing at rest.
     - ``surge`` at 1 nF and 1 uF, ``stab``, ``iq``.
   * - 14
     - The trim nulls the comparator's offset but not the clamp OTA's, so a
       part whose offsets differ by about 8 mV settles near 1.305 V at full
       clamp current while every locked row passes.
     - high
     - The clamp level is budgeted with both offsets, and a project row
       samples it.
     - ``clampoff`` (20 mismatch samples at every corner, trim at 27 C,
       VSTORE at 300 uA of clamp current at most 1.3 V). One sample of the
       first cut settled at 1.3036 V at tt; the clamp of section 3 gives
       1.2728 V worst (fast_hot, sample 16) in the ``.ci/run`` of commit
       3c38ea0, and the row is met.

3. Review of the first cut
==========================

The first whole-circuit cut was read as netlists, bench decks, design notes
and CI figures against the specification and the plan, and a further pass
read the revised plan against the cut. The table gives each case with the
fix now in the design and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The replica that raised the clamp amplifier's tail with MCL's current
       formed a positive loop. Near 1.25 V the MCL gate snapped from 0.38
       to 0.82 V, VSTORE fell to 1.214 V and the cycle repeated, and the
       cold start stopped with 'timestep too small'.
     - high
     - The replica is removed. An nMOS pair with a pMOS output device into
       the MD diode lets X swing near VSTORE without extra tail current,
       and fast edges reach the gate through capacitive paths from VSTORE
       (0.1 pF into the tail diode, a 0.3 pF edge booster) that draw
       nothing from MCL.
     - ``ripple`` (clamp_ripple, four feeds at every corner), ``coldstart``,
       ``stab``. Both transients integrate with backward Euler, with which
       every run reaches its end (design note 3.21), and every ``stab`` run
       gives a figure (3.22). The 1 uA ripple run at fast_hot reaches the
       clamp since the comparator's bias was made flat over corners
       (2.22).
   * - 16
     - With PD high at fast_hot and 1.15 V the macro drew 114.9 nA against
       50 nA. The comparator and its lv logic stayed on VSTORE (25 nA),
       and the reference, the clamp's bias copies and lv logic leaked the
       rest.
     - high
     - The comparator's stages and logic run behind an hv pMOS header gated
       by PD, and an hv nMOS holds PGOOD low (0.7 nA left at fast_hot).
       The switch's logic and keeper are hv or long (0.2 nA). IBCLAMP is
       one copy at the core's length and the clamp's bias-good pull-down is
       hv. The reference (about 22 nA) and the clamp amplifier (about
       20 nA) still exceed their 8 nA each, so the row is open.
     - ``iq`` (iq_pd at fast_hot, VSTORE 1.0 and 1.15 V), ``switch``
       (switch_pd), ``pdfall``.
   * - 17
     - With RF removed from a loaded 1 nF store falling at 42 mV/us, PGOOD
       fell at 0.605 V at slow_cold, because the comparator took about
       5 us to decide.
     - high
     - The comparator's tail is 16 units of a bias set by the VGS of a
       small nMOS across a 13 MOhm rhigh, which stays flat over corners
       (the comparator draws 166 nA at slow_cold, 178 nA at tt and 255 nA
       at fast_hot), with light loads on the first stage. PGOOD falls at
       0.906 V at slow_cold (design note 2.22).
     - ``pgfast`` at 42 mV/us and at the rated load, every corner;
       ``main_corners``; ``ripple`` at 1 uA and fast_hot.
   * - 18
     - On a 10 us ramp the comparator's input pair, following TAP_RISE,
       kicked VREF, whose follower sinks about 2 nA, so VREF settled only
       at 1.2 V at slow_cold and fast_hot.
     - medium
     - A passive rhigh and MIM filter (2 MOhm, 64 fF) inside the
       comparator isolates its VREF input, and stays on through power-down.
     - ``startup`` (ref_startup, both ramps, every corner).
   * - 19
     - Whole-chain held runs integrate the detector's devices at every RF
       step (0.36 us of carrier per CPU-minute), so CI took 312 CPU-minutes
       and would pass 120 minutes on a 2-core machine.
     - high
     - Each held point runs the front end and the core as two decks at the
       same VSTORE and adds their currents. Only main's rise phase, the
       long runs and the RF step run the whole chain.
     - ``.ci/run`` prints its CPU-minutes; ``tests/rf.test``.
   * - 20
     - rf_clamp printed its high start (1.28 V) at every corner and rf_vout
       a bound 53 mV low, so a drift towards a limit showed no change.
     - medium
     - Brackets are narrowed by further held points to 20 mV or less, and
       the figure is the end on the row's failing side.
     - ``rf_vout``, ``rf_low``, ``rf_clamp``, ``main``;
       ``tests/bracket.test``; make targets ``long-rf-vout`` and ``rf-step``
       against the narrowed figures (README section 5).
   * - 21
     - At 300 uA with 20 samples the clamp level summed to 1.315 V at
       slow_cold and 1.326 V at fast_hot: 1.20 V, about 50 mV of
       regulation, half a trim step, drift and three times the difference
       of the two input pairs' offsets.
     - high
     - The level is budgeted from measured terms (design note 3.19).
       Regulation from 100 nA to 300 uA is 42 to 45 mV, and the worst
       sample sits at 1.2795 V (tt), 1.2684 V (slow_cold) and 1.2764 V
       (fast_hot), below the 1.29 V budget. MCL's width is unchanged.
     - ``clampoff`` (clamp_offset, 20 samples at every corner),
       ``surge``.
   * - 22
     - An MCL gate resting just below threshold passes about 1.7 uA at
       fast_hot, while a gate resting deep cannot move 0.55 V within 1 us
       on a 300 uA step on 1 nF.
     - high
     - The gate rests near 10 mV at tt and fast_hot (MCL 0.17 nA at
       fast_hot with PD high). The tail boost and the edge booster move it
       on a step, so the 1 nF surge peaks at 1.2969 V at slow_cold. The
       booster also slows any rise above about 2 mV/us below the clamp
       level (design note 3.14).
     - ``surge`` (vstore_peak at every corner), ``iq`` (MCL's share of
       iq_pd), ``ripple``.
   * - 23
     - The static fall can sit at 0.925 V at 0 C. A 1 us decision and the
       186 fF input moving to TAP_FALL (1.1 us of lag) put PGOOD's fall
       near 0.84 V.
     - high
     - A faster comparator (17). Four equal tap switches put the input pair
       on the selected tap and a dummy copy of the input device on the
       other, so each tap always carries one 35 fF load, and the divider's
       MIM capacitors are sized for it.
     - ``pgfast`` at 42 mV/us and at the rated load, every corner.
   * - 24
     - PGOOD high at 1.2 V, PD rises, VSTORE falls to 1.0 V, PD falls. The
       unpowered comparator's input still holds TAP_FALL, and a short
       PGOOD pulse latches PGOOD high. After a long power-down the input
       decays and pulls TAP_RISE down on release, delaying wake.
     - medium
     - The tap select and switches stay on VSTORE through power-down, so
       the input keeps following TAP_RISE. An hv RC (5 MOhm, 0.5 pF) keeps
       PGOOD low for about 3 us after PD falls.
     - ``pdfall`` after PD high for 10 us and 10 ms (PGOOD low for 100 us
       at 1.0 V), ``wake_t90_long`` (PD high for 10 us and 10 ms after
       PGOOD was high), ``wake_t90``.
   * - 25
     - Same-sign currents at both starts printed the nearer start, on the
       passing side of a max row, and a typed centre could put a start
       outside its state at 70 C.
     - medium
     - Every bracket holds a point at the row's limit, steps outward by
       0.1 V until the sign flips, and takes its centre from its own trim
       search and that code's thresholds at the corner.
     - ``rf_vout``, ``rf_low`` and ``rf_clamp`` log the limit point's net
       current; ``tests/bracket.test`` (figure never on the passing side,
       outward steps, a level out of reach gives no figure).
   * - 26
     - Mismatch in the booster's 2:1 hold of J left MCL on in DC, so some
       stores stalled below PGOOD.
     - high
     - MKD and MKM 1.5 by 3 um in two fingers (design note 3.32).
     - ``thr``: ``clamp_rest``, ``coldstart_vout``.
   * - 27
     - Bias-good enabled the comparator while VREF was 20 % low, so PGOOD
       rose near 0.9 V.
     - high
     - READY, a timer after bias-good (design note 2.24).
     - ``thr``: ``thr_rise_tt0``, ``first_rise_*`` rows.

4. Match-trim search logic
==========================

The search logic's plan (``doc/match_search.rst``) was reviewed in the same
way before the RTL was written, against the specification and the plan's
sections on the clamp and the logic. The table gives each failing case, its
severity, the fix and the case of the ``logic`` bench (RTL in ngspice
through d_cosim around the envelope model fitted at tt) that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A code whose current is below the load drops PGOOD while the logic
       waits for CLAMPING, and the restart tries it again, so VOUT pulses
       and DONE never rises.
     - high
     - Trials start only while CLAMPING is high under the best code. A
       PGOOD fall marks the code under trial as lost, the search resumes
       with the next code and ends after three falls.
     - ``logic`` loaded_1n (rated 100 kOhm load on 1 nF, five codes below
       the load, ends on code 3, store never below 1.028 V).
   * - L2
     - A trial on 1 nF bleeds 147 to 245 mV once the synchroniser's latency
       is counted, so a poor code loses PGOOD and VOUT.
     - high
     - A 20 uA bleed for EXTRA plus 2.5 cycles, an early end at the best
       sum, MATCH_PIN tried first, BLEED released within three cycles of
       PGOOD's fall.
     - ``logic`` open_1n and loaded_1n (lowest store 1.135 and 1.028 V,
       PGOOD never falls); design note 7.4 for a 50 uA bleed.
   * - L3
     - A BLEED_MAX time-out ends the search on a weaker code that had
       replaced MATCH_PIN.
     - high
     - A code that holds the clamp against the bleed gets a sum of zero and
       the search goes on; a tie keeps the incumbent.
     - ``logic`` strong_1n (codes 3 and 4 hold the clamp at -9 dBm and
       2.45 GHz, the search keeps code 3).
   * - L4
     - A single count spreads by more than 20 %, so a worse code can win
       and a testbench cannot judge the choice.
     - high
     - Four trials summed per code, a margin of one count plus an eighth,
       and a stated resolution: codes 25 % apart are ordered, closer ones
       are accepted either way.
     - ``logic`` open_1n and open_1u (from MATCH_PIN 0, whose excess is
       58 % of the best, both to code 2, 7 % below the best);
       ``tests/logic.test`` (the rule, with values in both orders).
   * - L5
     - AUTO and the release of BGOOD are not synchronised, which can leave
       BLEED high or the state machine in an illegal state.
     - high
     - Two-flop synchronisers with reset values, reset asserted at once and
       released through two flip-flops, MATCH equal to MATCH_PIN in reset.
     - ``logic`` reset test in Icarus (no unknown output after power-up
       without a clock or after 200 resets of a running search); open_1n
       (AUTO low from 120 to 140 us).
   * - L6
     - No code is measured at the rated load or on 1 uF, because every trial
       times out while the store is still rising.
     - medium
     - The logic waits under MATCH_PIN for CLAMPING with no time-out, and
       the working range (3 uA to the bleed current) is stated.
     - ``logic`` open_1u and loaded_1n.
   * - L7
     - The count depends on the flag's hysteresis and lag on 1 uF, and on the
       load's slope on 1 nF.
     - medium
     - CLAMPING is a level comparator on TAP_CLAMP, 12.6 to 30.8 mV below
       the clamp level over the corners, not MCL's current, which the edge
       booster also drives on any rise above 2 mV/us (design notes 7.7 and
       3.29). The model carries the same flag at 15 mV. Its delays of up to
       2.9 us are open (``signoff/pending``).
     - ``flag`` bench (levels and delays at every corner); ``logic``
       open_1n against open_1u (the same code on both stores).
   * - L8
     - Codes tried from 0 to 7 with ties going to the lower code move the
       search off MATCH_PIN on noise.
     - medium
     - MATCH_PIN first, then upwards with wrap, the incumbent kept unless
       beaten by the margin.
     - ``logic`` every case; strong_1n (codes 3 and 4 tie at zero, code 3
       is kept).
   * - L9
     - A restart keeps a stale best sum and best code, which blocks a new
       pass.
     - medium
     - Best sum and best code are set afresh at every start, and AUTO low
       clears the search.
     - ``logic`` open_1n (the pass restarted by AUTO ends on code 2).
   * - L10
     - The count formula, CLAMPING, the clock range, the supply and the
       start on AUTO were not stated.
     - low
     - ``doc/match_search.rst`` states them, and the search starts on the
       levels of PGOOD and AUTO.
     - ``doc/match_search.rst`` sections 1 to 5.
