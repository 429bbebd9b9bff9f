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
     - EDGE_BOUND
     - EDGE_BASIS
   * - supply and temperature within one awake period
     - +/- 24 ps, estimate
     - The datasheet asks for a new wake when VDD moves by more than 5 % or the temperature by
       more than 20 C. The bound is the plan's and has not been simulated.
   * - corner rows, linear sum
     - LINEAR_SUM
     - 
   * - delay_line2 against delay_line1
     - MISMATCH_BOUND
     - MISMATCH_BASIS

The mismatch term is the difference of the two lobes of one doublet, so it also holds the
systematic difference between the P and N paths of the glitch generator and the bridge.
