..  ==========================================================================
..  match_search.rst  Match-trim search logic of rivwake
..  ==========================================================================

==================================
rivwake match-trim search logic
==================================

1. Design
=========

The match code of the shunt bank is chosen at 27 C for each process corner
and tied on the MATCH[2:0] pins. The search logic (``rtl/match_search.sv``)
refines it in the field. After PGOOD first rises with AUTO high, it tries
every bank code in turn and keeps the one under which the store recovers
fastest from a fixed bleed. The logic sits in the PMIC's always-on domain,
is clocked by CLK from the PMIC's always-on oscillator (1 MHz nominal) and
is reset while bias-good (BGOOD) is low, so it has a power-on reset of its
own.

Each trial measures the rectifier's excess current at the clamp level. While
the clamp holds the store, MCL sinks the excess of the rectifier's current
over the load, ``Iex = Irect(code) - Iload``. The bleed input of the clamp
switches a fixed sink of about 50 uA at 1.2 V onto VSTORE. Once the clamping
flag has fallen, the bleed stays on for ``EXTRA`` more cycles and is then
released, so a fixed charge ``Q = Ibleed * EXTRA / fclk`` is taken beyond
the clamp's onset. The flag rises again when the store has recovered that
charge, so the count from the flag's fall to its rise is

    ``count = Q * fclk / Iex = Ibleed * EXTRA / Iex``

whatever the store capacitance. The code with the lowest count has the most
excess current. With EXTRA = 2, Ibleed = 50 uA and Iex = 10 uA the count is
10.

2. Pins
=======

The pins of the logic are listed in the following table.

==============  =========  ================================================
Pin             Direction  Function
==============  =========  ================================================
CLK             in         always-on clock, 1 MHz nominal
BGOOD           in         bias-good of the macro, low resets the logic
AUTO            in         enables the search, static in normal use
PGOOD           in         PGOOD of the macro, asynchronous
CLAMPING        in         clamping flag of the clamp, asynchronous
MATCH_PIN[2:0]  in         production code of the bank, static
MATCH[2:0]      out        code driven onto the bank
BLEED           out        bleed request to the clamp
DONE            out        high once the search has ended
==============  =========  ================================================

PGOOD and CLAMPING pass two flip-flops each before they are used. MATCH
equals MATCH_PIN while AUTO is low and while no search has run.

3. Sequence
===========

The search runs once after each release of reset, at the first rise of PGOOD
with AUTO high:

1. The best code starts as MATCH_PIN and the best count as the timeout
   ``LIMIT`` (63).
2. Codes 0 to 7 are tried in turn. For each code:

   a. MATCH is set to the code. The logic waits up to ``SETTLE_MAX`` (255)
      cycles for CLAMPING. Where it does not come, the code counts as not
      recovered.
   b. BLEED is asserted until CLAMPING falls, for at most ``BLEED_MAX``
      (1023) cycles, then held for EXTRA cycles and released.
   c. Cycles are counted from the flag's fall until it rises again,
      saturating at LIMIT. A count at LIMIT means the code did not recover.
      The count also stops as soon as it reaches the best count so far,
      because the code can no longer win, and MATCH returns to the best code.
   d. A count below the best count makes the code the new best.

3. MATCH is set to the best code and DONE rises. The code is held until
   reset or until AUTO falls.

4. Special cases
================

- Where CLAMPING does not fall within BLEED_MAX, the excess exceeds the
  bleed and every code is good enough. The search ends with the best code
  found so far.
- Where CLAMPING never comes (input power too low for the clamp to engage),
  every code times out in step 2a and the search ends on MATCH_PIN.
- AUTO falling at any time releases BLEED, returns MATCH to MATCH_PIN and
  clears the search. AUTO rising again while PGOOD is high starts a new
  search.
- PGOOD falling during a search (PD asserted, or a store that ran down)
  releases BLEED, restores the best code so far, and leaves the search to
  start again at the next PGOOD rise.
- BGOOD falling resets every register. MATCH then equals MATCH_PIN.

5. Sizing
=========

On 1 nF a trial takes the store down by the bleed's charge beyond the onset,
100 pC or 100 mV, plus the load's deficit while a poor code is tried. The
early stop in step 2c bounds that time by the best count so far. On 1 uF the
same charge moves the store by 0.1 mV, and the bleed before the flag falls
takes up to a few hundred cycles because the clamp first gives up its own
excess.
