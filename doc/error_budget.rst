Lobe-width error budget
=======================

Each lobe must be 500 to 700 ps wide at every corner, with the code that the search finds there.
The search keeps the largest code whose ring count is at or below the target, so a lobe ends at or
above the width that the target gives. The model bench's fit at typ (2026-12-21, 23:44 UTC) puts
a 585 ps output lobe at 355.3 periods in 400 ns, but the slow corners reach only 349 to 358
periods at code 29, so the target is 345 periods, where typ's search in run L ends at code 6
with lobes of 603.6 to 604.6 ps (trim logic, "Target above the slow corners' reach"). Systematic
terms add linearly and only the line-to-line mismatch is random. Run L is the clean-clone
``.ci/run`` of release 0.5 (README, "Results"), which simulates the extracted core with 1 nH and
0.5 ohm on every supply pin; other runs are named where they are used. The table follows the
plan's (architecture, "Budgets").

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - Source
     - Bound
     - Basis
   * - trim step
     - 0 to +38 ps
     - One code of the lobe where each corner's search ends: 27.6 ps at typ (code 6), 6.5 ps at slow_cold (code 23), 5.6 ps at slow_hot (code 25) and 38.7 ps at fast_hot (code 2), from the model's fit to the extracted core at each corner (``make model``, 2026-12-22, 01:15 to 01:20 UTC). The ring's half period moves by 50.8 ps between codes 2 and 3 at fast_hot in run L. fast_hot's step is over
       the bound, because it ends at 8 units of the widened bank (open, ``lobe_window``).
   * - count quantisation
     - +/- 2 ps
     - One count in about 345 (0.29 %), 1.7 ps of a 600 ps lobe.
   * - ring against lone lobe over corners
     - +/- 20 ps
     - The positive lobe after the search less the ring's half period at the final code, from
       the pulser bench in run L: +15.3 ps at typ, -5.8 ps at slow_cold, +6.4 ps at slow_hot and +38.1 ps at fast_hot, so -21.1 to +22.8 ps about typ (open, ``lobe_tracking``).
   * - trigger edge rate, 0.1 to 2 ns
     - +/- 3 ps
     - The lobes of the three triggers of the pulser bench (two with 0.1 ns edges, one with 2 ns)
       lie within 1.1 ps at typ, 3.0 ps at slow_cold, 1.4 ps at slow_hot and 0.7 ps at fast_hot of each other, negative lobes included (run L).
   * - corner rows, linear sum
     - 560 to 650 ps
     - The lobes after the search in run L: 603.6 to 604.6 ps at typ, 572.7 to 575.8 ps at slow_cold, 584.2 to 585.6 ps at slow_hot and 665.9 to 666.8 ps at fast_hot, so fast_hot lies 16.8 ps above the window (open, ``lobe_window``). With the target of 347 periods the pulser at the crossed corners gave 614.9 to 616.4 ps at fast_low (code 3) and 606.5 to 610.1 ps at slow_high (code 9), ``make pulser_crossed``, 2026-12-22, 00:41 to 01:12 UTC, commit a2f58de.
   * - supply drift of 5 % within an awake period
     - +/- 20 ps after the wake rule
     - ``make drift`` at code 6 (2026-12-22, 00:41 to 00:54 UTC, extracted core, supply network)
       gives 3.1 ps per percent of VDD at typ, 7.3 at slow_cold, 6.9 at slow_hot and 0.4 at
       fast_hot, so a wake rule of 2.7 % of VDD keeps the term within 20 ps. Code 6 is typ's
       code; the slow corners end near code 24, where less of the lobe follows the bias, so their
       slope there is smaller than at code 6.
   * - delay_line2 against delay_line1, 3 sigma
     - +/- 25 ps
     - Width of the negative lobe less the positive one over 30 fixed-seed mismatch samples at
       typ and code 6, on the extraction with every finger its own device (imbalance bench, run
       K): standard deviation 8.31 ps of the first doublet of each sample, so 24.9 ps at 3
       sigma, mean +1.25 ps, range -12.1 to +19.2 ps.
   * - with drift and mismatch
     - 515 to 695 ps
     - 527.8 to 711.7 ps from the corner rows of run L with 20 ps of drift and 24.9 ps of mismatch at 3 sigma on either side; fast_hot's upper end is over the bound, by the same excess as its corner row

The mismatch term is the difference of the two lobes of one doublet, so it also holds the
systematic difference between the P and N paths of the glitch generator and the bridge. The
bank's own mismatch moves both lobes of a die together, and the search takes it out while the
die's need lies inside the codes (trim range, "Range of release 0.5"); a die 3 sigma strong at
fast_hot still ends a code lower, at about 666 ps.
