..  ==========================================================================
..  match_search.rst  Match-trim search logic of rivwake
..  ==========================================================================

==================================
rivwake match-trim search logic
==================================

1. Design
=========

The match code of the shunt bank is chosen at 27 C for each process corner
and tied on the MATCH_PIN[2:0] inputs. The search logic
(``rtl/match_search.sv``) refines it in the field. Once PGOOD and AUTO are
both high, it tries every bank code and keeps the one under which the store
recovers fastest from a bleed. The logic sits in the PMIC's always-on domain
at the VSTORE level, is clocked by CLK from the PMIC's always-on oscillator
at 1 MHz, the only clock that its bench runs (a slower clock deepens each
trial's dip, section 5), and is reset while BGOOD is low.

Each trial measures the rectifier's excess current at the clamp level. While
the clamp holds the store, MCL sinks the excess of the rectifier's current
over the load, ``Iex = Irect(code) - Iload``. The clamp's BLEED input
switches a sink of about 20 uA onto VSTORE, and its CLAMPING flag is high
while VSTORE lies above a level 12 to 31 mV below the clamp's at the
sign-off corners (a comparator on TAP_CLAMP against VREF). A flag taken from MCL's current would not serve:
the clamp's edge booster turns MCL on whenever the store rises faster than
about 2 mV/us, so on 1 nF such a flag reads high while the store is still
well below the clamp level, and a trial started there loses PGOOD.

A trial switches to the code under test and asserts BLEED in the same
cycle. The bleed first takes away the clamp's own excess until CLAMPING
falls, which takes longer on a large store. Once the synchronised flag is
seen low, BLEED stays asserted for EXTRA (4) more cycles and is then
released, so the charge bled past the flag's level is about
``(Ibleed - Iex) * (EXTRA + 2.5) / fclk``, the 2.5 cycles being the
synchroniser's latency and the flag's phase. Cycles are counted from the
release until the synchronised flag rises again. Where the store recovers
at ``Iex / C``, the count is

    ``count = (Ibleed - Iex) * (EXTRA + 2.5) / Iex + 2``

whatever the store capacitance. On a small store the booster holds the
recovery near 2 mV/us, and the count then follows the depth of the dip,
``(Ibleed - Iex) * (EXTRA + 2.5) / (fclk * C)``, which still falls as the
excess grows. The lowest count marks the most excess current. With
Ibleed = 20 uA and Iex = 13 uA the count is 4 per trial, so each code runs
TRIALS (4) trials and their counts are summed. The flag's phase against CLK
differs from trial to trial, which averages the quantisation. Codes whose
excess differs by 25 % or more are ordered correctly. Closer codes can tie,
and a tie keeps the incumbent.

The search works while the excess lies between about 3 uA and the bleed
current. Above the bleed CLAMPING does not fall, below it the count
saturates, and in both cases the search keeps MATCH_PIN unless a code
does better.

2. Pins
=======

The pins of the logic are listed in the following table.

==============  =========  ================================================
Pin             Direction  Function
==============  =========  ================================================
CLK             in         always-on clock, 1 MHz nominal
BGOOD           in         power-good of the always-on domain, low resets the logic
AUTO            in         enables the search, asynchronous
PGOOD           in         PGOOD of the macro, asynchronous
CLAMPING        in         clamping flag of the clamp, asynchronous
MATCH_PIN[2:0]  in         production code of the bank, static
MATCH[2:0]      out        code driven onto the bank
BLEED           out        bleed request to the clamp
DONE            out        high once a search has ended
==============  =========  ================================================

The macro brings out no bias-good of its own, so BGOOD comes from the
PMIC's always-on domain, its power-on reset or supply-good, and must stay
low until that domain's supply and CLK are up. AUTO, PGOOD and CLAMPING
pass two flip-flops each, reset to low. BGOOD resets every register at once and is released through two flip-flops, so
BLEED is low and MATCH equals MATCH_PIN during reset without a clock.

3. Sequence
===========

A search starts whenever PGOOD and AUTO are both high and no search has
ended since reset. It does not need an edge of PGOOD.

1. The best code is MATCH_PIN and the best sum is the saturated sum. The
   logic waits under MATCH_PIN for CLAMPING, with no time-out.
2. The codes are tried in the order MATCH_PIN, then MATCH_PIN + 1, + 2 and so
   on, wrapping from 7 to 0, so every code is tried once. A trial starts only
   while CLAMPING is high under the best code.
3. For each trial of a code:

   a. MATCH is set to the code and BLEED is asserted.
   b. Where CLAMPING does not fall within BLEED_MAX (4095) cycles, the code
      holds the clamp against the bleed. It gets a sum of zero and its
      remaining trials are skipped.
   c. Otherwise BLEED stays asserted for EXTRA cycles after the fall is seen
      and is then released. Cycles are counted from the release until
      CLAMPING rises, and added to the code's sum.
   d. A trial whose count reaches LIMIT (63) did not recover. The code's sum
      saturates and its trials end.
   e. As soon as the code's sum reaches the best sum, the code can no longer
      win. Its trials end and MATCH returns to the best code.
   f. Between trials, MATCH returns to the best code while the logic waits
      for CLAMPING.

4. A code whose sum is lower than the best sum by more than one count plus
   an eighth of the best sum becomes the best code.
5. After the last code MATCH is set to the best code and DONE rises. The
   code is held until reset or until AUTO falls.

4. Special cases
================

- A code whose current is below the load never recovers. Its first trial
  ends at LIMIT or at the best sum, and MATCH returns to the best code.
- PGOOD falling during a search releases BLEED, marks the code under trial
  as saturated and returns MATCH to the best code. The search resumes with
  the next code at step 1 once PGOOD is high again. After three such falls
  the search ends on the best code so far. A fall that a poor code causes
  late in its count can arrive after MATCH has returned to the best code,
  and is then charged to the next code, which is left untried. The bench
  meets this only with loads beyond the rated one (design note 7.4).
- Where CLAMPING never comes (input power too low for the clamp), the logic
  waits at step 1 under MATCH_PIN and never bleeds.
- AUTO falling releases BLEED, returns MATCH to MATCH_PIN and clears the
  search, DONE included. A search starts again when AUTO and PGOOD are both
  high.
- BGOOD falling resets every register.

5. Sizing
=========

On 1 nF a trial takes the store below the clamp's onset by
``(Ibleed - Iex) * (EXTRA + 2.5) / fclk / C``, at most 130 mV at 1 MHz, plus
the load's deficit while a poor code is tried. The early end in step 3e
bounds that time by the best sum, and MATCH_PIN is tried first so that the
best sum is set by a good code. A poor code at the rated 100 kOhm load
(deficit about 10 uA) over a best sum of 16 cycles costs another 160 mV, so
the store stays above PGOOD's fall of 0.95 V from a clamp level near 1.2 V.
BLEED is released within three cycles of PGOOD's fall. The dip and the
poor code's cost both scale as 1/fclk, so at 0.5 MHz they double and the
store can fall below PGOOD's fall on 1 nF at the rated load. The search is
characterised at 1 MHz only. On 1 uF the same
charge moves the store by 0.1 mV, and the bleed before the flag falls takes
a few hundred cycles. The counters are sized as follows: BLEED_MAX 12 bits,
the trial count 6 bits, the sum 8 bits.

6. Verification
===============

The RTL is run in ngspice through d_cosim (Icarus) around the envelope
model (``model/rivwake.va``) with its defaults, the model bench's fit at
tt, and its 20 uA bleed. ADC and DAC bridges have 5 ns edges, the clock
runs at 1 MHz and bias-good is released at 3 us. Every case starts the
store at 1.19 V. The bench computes each code's excess at the clamp level
(1.223 V) from the model's own equations and accepts every code within 25 %
of the best, or of the bleed where the best lies above it. Below 3 uA it
also accepts MATCH_PIN. It then checks that DONE is high and BLEED low at
the end of the run, and that PGOOD never falls in the cases without a load.

The cases are listed in the following table.

=========  =====  ================  ==========  =========  ==============================
Case       Store  Input             VOUT load   MATCH_PIN  Excess of codes 0 to 7 (uA)
=========  =====  ================  ==========  =========  ==============================
open_1n    1 nF   -10 dBm 2.45 GHz  none        0          7.4 9.9 11.9 12.8 12.5 11.2 9.3 7.1
open_1u    1 uF   -10 dBm 2.45 GHz  none        0          as open_1n
loaded_1n  1 nF   -10 dBm 2.45 GHz  100 kOhm    3          -4.7 -2.2 -0.2 0.7 0.4 -0.9 -2.8 -4.9
strong_1n  1 nF   -9 dBm 2.45 GHz   none        3          13.7 17.4 20.3 21.7 21.3 19.3 16.5 13.3
=========  =====  ================  ==========  =========  ==============================

In open_1n AUTO falls at 120 us, in the middle of the search, and rises
again at 140 us. In loaded_1n the rated load leaves less excess than the
working range, and five codes give less current than the load and never
recover. In strong_1n codes 3 and 4, and at the lower store level code 2,
hold the clamp against the bleed.

A reset test in Icarus (``benches/logic_reset.sv``) powers up with every
input unknown and no clock, then resets a running search 200 times with
the clock stopped and the asynchronous inputs unknown. It counts output
bits that are unknown and resets that leave MATCH off MATCH_PIN or BLEED
or DONE high.

The results of ``signoff sim signoff/rivwake.toml logic`` (RTL and model)
are given in the following table.

=========  ========  =============  ============  ==============  ===========
Case       Ended on  Accepted       DONE, BLEED   Lowest VSTORE   PGOOD falls
=========  ========  =============  ============  ==============  ===========
open_1n    2         1 to 5         high, low     1.135 V         none
open_1u    2         1 to 5         high, low     1.190 V         none
loaded_1n  3         3              high, low     1.028 V         none
strong_1n  3         1 to 6         high, low     1.172 V         none
=========  ========  =============  ============  ==============  ===========

The reset test gives no unknown output bit and no wrong reset value. From
MATCH_PIN 0, whose excess is 58 % of the best, both stores end on code 2,
whose excess lies 7 % below the best, inside the stated resolution.

7. Implementation
=================

The RTL is taken through the kit's stock OpenROAD flow to detailed routing
by ``benches/flow.tcl`` with ``flow/config.mk``, in ``build/flow``. The
flow's ``make lvs`` fails as installed and is not run. The flow repairs the
slow and fast corners together, and ``flow/timing.tcl`` then reads the
worst setup and hold slack of each corner from the routed design with its
extracted parasitics. The constraints are listed in the following table.

=======================  ==============================================
Constraint               Value
=======================  ==============================================
clock                    10 MHz, five times the fastest CLK
clock uncertainty        0.5 ns setup, 0.05 ns hold
input and output delay   20 % of the period
derate                   0.95 early, 1.05 late
repair margins           0.1 ns setup and hold
=======================  ==============================================

Synthesis gives 610 standard cells (8400 um2), and the routed block holds
9134 um2 of cells at 39 % utilisation. The results of ``signoff sim
signoff/rivwake.toml flow`` are given in the following table. The worst
slack at both corners is on hold.

=====================  ==========
Figure                 Value
=====================  ==========
route violations       0
slack, slow corner     0.384 ns
slack, fast corner     0.130 ns
setup slack, slow      58.7 ns
=====================  ==========
