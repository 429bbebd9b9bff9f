Lobe-width error budget
=======================

Each lobe must be 500 to 700 ps wide at every corner, with the code that the search finds there.
The search keeps the largest code whose ring count is at or below the target, so a lobe ends at or
above the target width, and the target count (301 periods in 400 ns) was set from typical runs so
that the lobe is 585 ps. Systematic terms add linearly and only the line-to-line mismatch is
random. Every figure below comes from schematic runs with estimated wire loads. A bound that no
run has measured yet is marked as an estimate.

.. list-table::
   :header-rows: 1
   :widths: 28 16 56

   * - Source
     - Bound
     - Basis
   * - trim step
     - 0 to +23 ps
     - One code step of the lobe near the typical answer (code 11 to 12: 587 to 564 ps, mean of
       both lobes), from the imbalance deck run at fixed codes 9 to 12 at typ. The largest
       current step of the bias bank is 4.40 % (slow_hot), from ``benches/blocks/bias_bank.sp``
       at all four corners.
   * - count quantisation
     - +/- 2 ps
     - One count in about 301 (0.33 %).
   * - ring against lobe offset over corners
     - +/- 40 ps, estimate
     - The select, the feedback inversion, the combining gates and the bridge scale with gate
       delay. Not yet measured at the corners, because the search does not converge at the slow
       corners (see ``signoff/pending``).
   * - bias shift between ring and pulse
     - +/- 6 ps
     - VBN and VBP move by 0.42 to 0.81 % and 0.56 to 0.88 % during one pulse over the corners,
       from ``benches/blocks/delay_line.sp``. Only the starved part of the lobe follows them.
   * - trigger edge rate, 0.1 to 2 ns
     - +/- 3 ps
     - Lobes of the first trigger (0.1 ns edge) against the second (2 ns edge) in the pulser
       bench: within 0.6 ps at typ, 2.6 ps at slow_cold and 1.4 ps at slow_hot (run A of the
       README). The trigger buffer squares both edges to 24 to 49 ps, and the 54 to 302 ps spread
       of its delay only moves the start of the doublet.
   * - supply and temperature within one awake period
     - +/- 24 ps, estimate
     - The datasheet asks for a new wake when VDD moves by more than 5 % or the temperature by
       more than 20 C. The bound is the plan's and has not been simulated.
   * - corner rows, linear sum
     - 510 to 683 ps
     - Sum of the terms above about 585 ps, two of them estimates.
   * - delay_line2 against delay_line1
     - +15 ps mean, +/- 50 ps at 3 sigma
     - Width of the negative lobe less the positive one over 30 fixed-seed mismatch samples at
       typ and code 16 (``signoff sim`` of the imbalance bench, schematic): mean 14.9 ps, standard
       deviation 16.7 ps, range -24.5 to 47.6 ps. This is about twice the plan's 27 ps, because
       the NMOS starvers are at the 4 um2 minimum. Only the negative lobe moves with it, because
       the search trims line 1.

The mismatch term is the difference of the two lobes of one doublet, so it also holds the
systematic difference between the P and N paths of the glitch generator and the bridge.

The measured lobes of run A lie at 574 to 576 ps at typ (code 12), 606 to 608 ps at slow_hot and
612 to 616 ps at slow_cold, where the search ran out of range at code 31. The linear sum with the
mismatch term spans 460 to 733 ps and so does not close inside 500 to 700 ps. The two estimated
terms (the ring-to-lobe offset and drift within an awake period) must be measured at the corners
before the budget can be closed, and the mismatch term calls for larger NMOS starvers.
