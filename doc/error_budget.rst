Lobe-width error budget
=======================

Each lobe must be 500 to 700 ps wide at every corner, with the code that the search finds there.
The search keeps the largest code whose ring count is at or below the target, so a lobe ends at or
above the target width. The target (331 periods in 400 ns) was set from the model bench's runs of
the extracted core at typ (2026-12-21, 14:26 UTC), where a 585 ps output lobe falls at code 5.62
and a ring half period of 602.8 ps. Systematic terms add linearly and only the line-to-line
mismatch is random. Run I is the clean-clone ``.ci/run`` of release 0.4 (README, "Results"),
which simulates the extracted core; other runs are named where they are used. The table follows
the plan's (architecture, "Budgets").

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - Source
     - Bound
     - Basis
   * - trim step
     - 0 to +30 ps
     - One code step of the lobe where each corner's search ends, from the lobe fit of the range
       bench on the extracted core (trim range, "Range of release 0.4"): 20.7 ps at typ (code 5),
       5.9 ps at slow_cold, 4.5 ps at slow_hot and 33.1 ps at fast_hot (code 2), over the bound
       there (open, ``trim_range_margin``). In run I the searches end at codes 5, 20, 21 and 2.
   * - count quantisation
     - +/- 2 ps
     - One count in about 331 (0.30 %), 1.8 ps of a 600 ps lobe.
   * - ring against lone lobe over corners
     - +/- 20 ps
     - The positive lobe after the search less the ring's half period at the final code, both from
       the pulser bench in run I: -21.9 ps at typ, -37.5 ps at slow_cold, -36.8 ps at slow_hot and
       -0.5 ps at fast_hot, so -15.6 to +21.4 ps about typ, 1.4 ps over the bound at fast_hot
       (open, ``lobe_tracking``). At P the range bench keeps it within 18 ps of typ at all six
       corners; the rest is the H-bridge's share, which follows the corner (design notes, "Bridge
       widening against the ring"). The crossed corners have no search bench at the output.
   * - trigger edge rate, 0.1 to 2 ns
     - +/- 3 ps
     - The lobes of the three triggers of the pulser bench (two with 0.1 ns edges, one with 2 ns)
       lie within 0.6 ps of each other at typ, 2.2 ps at slow_cold, 1.0 ps at slow_hot and 0.5 ps
       at fast_hot, negative lobes included (run I).
   * - corner rows, linear sum
     - 560 to 640 ps
     - The lobes after the search in run I: 595.1 to 600.4 ps at typ, 568.7 to 576.8 ps at
       slow_cold, 567.3 to 572.3 ps at slow_hot and 611.3 to 617.1 ps at fast_hot, all within
       560 to 640 ps, although the step and tracking terms each exceed their bound at fast_hot.
   * - supply drift of 5 % within an awake period
     - +/- 20 ps after the wake rule
     - Not run on release 0.4's cells. On release 0.3's, at code 16 (``make drift``, 2026-12-20,
       23:05 UTC, schematic with the extracted wire loads), the worst slope was 11.4 ps per
       percent of VDD (slow_cold), so the wake rule of 1.7 % of VDD keeps the term within 20 ps
       there. Release 0.4's line keeps less of its delay outside the bias, so its slope must be
       measured again before the rule is changed.
   * - delay_line2 against delay_line1, 3 sigma
     - +/- 25 ps
     - Width of the negative lobe less the positive one over 30 fixed-seed mismatch samples at
       typ and code 5, on the extraction with every finger its own device (imbalance bench, run
       I): standard deviation 6.72 ps of the first doublet of each sample, so 20.2 ps at 3
       sigma, mean +6.2 ps, range -4.8 to +23.3 ps. Release 0.3 gave 10.9 ps at code 12 with half
       the starving current per unit. Only the negative lobe moves with it, because the search
       trims line 1.
   * - with drift and mismatch
     - 515 to 685 ps
     - 527 to 657 ps from the corner rows of run I with 20 ps of drift (release 0.3's rule) and
       20.2 ps of mismatch at 3 sigma on either side.

The mismatch term is the difference of the two lobes of one doublet, so it also holds the
systematic difference between the P and N paths of the glitch generator and the bridge.

The budget closes on run I's corner rows. Two of its terms are over their bounds at fast_hot
(the step by 3.1 ps and the tracking by 1.4 ps), and their excess shows in fast_hot's lobes
being the longest; both stay open in ``signoff/pending``, together with the supply drift, which
was not measured on release 0.4's cells.
