Lobe-width error budget
=======================

Each lobe must be 500 to 700 ps wide at every corner, with the code that the search finds there.
The search keeps the largest code whose ring count is at or below the target, so a lobe ends at or
above the target width. The target (335 periods in 400 ns) was set from runs at typ and fast_hot
on the extracted core (design notes, "Search target on the extracted core"), where it gives 540
to 541 ps lobes at typ. Systematic terms add linearly and only the line-to-line mismatch is
random. Run D is the clean-clone ``.ci/run`` of the commit "Build only the GDS for the planted
layout fault, since the extraction step stops on its mismatch" (2026-12-20, 23:03 UTC), which
simulates the extracted core. Other runs are named where they are used.

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - Source
     - Bound
     - Basis
   * - trim step
     - 0 to +26 ps
     - One code step of the lobe. At typ the search ends at code 12, where one code moves the
       ring count from 334.7 to 338.9 and the lobe by about 7 ps (540.6 ps at code 12 in run D,
       512 ps at code 16 in the imbalance deck on the extracted core without mismatch). The
       bank's largest current step at the locked corners is 4.45 % (typ and fast_hot, code 0,
       ``benches/blocks/bias_bank.sp``, 2026-12-20), which bounds a step at fast_hot's code 0 to
       4.45 % of 588 ps.
   * - count quantisation
     - +/- 2 ps
     - One count in about 335 (0.30 %).
   * - ring against lobe offset over corners
     - 0 to +47 ps, over its +/- 25 ps bound
     - Trimmed to the same target, the lobes are 540.4 to 541.0 ps at typ (code 12) and 583.5 to
       588.2 ps at fast_hot (code 0) in run D. The ring's loop holds the select of delay_line1 and
       the lobe does not, and the select's delay changes with the corner (design notes, "Lobe
       against ring"). The slow corners end at code 31 and so do not measure the offset. On
       the range bench (schematic, six corners, ``doc/trim_range.rst``) the lobe less half the
       ring period is -133 ps at typ and -76 to -228 ps over the corners. Open.
   * - bias shift between ring and pulse
     - +/- 6 ps
     - VBN and VBP move by 0.42 to 0.81 % and 0.56 to 0.88 % during one pulse over the corners,
       from ``benches/blocks/delay_line.sp`` in release 0.1; only the starved part of the lobe
       follows them. Not run again on the present cells. In run X3 of the crossed corners the
       shifts are 0.39 to 0.63 % and 0.51 to 0.73 % at code 0.
   * - trigger edge rate, 0.1 to 2 ns
     - +/- 3 ps
     - The line delay for a 2 ns trigger edge differs from that for a 0.1 ns edge by -0.18 to
       -0.54 ps over the crossed corners and slow_cold (run X3, ``benches/blocks/trig_buf.sp``).
       In run D the lobes of the three triggers (two with 0.1 ns edges, one with 2 ns) lie within
       0.5 ps of each other at typ and 1.6 ps at slow_cold.
   * - supply drift of 5 % within an awake period
     - +/- 20 ps after the wake rule below
     - Lobes at code 16 with VDD stepped by 5 % inside the supply range, from the imbalance deck
       without mismatch on the schematic with the extracted wire loads (``make drift``,
       2026-12-20, 23:05 UTC): typ 603.6, 574.3 and 552.3 ps at 1.14, 1.2 and 1.26 V; slow_cold
       764.3 and 707.5 ps and slow_hot 761.0 and 708.9 ps at 1.08 and 1.134 V; fast_hot 481.6
       and 471.0 ps at 1.254 and 1.32 V (positive lobe). The worst slope is 11.4 ps per percent
       (slow_cold), so the wake rule narrows to 1.7 % of VDD, which keeps the term within 20 ps.
   * - corner rows, linear sum
     - does not close
     - The offset term alone exceeds its bound.
   * - delay_line2 against delay_line1, 3 sigma
     - +/- 33 ps at 3 sigma
     - Width of the negative lobe less the positive one over 30 fixed-seed mismatch samples at
       typ and code 12, on the extraction with every finger its own device (imbalance bench,
       2026-12-21, 09:35 UTC): standard deviation 10.9 ps, range -26.7 to +27.9 ps. The merged
       extraction gave 15.8 ps and the schematic 9.6 ps (design notes, "Line mismatch on the
       merged extraction"). Only the negative lobe moves with it, because the search trims
       line 1.

The mismatch term is the difference of the two lobes of one doublet, so it also holds the
systematic difference between the P and N paths of the glitch generator and the bridge.

The budget does not close. The lobes of run D lie within the specification's 500 to 700 ps at
every corner (540 to 541 ps at typ, 624 to 630 ps at slow_cold, 634 to 639 ps at slow_hot and
583 to 588 ps at fast_hot), but the ring-to-lobe offset and the line mismatch exceed their bounds,
both slow corners end the search at code 31, and fast_hot ends at code 0. All are open
(``signoff/pending``).
