Lobe-width error budget
=======================

Each lobe must be 500 to 700 ps wide at every corner, with the code that the search finds there.
The search keeps the largest code whose ring count is at or below the target, so a lobe ends at or
above the target width, and the target count (301 periods in 400 ns) was set from typical runs so
that the lobe is 585 ps. Systematic terms add linearly and only the line-to-line mismatch is
random. Every figure below comes from schematic runs with estimated wire loads, and each names
its run. Run C is the clean-clone ``.ci/run`` of the commit "Group the RING_EN pulses of one
search across the longer settling wait" (2026-12-20).

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - Source
     - Bound
     - Basis
   * - trim step
     - 0 to +23 ps
     - One code step of the lobe near the typical answer (code 11 to 12: 587 to 564 ps, mean of
       both lobes), from the imbalance deck at fixed codes 9 to 12 at typ (release 0.1). The
       largest current step of the bias bank is 4.40 % (slow_hot), from
       ``benches/blocks/bias_bank.sp`` at all four corners.
   * - count quantisation
     - +/- 2 ps
     - One count in about 301 (0.33 %).
   * - ring against lobe offset over corners
     - -12 to +55 ps, over its +/- 25 ps bound
     - Trimmed to the same count, the lobes are 573.0 to 577.5 ps at typ (code 11) and 638.1 to
       639.7 ps at fast_hot (code 1) in run C. The ring's loop holds the select of delay_line1 and the lobe does not, and the
       select's delay changes with the corner (design notes, "Lobe against ring"). The slow
       corners end at code 31 and so do not measure the offset. Open.
   * - bias shift between ring and pulse
     - +/- 6 ps
     - VBN and VBP move by 0.42 to 0.81 % and 0.56 to 0.88 % during one pulse over the corners,
       from ``benches/blocks/delay_line.sp`` (release 0.1). Only the starved part of the lobe
       follows them.
   * - trigger edge rate, 0.1 to 2 ns
     - +/- 3 ps
     - The line delay for a 2 ns trigger edge differs from that for a 0.1 ns edge by -0.35 ps at
       typ and -0.59 ps at slow_cold with the two-stage trigger buffer
       (``benches/blocks/trig_buf.sp``). In run C the lobes of the 2 ns trigger lie within
       0.1 ps of the first 0.1 ns trigger's at typ and fast_hot, 0.7 ps at slow_hot and 2.7 ps
       at slow_cold, where the two 0.1 ns triggers themselves differ by 0.6 ps.
   * - supply drift of 5 % within an awake period
     - -36 to +17 ps, over its +/- 20 ps bound at the slow corners
     - Lobes at code 16 with VDD stepped by 5 % inside the supply range, from the imbalance
       deck without mismatch run through ``signoff sim`` at each VDD on 2026-12-20 (the runs
       that ``make drift`` repeats):
       typ 548.2, 531.1 and 519.5 ps at 1.14, 1.2 and 1.26 V; slow_cold 686.2 and 654.3 ps and
       slow_hot 661.8 and 625.7 ps at 1.08 and 1.134 V; fast_hot 453.6 and 452.6 ps at 1.254 and
       1.32 V (positive lobe). The worst slope is 7.2 ps per percent (slow_hot), so the wake rule
       narrows to 2.5 % of VDD, which keeps the term within 18 ps.
   * - corner rows, linear sum
     - does not close
     - The offset term alone exceeds its bound.
   * - delay_line2 against delay_line1, 3 sigma
     - -5 ps mean, +/- 24 ps at 3 sigma
     - Width of the negative lobe less the positive one over 30 fixed-seed mismatch samples at
       typ and code 16, at trtol 1 (imbalance bench, run C): mean -5.0 ps, standard deviation
       7.9 ps, range -21.5 to +11.5 ps. Only the negative lobe moves with it, because the
       search trims line 1.

The mismatch term is the difference of the two lobes of one doublet, so it also holds the
systematic difference between the P and N paths of the glitch generator and the bridge. Release
0.1 read this term as +15 ps mean and 50 ps at 3 sigma at trtol 7, which was mostly numerical.

The budget does not close. The lobes of run C lie within the specification's 500 to 700 ps at
every corner (573 to 578 ps at typ, 587 to 601 ps at slow_cold, 581 to 595 ps at slow_hot and
638 to 640 ps at fast_hot), but the ring-to-lobe offset and the supply drift at the slow corners
exceed their bounds, and both slow corners end the search at code 31. A ring that replicates the
lobe's path removes the offset, and cutting the line's fixed delay brings the slow corners into
range. Both are open (``signoff/pending``).
