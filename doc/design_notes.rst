Design notes
============

Each design failure met while building the circuits, with its cause and the fix. Figures are from
schematic runs of the block benches in ``benches/blocks`` unless a note says otherwise.

Bias bank
---------

Level shift under the reference switch
   A diode stacked under the NMOS switch in the IREF path left the switch no gate drive at
   1.08 V, so the pin rose to 1.07 V and the bench mirror stopped. Fix: nothing is stacked under
   the switch, and the pin runs at 0.25 to 0.43 V over the corners. This is below the 0.5 V that
   the pin table gives, and the bench mirror has headroom at that level.

Leg current follows VBP
   Even at L = 4 um the mirror legs' current followed their drain (VBP), so the IREF ratio moved
   by +12 % at fast_hot. Fix: a cascode in each leg, gated from VBN.

Decoupling at power-down
   Decoupling devices tied to their own reference rail saw the full supply at power-down and drew
   318 nA at fast_hot. Returning their plates through the power-down inverters left them useless
   against the 100 ps kicks of a pulse, and the bias moved 1.9 to 2.2 % per pulse. Fix: the
   decoupling sits on the opposite rail, with the device type that turns off at power-down.

Pin switch leakage
   A 1u/0.5u pin switch leaked 13 nA into IREF at fast_hot. Fix: 0.5u/1u, 7 nA.

Settling after large code steps
   In the pulser bench at typ the ring counted 289.4 periods at code 8 right after the code 16
   trial, but 284.5 at the same code right after code 7, so the two-cycle wait of release 0.1 did
   not settle the bias after the large steps of the first trials. The settling bench
   (``benches/blocks/settle.sp``) steps CODE through kit buffers and takes the time until the
   starving current stays within 0.1 of one code step. A 16 to 8 step took 10.1 cycles at typ
   and 11.1 at slow_hot, the slowest corner (8.9 at slow_cold), and 7 to 8 took at most 4.6.
   Fix: a settling wait of 13 clock cycles (SETTLE_CYCLES), in a timer wide enough for the wake
   wait and the settling wait together. With the reference mirrored 40 times into the starvers
   the 16 to 8 step takes 12.3 cycles at slow_hot and 12.0 at the crossed corner fast_low
   (``signoff sim benches/blocks/blocks.toml settle``, 2026-12-20, 20:38 UTC and run X3 of the
   crossed corners), still inside the 13-cycle wait.

Bank placed on the corners' need
   The plan moves the fixed leg from 24 to about 14 units, so that each corner's need falls
   between F0 + 2 and F0 + 29, and drops the 4.5 % step rule. Five banks were run on the bias
   bank, settling and range benches (2026-12-21, 10:45 to 11:45 UTC, schematic, not drawn).

   .. list-table::
      :header-rows: 1

      * - Bank
        - Change
        - Result
      * - fixed leg alone
        - fixed leg 14 units (4.2u, 14 fingers)
        - monotonic at all six corners, code 31 over code 0 3.30 to 3.59, but the 16 to 8 step
          settles in 16.2 cycles at fast_hot, because the bias node's current fell
      * - cascoded reference diode
        - a cascode over the reference diode, gated from VBN
        - range barely moved (3.48 to 3.40), and power-down rose from 148 to 196 nA at fast_hot
          through the cascode's gate with VBN at VDD
      * - 20-times mirror by density
        - legs and reference at twice the current density, 20-times mirror
        - 8.9 cycles, but the current rose 29 % at code 0, and a corrected reference moved the
          gain with the corner (+9 % at fast_hot, -25 % at slow_cold)
      * - 20-times mirror at twice the current (best)
        - each unit two 0.3u/4u leg fingers (fixed leg 28 fingers), one cascode finger a unit,
          diodes 0.8u and 0.4u in two fingers, reference switches 8u/1u and 1u/0.13u
        - monotonic with steps of 2.28 to 8.40 %, code 31 over code 0 3.32 to 3.66, code 0 at
          11.9 to 13.5 units, 16 to 8 settling 8.2 cycles at fast_hot and 8 to 4 8.2 cycles at
          fast_low (reference 4.5 uA), power-down 129 nA at fast_hot against 157 nA today

   With the best bank and today's line a 585 ps lobe needs code 16 at typ, 11 at fast_hot and 38
   at slow_hot, so slow_hot still misses until the line is faster. For the needs of the faster
   line in the plan the codes would be about 5 (fast_low) to 24 (slow_cold), with a lobe step of
   7 to 24 ps. Its static current at code 16 is 17.0 uA at typ against 13.2 uA today, about
   4.6 uW more. Today's bank needs 13.5 cycles after the 16 to 8 step at fast_hot with the
   reference at 4.5 uA, more than the 13-cycle wait. The wake time, the bias shift while the ring
   runs, mismatch and the pulser were not run on the changed bank. Open (``trim_range_margin``,
   ``settle_wait``).

Bank mismatch against the trim range
   The starvers of both lines are mirrored 40 times from single diodes, 0.2u/0.5u in the NMOS
   reference (12.3 mV threshold sigma and 2 % width sigma) and 0.4u/0.5u in the PMOS reference
   and its copy (4.9 mV each). Both lines share VBN and VBP, so this mismatch moves every lobe
   of a die together, and the search takes it out only while the die's need stays within the
   codes. On the bank spread bench (30 samples at each corner, at the codes where release 0.4's
   searches end, 2026-12-21, 21:35 UTC) the NMOS starving current over the pin current spread by
   5.4 % (slow_hot) to 9.8 % (slow_high) and the PMOS current by 1.7 to 3.1 %, or 3.3 to 5.6 %
   combined. A fast_hot die 3 sigma strong then needs 11.98 units, below the 14 units of code 2
   (trim range, "Bank mismatch"). Each route was costed before it was run:

   .. list-table::
      :header-rows: 1

      * - Route
        - Cost
        - Result
      * - lower mirror ratio, diodes k times wider
        - each diode branch carries 4.0 uA where typ ends, so k = 9 on both diodes, which brings
          the NMOS diode's threshold sigma to 4 mV, adds 64 uA (77 uW). Within the 7 uW that the
          power budget leaves, k is at most 2.4 on the NMOS branch alone, for about 6 % NMOS
          sigma. Diode fingers of the starver's own 1u/0.5u in parallel are this route at a ratio
          of 8 (k = 5), 32 uA (38 uW) more
        - not run, over the power budget
      * - single longer NMOS diode, 0.6u/1.5u (9 times the area)
        - no bank current, no settling change
        - NMOS sigma 3.3 to 6.9 %, combined 2.5 to 5.3 %, but at the same code the NMOS current
          moved by -8 % (fast_hot), -31 % (typ), -48 % (slow_cold) and -54 % (slow_high), which
          widens the corners' spread of need by far more than the mismatch gains
      * - the same with the PMOS diodes at 0.8u/1u
        - as above
        - combined 1.8 to 3.8 %, with the same NMOS shifts
      * - each diode five segments in series of the starver's 1u/0.5u finger (two fingers a
          segment in the PMOS), 25 times the gate area at the same mirror of 40 (built)
        - no bank current, 12 more MOS instances, 25 fF more on VBN and 100 fF on VBP
        - NMOS sigma 1.3 to 2.7 %, PMOS 0.8 to 1.7 %, combined 0.9 to 2.0 %. At the same code the
          NMOS current rose by 36 % at the fast corners and 14 % at typ and fell by 10 to 11 % at
          the cold slow corners, and the PMOS current rose by 7 to 14 %, so both kinds of starver
          now carry the same current within 7 % at every corner, where release 0.4's NMOS
          carried 0.88 to 1.25 times the PMOS current
      * - diode and starvers lengthened together
        - changes the drawn core
        - not needed

   The variants ran on the bank spread bench at the codes above (2026-12-21, 21:36 to 21:38 UTC).
   A segment that is the starver's own finger carries the starver's narrow-width and
   short-channel behaviour, which a single narrow or long diode does not, and a series stack
   averages the segments' thresholds like one device of their total area.

Fixed leg and unit on the stacked diodes
   With the stacked diodes the fast corners need less of the bank (fast_hot about 11.4 units
   against 14.25) and the slow corners as much as before or less (slow_cold 33.5 to 34.1 units
   against 34.0), so the needs spread 3.0 times where they spread 2.45 times in release 0.4.
   With a combined sigma of 0.9 to 1.9 % the needs at +/- 3 sigma then span 10.8 (fast_hot) to
   35.5 units (slow_cold), a ratio of 3.3, which a fixed leg of 12 units (41/14 = 2.93) cannot
   hold and one of 8 units (37/10 = 3.7) holds with 0.8 units to spare at the bottom and 1.5 at
   the top. The fixed leg is therefore 8 units (16 leg fingers, 8 cascode fingers), and the unit
   stays two 0.3u/4u leg fingers with the reference at 41 fingers. The needs and the codes where
   the searches end are given in trim range, "Range with stacked diodes".

Unit widened after the glitch generator's change
   With the glitch generator's PMOS at minimum length and the supply network in the benches, a
   lobe at a given current grew by about 30 ps against the line, so every corner needs more of
   the bank. On the 8-unit fixed leg with the reference at 41 fingers, the pulser ended its
   searches at code 31 at slow_cold and slow_hot, with 344.2 and 343.1 periods against the
   typical fit's 355 (pulser bench at the four locked corners, 2026-12-21, 23:40 UTC, extracted
   core). Fix: the reference has 30 fingers, so a unit carries 1.37 times the current, and the
   fixed leg is 6 units (12 leg fingers, 6 cascode fingers), so codes 2 to 29 span 8 to 35 units.
   The range bench at the six corners (2026-12-22, 00:06 UTC) then puts a 585 ps lobe at P at
   9.09 units (fast_hot), 9.65 (fast_low), 12.27 (typ), 14.85 (slow_high), 28.52 (slow_cold)
   and 29.86 (slow_hot). The ring's count flattens at the top of the slow corners' range, 349.2
   periods at code 29 at slow_hot, so the target also moved (trim logic, "Target above the slow
   corners' reach"). On this bank, with the reference at 4.5 uA, the settling bench's slowest
   code step takes 9.17 CLK cycles (8 to 4, slow_hot) and its slowest wake 11.74 cycles (code 4,
   slow_hot), against the settling wait of 13 cycles and the wake wait of 37 (fast_hot, fast_low
   and slow_hot, 2026-12-22, 01:23 UTC), so both waits stay.

Pin switch at minimum length
   The 0.5u/1u pin switch leaked 7.0 nA into IREF at fast_hot against the 3 nA that the
   power-down budget gives the pin. At 0.13 um a 0.3u switch leaked little but passed only
   3.64 uA of the 4.5 uA reference at slow_cold, because its gate drive there is about 0.65 V.
   On the bias bank bench (2026-12-21, 21:41 to 21:42 UTC) 0.6u, 0.8u and 1u gave 1.05, 1.45 and
   1.88 nA open at fast_hot, and 0.8u holds the pin at 0.43 V at slow_cold with 4.53 uA through
   it. Fix: 0.8u/0.13u.

MIM decoupling
   The ten MOS capacitors became two kit MIM capacitors. With 1.0 pF on VBN and 1.5 pF on VBP the
   8 to 4 step took 12.2 cycles at slow_hot and the wake at code 4 took 16.7 cycles (settling
   bench, 2026-12-21, 21:58 UTC), against 8.9 and 11.0 cycles with the MOS capacitors, whose
   NMOS devices on VBP sit only weakly inverted at the slow corners. With 1.0 pF on each the same
   steps take 9.8 and 13.2 cycles (22:00 to 22:04 UTC), and every lowest-current step settles
   within 9.9 of the 13 cycles at the five corners run. Fix: 1.0 pF on each bias, 666 um2 apiece.

VBP capacitor on VDD
   With VBN's capacitor on VSS and VBP's on VDD, the rails of the starvers' sources, the pulser
   bench stopped at slow_cold with too small a time step 62 ns into its supply ramp
   (2026-12-21, 22:48 UTC). VDD stood at about 0.33 V there, below the clamps' threshold, so the
   capacitor most likely carried VBP up with VDD. Fix: both capacitors on VSS, as the MOS
   capacitor on VBP was. With a fixed supply the two are the same to every other bench.

Delay line
----------

Starvers at the output
   Starving devices placed next to the output put their channel charge (4 to 8 um2 of gate) on
   the switching node, about 1.5 ns a stage. Fix: starving devices at the rails.

Charge sharing from the starver drains
   The rail-side starver drains dump their charge onto the output at every edge, a step that
   ignores the bias. The delay range shrank to 1.36 to 1.55 against 2.3 in current, and the wider
   PMOS junction made PMOS edges faster. Fix: a node capacitance that is large against the
   starver drains, and equal NMOS and PMOS starver widths.

Starved stage into starved stage
   A starved stage that drives the next starved stage switches at the device threshold, so the
   delay followed Vth over current and slow_cold was 1.3 times typical. Fix: a plain inverter
   pair between the stages, so every edge takes one NMOS and one PMOS ramp to the same threshold
   and rise and fall stay within 2 %.

Output driver skew
   The PMOS to NMOS ratio of the sharpening driver sets a fixed rise/fall skew, which reached
   2.4 % at the slow corners, and 3u/3u overcorrected it. Fix: 3u NMOS and 4u PMOS.

Tuning range against the corners
   The inverter pairs and the input select add about 290 ps to each half ring period at typical
   that does not scale with the bias, and it grows to about 430 ps at slow_cold. At code 31 the
   ring then counts only about 255 to 261 periods at the slow corners against a target of 301,
   so the search runs out of range there. Open (``signoff/pending``).

Lobe against ring
   The ring's half period holds the select of delay_line1 and the lobe does not, so trimmed to
   the same count the lobes were 574 to 576 ps at typ and 643 to 646 ps at fast_hot. A redesign
   ended each lobe on its line output taken through a replica of the ring's feedback select, so
   that a lobe spans select and line exactly as one half period does, with a pair of inverters
   ahead of line 2 to keep the gap between the lobes positive (35 to 131 ps at the output). The
   lobe then sat 68 ps above the half period at typ and fast_hot alike, and within 28 ps over
   the four locked corners at a common target (387 periods). It did not land, because the fit
   of each corner's half period to a fixed part and a part that scales with the bank current
   (codes 2 and 29, current ratio 2.10) leaves the fixed part at 198 ps (fast_hot), 284 ps
   (typ), 461 ps (slow_cold) and 510 ps (slow_hot) against a target half period of 516 ps. The
   slowest half period at code 29 (about 690 ps, slow_cold) is longer than the fastest at code 2
   (562 ps, fast_hot), so no bank of this kind covers both. With the lobe tracking the ring, the
   slow corners then end at code 31 with lobes near 755 ps, while the present design keeps them
   at 606 to 616 ps there. The starved part itself scales well (1.15 times typ at slow_cold);
   the fixed delay must roughly halve at the slow corners. Open.

Tuning range, starved select
   A half ring period has a part that follows the bias, the two starved ramps, and a fixed part
   made of the plain gates and of the time each threshold inverter needs to move its load once
   the ramp has passed its trip point. The starved part is almost the same at slow_hot and
   fast_hot, because both corners have the same supply over reference current (1.08 V at 4.5 uA
   and 1.32 V at 5.5 uA). The fixed part is 2.6 times larger at slow_hot (510 against 198 ps),
   because at 1.08 V the ss devices of a plain inverter have little overdrive at its trip point.
   A common ring target needs the half period at code 29 at the slow corners to be no longer
   than at code 2 at fast_hot. With a current range of 2.1 and a 517 ps target this allows about
   170 ps between the fixed parts of slow_hot and fast_hot, and slow_cold allows less. A third
   attempt ran the select on the starvers, so that it became the first starved stage, and drove
   the line output from the second threshold inverter, which takes two gates out of the half
   period. With larger threshold inverters the difference came to about 240 ps. With fast_hot
   near the target at code 2 (393 periods), slow_cold and slow_hot then counted 314 and 324
   periods at code 29 against 387. The starved select also broke symmetry (rise and fall up to
   5 % apart at fast_hot and fast_low, because its stack nodes share charge with the starved
   node differently on the two sides), and the lobe stopped tracking the ring (50 ps between
   code 2 and code 29, because the lobe starts through the select's trigger transistors and the
   ring runs through its feedback transistors). Threshold inverters as the only node capacitance
   made rise and fall differ by 8 %, because of their 2:1 gate areas. The range cannot be closed
   with plain gates in the half period at 1.08 V. It needs a bias current that rises at the slow
   corners, or a trim target that is not common to all corners. Open.

Tuning range on the extracted core
   With the core drawn, the pulser on its extraction counted 135 periods at code 31 at slow_cold
   and gave 864 to 881 ps lobes there, because the taps, B, C and the inner nets carried several
   times their estimated wiring (layout notes, "Wiring against the estimates"). Besides the
   shorter routes, the select's and-or-invert is three times wider, the line's output inverter
   (6u/8u) and the inverter that drives the second stage (3u/6u) are wider, and the bias bank's
   reference is mirrored 40 times into the starvers instead of 26.7 times. On the extracted core
   the slow corners then count 267.8 (slow_cold) and 267.4 (slow_hot) periods at code 31 (run D), and
   their lobes are 624 to 639 ps. This third attempt does not close the range either, because
   typ and fast_hot count about ten codes apart at the same code, so a target that keeps
   fast_hot off code 0 is far above what the slow corners reach. Open.

Search target on the extracted core
   Typical lands at code 5 with 611 to 615 ps lobes for a target of 301, but fast_hot then counts
   above the target at code 0. Targets of 335 and 345 were run at typ and fast_hot on the merged
   extraction (2026-12-20, 22:08 UTC): 335 ends typ at code 12 with 540 to 541 ps lobes and
   fast_hot at code 0 with a trim error of 0.40, and 345 ends typ at code 14 with 525 to 526 ps
   and fast_hot at code 1 with 0.60. The target is 335, which keeps 40 ps to the lower lobe limit
   at typ. Neither keeps two codes to spare at fast_hot, which counts 331.6, 340.1 and 348.5
   periods at codes 0, 1 and 2 (run D) (``signoff/pending``, ``trim_range_margin``).

Wider drivers against power-down leakage
   The wider select, output and inner inverters raised the power-down current at fast_hot from
   619.8 nA (run C) to 733.8 nA (run D). The kit cells that stand for the logic's outputs draw
   74.5 nA of it (the powerdown deck run without the pulser, 2026-12-20), so the analog blocks
   draw 659 nA against the 600 nA that leaves room for logic_power. Open.

Ring faster than a lone pulse
   While the ring runs, VBN sits 4.6 mV higher and VBP 3.2 mV lower than before a trigger
   (fast_hot, code 2), so a lone pulse runs its line 31 ps slower than a ring half period there,
   against 10 ps at typ code 16. This exceeds the 6 ps of the budget's bias-shift row. Open.

Three-input NAND lobe ran long
   With the lobe formed as a three-input NAND of the leading tap, the trailing replica and
   TX_EN, a 1.2 um trailing pull-up made the lobe 60 ps long, and P and N overlapped by 60 ps,
   because the trailing NMOS turns off late while the stack holds the node. A 3.8 um pull-up and
   a 3.6 um stack brought the width error to -8 to +5 ps over the six corners.

Small first-stage switches
   Shrinking the first starved stage's switches to 1u/2u to unload the select made the stage
   wait on the select's edge (1.4 times typ at slow_cold). They stay at 2u/4u.

Wide NMOS starvers for matching
   16u/0.5u NMOS starvers doubled the drain charge shared onto the starved node, and the count
   range fell to 1.33 at typ. 8u/1u starvers, with the reference at 0.3u/1u, keep the drain area
   and double the gate area. In the redesign they gave a 3-sigma lobe difference of 20.6 ps over
   30 samples at typ and code 22, but 29.5 ps at code 2 (742 ps lobes), so the mismatch must be
   judged at the operating code.

Mismatch on the extracted core
   Over 30 fixed-seed samples at typ and code 16 the negative lobe less the positive one has a
   standard deviation of 15.6 ps on the merged extraction (range -19.7 to +36.7 ps), 11.6 ps on
   the unmerged extraction and 9.6 ps on the schematic (2026-12-20, 22:10 to 22:32 UTC), against
   the 8.3 ps that a 25 ps bound at 3 sigma allows. The two extractions assign the random draws
   to their devices in a different order, and 30 samples know a spread only to about 13 %, so
   part of the difference between them can be sampling.
   The worst area imbalance is 3.65 %, against the 10 % limit. Open (``line_mismatch``).

Line mismatch on the merged extraction
   ``layout/merge.py`` folds the fingers of each device into one instance with m, and the kit
   draws the width and length mismatch once an instance, so the merged extraction overstated the
   lobe difference. Fix: ``make layout`` also writes ``build/layout/core_fingers.spice``, the same
   extraction with every finger its own device, and the imbalance testbench instantiates it
   beside the trigger buffer and the bias bank, with the transmitter's estimated wire loads. The
   long benches keep the merged netlist, because they draw no mismatch. Over 30 fixed-seed
   samples at typ and code 12 the lobe difference has these standard deviations (2026-12-21):

   .. list-table::
      :header-rows: 1

      * - Netlist
        - Sigma, ps
        - 3 sigma, ps
        - Worst area imbalance, %
        - Gap P to N, ps
      * - every finger its own device (the bench's, 09:35 UTC)
        - 10.9
        - 32.6
        - 2.94
        - 180.7 to 199.6
      * - delay lines unmerged, the rest merged (08:47 UTC)
        - 13.9
        - 41.8
        - 3.78
        - 183.9 to 201.4
      * - merged (08:53 UTC)
        - 15.8
        - 47.5
        - 3.58
        - 185.0 to 199.9
      * - schematic with estimated wire loads (09:05 UTC)
        - 9.6
        - 28.8
        - 2.99
        - 169.4 to 190.6

   With only the lines unmerged the merged H-bridge fingers still shared their draws, and a run
   with the lines and the bridge unmerged gave 7.7 ps, so every finger is kept apart. The
   netlists do not assign the random draws to devices in the same order, and 30 samples know a
   sigma only to about 13 %. The 32.6 ps at 3 sigma is still over the 25 ps that the starvers
   are sized for. Open (``line_mismatch``). Under ``--schematic`` the deck keeps its include of
   the extraction, so the schematic figure came from a copy of the deck that instantiates the
   core.

Faster line for the trim range
   The plan bounds the part F of the rising delay that does not follow the bias to 300 ps at the
   slow corners and 110 ps at fast_hot and fast_low. Six line variants were run on a short copy
   of the range bench (codes 2 and 29, 85 ns transients, the same lone trigger as the full deck,
   so F is exact) and the best on the full deck (2026-12-21, 10:00 to 10:55 UTC, schematic, not
   drawn). Today's line gives F of 434 ps at slow_cold and 163 ps at fast_hot.

   .. list-table::
      :header-rows: 1

      * - Variant
        - Change
        - Result
      * - feedback capacitors
        - 10 fF from each starved node to the output of its threshold pair
        - F 485 ps at slow_cold, 175 ps at fast_hot, because the kick came two gates after the
          trip and the added capacitance slowed the ramp
      * - four inversions
        - one inverter between the stages and the output driven from the second starved node
        - F 305 and 93 ps, but each edge took two ramps of one device type, so the ring's rise
          and fall were 165 ps apart at fast_hot code 2
      * - Schmitt thresholds
        - six-transistor Schmitt triggers as threshold gates
        - F 586 ps at slow_cold, because the stacked inputs are too weak at 1.08 V with ss
          devices
      * - wider threshold gates (three steps)
        - threshold inverters 4u/8u to 5u/10u, MOS capacitors removed, stage switches 4u/8u
        - F 300 ps at slow_cold, 333 ps at slow_hot and 172 ps at fast_low
      * - wide switches (best)
        - stage switches 6u/12u in both stages, threshold inverters 5u/10u as the node
          capacitance, inner driver 9u/18u, output 9u/12u
        - F 284 ps (slow_cold), 317 ps (slow_hot), 166 ps (typ), 159 ps (fast_low) and 91 ps
          (fast_hot); slow_hot and fast_low still miss

   With the wide switches a 585 ps lobe needs 32.3 (fast_low) to 47.8 units (slow_cold), codes 8
   to 24 of today's bank, and a code step moves the lobe by 8 to 15 ps. The rising delay less half
   the ring period still misses its +/- 6 ps (+46 ps at fast_hot, -78 ps at slow_hot against typ),
   and most of that is the select, which the wider switches load with about 12 um more gate
   (19 ps more at slow_cold). At the slow corners about 200 ps stays in the four plain gates,
   because at 1.08 V with ss devices a mid-supply inverter needs its input well past the trip
   point before its output moves. The switch and gate width per line grows from 47 to 114 um, so
   power-down leakage and matching must be run again before this line is drawn. A single starved
   stage with one output pair was not built, because it inverts with today's select, and a
   non-inverting version gives each edge one ramp type as the four-inversion variant did. Open
   (``line_fixed_delay``).

Select and lobe tracking
   The plan holds the lobe less half the ring period within +/- 20 ps of its typical value. On
   today's cells it runs from -79 ps (fast_hot) to -223 ps (slow_hot) on the range bench, because
   the ring runs through the select's feedback branch and the lobe starts after the select. Four
   arrangements were run on a short copy of the range bench (codes 2 and 29, 160 ns of ring) and
   the best on the full deck (2026-12-21, 09:38 to 11:07 UTC, schematic, not drawn). Figures are
   the lobe less half ring at codes 2 and 29.

   .. list-table::
      :header-rows: 1

      * - Arrangement
        - fast_hot, ps
        - slow_hot, ps
        - Cause
      * - today's and-or-invert select
        - -77.3 / -92.9
        - -219.5 / -223.1
        - the ring's select takes 80 to 84 ps at fast_hot and 177 ps at slow_hot
      * - fast ring path: two clocked inverters with the data devices at TAP and the enables at
          the rails
        - -34.4 / not run
        - -129.7 / -122.0
        - the select drops to 48 and 100 ps but still spreads by 50 ps, and the glitch
          generator's width error spreads by another 39 ps
      * - lobe started ahead of the select: each lobe's NAND a copy of its line's armed NAND,
          enabled by the arm latch, with a two-inverter gap stage ahead of delay_line2
        - +48.6 / +32.4
        - +64.8 / +71.0
        - the armed NAND's edge into the select was slower than FB's
      * - the same with the armed NANDs at 3.2 um
        - +47.5 / +31.0
        - +61.6 / +66.6
        - the line's share is flat (22.6 and 21.7 ps), and the NOR's weak pull-down now
          spreads by 25 to 40 ps
      * - the same with the NOR pull-down at 4 um (best)
        - +12.5 / -2.1
        - -3.9 / +1.9
        - within 13.4 ps of typ (-0.8 / -1.5) at all six corners

   In the best arrangement the lobe spans the armed NAND, the select and the line, as a half
   period spans the feedback branch, the select and the line. The gap from P falling to N rising
   is 104 ps at fast_hot, 146.7 at fast_low, 137.6 at slow_high and 231.6 at slow_hot. Only
   fast_hot at code 2 misses the line's share of +/- 12 ps, by 1.4 ps, from a drift of the
   line's lone rise against its ring rise with the code. The lobe now holds the select, so its
   fixed part grows (199 ps at fast_hot, 557 ps at slow_hot), and a 585 ps lobe would need 157
   units at slow_cold and 302 at slow_hot with today's line: tracking and range must be closed
   together, with the faster line above. The faster select also raises every count, and fast_hot
   counts 339 at code 2. Mismatch, the arm latch's heavier load and the glitch generator's block
   bench were not run. Open (``lobe_tracking``).

Line, select and bank combined
   The wide-switch line, the select with the lobe started ahead of it, and the bank with a
   14-unit fixed leg at twice the current were run together on the range bench at the six corners
   (2026-12-21, 11:44 to 12:00 UTC, schematic, fit through 16 and 43 units). Figures are at codes
   2 and 29.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Lobe, ps
        - Lobe less half ring, ps
        - F, ps
        - Lobe F, ps
        - Units for 585 ps
      * - fast_low
        - 1191.6 / 561.3
        - +29.0 / -4.1
        - 138.2
        - 187.9
        - 40.4
      * - fast_hot
        - 1244.8 / 540.5
        - +86.0 / +7.3
        - 86.4
        - 123.1
        - 38.9
      * - typ
        - 1271.3 / 613.8
        - +19.9 / -3.2
        - 173.4
        - 224.2
        - 46.4
      * - slow_high
        - 1326.9 / 657.1
        - +18.6 / -4.2
        - 213.8
        - 260.3
        - 52.6
      * - slow_cold
        - 1501.8 / 784.9
        - -11.5 / -11.0
        - 284.9
        - 360.1
        - 81.2
      * - slow_hot
        - 1373.8 / 748.7
        - -3.4 / -9.1
        - 300.1
        - 378.2
        - 77.0

   At code 29 the lobe less half ring lies within 11 ps of typ at every corner. At code 2, where
   the starving current is least, fast_hot is 66 ps off. F meets the plan at slow_cold, fast_hot
   and, by 0.1 ps, slow_hot, and misses at fast_low (138 ps). Every corner needs more current
   than the bank gives, 38.9 to 81.2 units against 16 to 43, because the wide switches and
   threshold inverters load the starved nodes about twice as much as the old MOS capacitors.
   With the starved part halved the needs would be about 19 to 41 units, inside the bank's 16
   to 43. Fixed by the two notes below: the starvers get twice the current per unit in place of
   a lighter node.

Twice the starving current with a 14-unit leg
   Halving the starved nodes' capacitance would have meant narrower switches and threshold
   inverters, which is what raised F, so the diodes of the bank went back to 0.4 and 0.2 um and
   mirror 40 times: each unit of the combined bank feeds the starvers twice as much. On the range
   bench (2026-12-21, 12:57 to 13:35 UTC) a 585 ps lobe then needs 20.1 units at fast_hot and
   24.4 at typ on the schematic, but 48.1 at slow_cold, beyond the 43 of code 29, and 42.4 on the
   extracted core (code 28.4, 0.6 codes from the plan's bound). F did not stay put: at slow_cold
   it rose from 285 to 324 ps (schematic) with the current, because the wide switches and the
   threshold inverters pass more of the faster ramp's edge before they move their loads. The
   needs spread 2.33 times on the extraction (42.4 against an estimated 18.2 at fast_hot), which
   the 2.69 of a 14-unit leg holds only with margins of 1.7 codes. Fixed by a smaller leg on a
   larger unit (next note).

Bank unit set on the extracted needs
   With a fixed leg of F0 units and a unit k times the last one, each end keeps the same margin
   of codes when (F0 + 29 - m) / (F0 + 2 + m) equals the corners' spread of need. For 2.33 a
   12-unit leg gives m = 2.5 with k = 1.10, and one code step then moves the lobe by about
   27 ps at fast_hot, within the 30 ps bound; a 10-unit leg would give m = 3.3 but a 29.4 ps step.
   The reference diode went from 50 to 45 fingers (k = 1.11) and the fixed leg to 24 fingers and
   12 cascode fingers. On the extracted core (range bench, 2026-12-21, 13:18 to 13:35 UTC) a
   585 ps lobe needs 16.5 units at fast_hot (code 4.5), 20.1 at typ (code 8.1) and 38.7 at
   slow_cold (code 26.7), against 14 to 41 for codes 2 to 29. These needs are for 585 ps at P;
   the output lobe is longer (next note), which moved the unit once more.

Bridge widening against the ring
   The lobe rows are taken at the output, and the ring never passes the H-bridge. On a short
   copy of the range bench's lone trigger at code 7 (extracted core, 2026-12-21, 13:40 to 13:47
   UTC) the output lobe at half its peak was 80 ps longer than P at VDD/2 at typ, 58 ps at
   fast_hot and 114 ps at slow_cold: each predriver stage of the bridge passed a wider pulse than
   it took (the input NAND by 35 ps, the first taper by 23 ps, the second by 14 ps and the skewed
   split by 20 ps at typ), and such gate delays grow with the corner, so the bridge moved the
   lobe against the ring by 56 ps over the corners, against the 3 ps of the budget. It had been
   there since release 0.1 and hid in the 133 ps that the select kept out of the lobe. Fix: the
   NAND's PMOS at 1 um, the first taper's NMOS at 1.5 um and the second taper's PMOS at 4 um
   pass the pulse within a few ps. With only that, the output lobe came out 2, 9 and 36 ps short
   (fast_hot, typ, slow_cold), because the output's slow PMOS turn-on takes more at the slow
   corners; the split's NMOS at 2 um (from 3 um) adds back a skew that grows with the corner,
   and the output lobe less P was then +19.5, +18.2 and +8.7 ps. For a 585 ps output lobe at
   typ, P must then be about 567 ps, so the target moves to a faster ring and slow_cold would
   need 42.9 units of the 45-finger bank, beyond code 29. The reference diode went to 41
   fingers, a unit 1.10 times larger, which puts slow_cold's need near code 27 and fast_hot's
   near code 3, with one step there about 29 ps. On this bank the settling bench with the
   reference at 4.5 uA (2026-12-21, 14:14 UTC) gives 10.3 cycles for 16 to 8 at fast_hot, 9.9
   for 8 to 4 at fast_low and a wake of 14.8 cycles at code 4 (fast_hot), within the 13 and 37
   cycles of trim_ctrl's waits, so the waits stay.

Wide line against power-down leakage
   The powerdown bench read 1074.8 nA at fast_hot with the wide line (2026-12-21, 14:01 UTC,
   limit 1000 nA), against 783.7 nA in run H. In power-down VBN sits at VDD and VBP at VSS, so
   each stage is a plain inverter, and with TAP low the threshold inverter's PMOS, the second
   stage's PMOS switch, the output PMOS and the select's trigger-branch PMOS are off, about 40 um
   of PMOS a line at 4.3 nA/um. A short power-down copy of the core's blocks, each on its own
   supply (operating point at fast_hot, 2026-12-21, 14:04 to 14:24 UTC), gave 251.3 nA for one
   line with its select against 129.5 nA for release 0.3's, and 102.4 nA for the glitch
   generator against 74.5 nA. An off sg13_lv PMOS leaks about a quarter as much at 0.2 um, but
   a longer device is slower. Lone lobe at P at typ and code 7 on the extracted core, and
   leakage at fast_hot, each change alone:

   .. list-table::
      :header-rows: 1

      * - PMOS at 0.2 um
        - Lobe at P, ps
        - Line and select, nA
        - Glitch generator, nA
      * - none
        - 567.5
        - 251.3
        - 102.4
      * - both stage switches
        - 617.0
        - 216.9
        - 102.4
      * - output PMOS of the line
        - 596.3
        - 216.5
        - 102.4
      * - data PMOS of both select branches
        - 601.6
        - 232.9
        - 102.4
      * - NOR pull-up and output PMOS of the glitch generator
        - 539.2
        - 251.3
        - 34.6
      * - the glitch generator's, and the select's enable PMOS at 18u/0.2u (built)
        - 541.2
        - 228.7
        - 34.6

   A switch or a data device that is longer slows its edge into the starved node or the select
   and lengthens the lobe by 29 to 50 ps at typ, while the glitch generator's NOR pull-up only
   starts the lobe later, which shortens it for the same bank current, and its output PMOS is
   outside the lines. The built change keeps the lines as they were and takes the glitch
   generator's PMOS and the select's static enable PMOS to 0.2 um; the core's blocks then leak
   670.6 nA together against 806.2 nA. The dummy select, a load on C only, leaks 50.9 nA of it
   (73.5 nA before).

Sleep device on the lines
   A sleep device on the lines' rail may drop at most 1 mV at the ring's current, because a
   lone lobe does not see the drop that the ring adds. At code 5 on the extracted core the ring
   draws 504.5 uA above the idle current at typ and 794.3 uA at fast_hot, and a 500 um NMOS
   footer at 0.13 um has 1.24 and 1.28 ohm, so it drops 0.63 and 1.01 mV. Both lines at
   power-down (schematics, fast_hot, 2026-12-21, 22:07 UTC) draw 539.1 nA on VSS, 417.6 nA on a
   shared 500 um footer, whose rail rises to 141 mV, and 496.0 nA on a 1000 um one. Their
   leakage is mostly off PMOS, which a footer cuts only through the lower drain voltage. Fix:
   none, the lines stay on VDD. Open.

Dummy select at power-down
   The dummy select on C, a whole delay_select, leaked 50.9 nA at fast_hot. Fix: gate-only
   copies of what B drives besides the glitch generator and the ring tap (the ring data pair of
   line 1's select and the input inverter of the gap stage), each channel at its own rail, 1.0 nA.
   On the extracted core at typ, code 5 and one trigger, line 2's output delay less line 1's is
   +3.91 ps rising and -0.64 ps falling, against +4.09 and +0.82 ps with the whole select, so C is
   loaded as before (2026-12-21, 22:05 UTC).

Trigger buffer
--------------

Two-inverter buffer too slow on a 2 ns edge
   A plain two-inverter buffer leaves a 98 ps edge at A_IN for a 2 ns trigger at typ (111 ps at
   slow_cold), against 35 ps with four inverters, and release 0.1 kept four stages for that
   reason. The edge at A_IN does not set the lobe, because the select of delay_line1 squares it
   and the lobe spans the line from TAP1 on. With the real arm latch and select as load, the line
   delay for a 2 ns trigger differs from that for a 0.1 ns trigger by -0.35 ps at typ and -0.59 ps
   at slow_cold (``benches/blocks/trig_buf.sp``). Fix: two stages, as the specification names.
   The 2 ns edge adds 157 to 377 ps of trigger-to-lobe delay, which moves only the start of the
   doublet.

Schmitt input stage
   A Schmitt first stage, or weak feedback from the output, gave no faster edge (70 to 95 ps) and
   up to 1 ns more delay. Fix: dropped in favour of two more plain stages.

Repeating pulse sources
   The trigger bench stopped with 'timestep too small' (a step of 2.5e-24 s) in a later period of
   a repeating source, with any integration method. Fix: one pulse per source, with the period
   longer than the run.

Glitch generator
----------------

Width error with the extracted loads
   With the inner nodes' wire loads taken from the extracted core (7.5 to 8.3 fF against 0.5 fF
   on the start and lobe nodes, 14 fF on P and N), the lobe comes out 14.2 ps shorter than the
   line offset at typ, 27.5 ps at slow_cold, 23.0 ps at slow_hot and 7.1 ps at fast_hot
   (``benches/blocks/glitch_gen.sp``, 2026-12-20). The NOR pull-down has not been trimmed again
   for these loads. Open.

Width error follows the input edge
   Going from inv_1 to inv_4 drivers on the inputs moved the width error from +0.7 to -8.6 ps at
   typical. Fix: the NOR pull-down of each lobe chain is trimmed with drivers of the real
   strength. At 0.72 um the error is -5.5 to +0.5 ps across corners.

Slow lobe edges
   A 1.2/2 um output inverter gave 75 ps edges into the 18 fF predriver load. Fix: a 4/6 um
   output inverter with a 1.2/1.8 um stage before it, 31 to 63 ps over corners.

Long PMOS in the lobe path
   The NOR's start input and the output PMOS of each lobe, taken to 0.2 um against leakage in
   release 0.4, slowed the start of the lobe, a gate delay that the ring does not hold. On the
   extracted core at typ, code 5 and one trigger, the lone lobe at P is 584.0 ps with them and
   612.1 ps at 0.13 um behind the header, and N 596.1 and 621.1 ps. Fix: all four at 0.13 um, with the leakage cut
   by a header (next note). The doublet bench's output lobes move from 595.6 and 600.3 to 627.0
   and 630.9 ps at typ and from 524.0 and 528.6 to 553.8 and 557.2 ps at fast_hot (2026-12-21,
   21:35 and 22:08 UTC), so the search target must be fitted again.

Header of the glitch generator
   At 0.13 um the block leaks 102.4 nA at fast_hot in power-down. The NOR's series PMOS and the
   output PMOS, which are off at power-down, take their supply from a rail (vddg) that a PMOS
   header cuts, while the NAND and the inner inverter stay on VDD, so that the off PMOS see their
   gates above their sources and the output NMOS hold P and N low. Without decoupling the rail
   stays within 90 mV of VDD, and a header of 8, 20, 40 or 80 um at 0.13 um starts the lobe 32,
   14, 7.3 or 3.7 ps later at typ and leaks 22.9, 33.5, 46.2 or 61.4 nA. With decoupling the
   rail falls to about 0.4 V, so the header's own leakage sets the figure, and the rail's droop
   over the doublet shortens the lobes. With a 10u/0.3u header and 2, 5 or 10 pF the positive
   lobe comes out 5.7, 2.7 or 1.5 ps short at typ and the negative lobe 13.2, 7.0 or 3.9 ps,
   because the header does not refill the rail between the two starts. Fix: a 10u/0.3u header
   and 5 pF on vddg, half in an inverted PMOS so that the decoupling shares the width of its
   row. The block leaks 18.4 nA (rail at 0.43 V) against 34.6 nA in release 0.4, and P and N
   stay below 0.1 mV at power-down and through the wake. The lobes are 2.5 and 6.7 ps shorter at
   typ and 1.9 and 4.5 ps at fast_hot than at 0.13 um without a header, and up to 4.6 and 13.1 ps
   at the slow corners, against the 1 ps aimed at. A 20u or 40u header takes the negative lobe's
   loss at typ to 5.7 or 4.0 ps for 21.7 or 29.4 nA. Open.

H-bridge
--------

Minimum predriver gates
   Predrivers of minimum gates took 40 to 60 ps a stage and the output rose slowly, so the lobe
   came out 120 ps short at typical. Fix: a taper to driver inverters of 8 to 12 um against the
   55 fF PMOS and 35 fF NMOS gates.

Sensed break-before-make cuts the positive lobe
   A logical interlock (the PMOS driver waits until its own NMOS gate is low) delays PMOS turn-on
   by two gates, and PMOS turn-off then has to be delayed as much to keep the width. The other
   leg's NMOS turns off first and cuts the positive lobe whenever that delay exceeds the 20 to
   60 ps gap. Fix: break-before-make from skewed drivers on a shared node, with a margin below the
   smallest gap.

Output rise lags its gate
   The output rises about 40 ps after its PMOS gate crosses mid-rail but falls within about 5 ps,
   because of the pad capacitance and the PMOS turn-on. Fix: the PMOS is turned off later than on
   at gate level, and the skew is tuned on lobe width rather than on gate delays.

Lobes of a doublet differ from a lone lobe
   P is cut by the other leg's NMOS turning off, and N starts late behind the first leg's NMOS
   turning on, so a lone lobe was +19 ps long where the doublet's lobes were -3 and +15 ps. Fix:
   the bridge is tuned on the doublet bench, and its width error is expected to move with the gap
   and the corner.

Output sized by on-resistance
   Output devices of 24/16 um gave 200 ohm for a leg pair at typical and only about 490 mV of
   swing at slow_hot. Fix: 32/20 um, 143 ohm at typical.

Power-down leakage of the output pair
   The off output PMOS (32 um) leak about 120 nA each at fast_hot, and the predrivers about
   180 nA more. Fix: every predriver device that is off at power-down takes its supply from a
   virtual rail that PD cuts (a 40u/0.3u PMOS header and a 16u NMOS footer, each rail with about
   5 pF of MOS decoupling), and both output NMOS share a 130u footer. The block draws 81.8 nA at
   fast_hot in power-down, against 262 nA before.

Power-down current read too early
   The H-bridge bench averaged its current 20 to 120 ns after PD rose, while the floating outputs
   were still charging their 300 fF pads, and the figure (413 nA) moved with the time-step
   settings between 138 and 413 nA. Fix: the current is averaged from 28 to 30 us.

Long devices do not cut NMOS leakage
   An off sg13_lv_nmos at fast_hot leaks 1.9, 5.4, 9.9 and 13.1 nA/um at L = 0.13, 0.2, 0.3 and
   0.5 um, while a PMOS leaks 4.3, 1.0, 0.55 and 0.33 nA/um. Fix: only the PMOS sleep devices
   are long.

Stacked sleep device of the same width
   A sleep device as wide as what it stacks cuts leakage only 1.7 to 3.6 times. Fix: virtual
   rails shared by the whole predriver, with one header and one footer.

Output footer against swing
   An 80u footer under 20u output NMOS cost 6 % of swing at fast_hot (1314 to 1238 mV). Fix: a
   130u footer, 26u output NMOS and NMOS gate drivers scaled by 1.3.

Virtual rail droop
   With 1.5 to 3 pF of decoupling on the virtual rails the lobes came out up to 10 ps (positive)
   and 16 ps (negative) short, because the predriver edges draw their charge from the rails.
   Fix: about 5 pF on the header rail and 6 pF on the footer rail.

Supplies
--------

The figures below are from the doublet testbench on the extracted core at code 5, with 1 nH and
0.5 ohm in series with every supply pin, against a copy of the same deck with ideal supplies.

Bridge current on the lines' rails
   With the H-bridge on VDD and VSS the positive lobe grew by 34.5 ps and the negative one shrank
   by 51.6 ps at typ (+56.2 and -52.1 ps at fast_hot), because the bridge draws about 5 mA
   through each lobe from the rails that line 1 times the positive lobe on. Fix: the bridge moved
   to VDDO and VSSO, and the transmitter holds MIM decoupling on both supplies (``decap``).

Two grounds on one substrate
   Magic joins every net that ties the p-substrate into one, so VSSO tie strips in the bridge
   band shorted VSSO to VSS in the layout compare. Fix: only VSS ties the substrate, the bridge's
   nmos bodies take VSS through the hbridge's VSS port, and the bridge band's nmos rail is a
   Metal1 VSSO rail with no tie.

Ring of the pin inductance
   With 15 pF on each supply VDDO drooped by 51 mV after the first lobe and rang at about
   1 GHz, and the positive lobe came out 19 ps long at typ. The droop follows the charge of
   one lobe over the capacitance (about 3 pC), not the resonance, so only capacitance cuts it.
   Fix: 200 pF on VDDO and 100 pF on VDD, which hold the droop to 15 and 3 mV at typ (22 and
   5 mV at fast_hot), and the rails are quiet 100 ns after the trigger.

Lobe tail through the bridge's live rails
   With 200 pF on VDDO and 100 pF on VDD the lobes still come out 10.2 and 4.4 ps long at typ
   and 14.7 and 17.4 ps at fast_hot against ideal supplies. At fast_hot P and N grow by 5.7 and
   6.3 ps, while VBN dips by 3.4 mV against 0.05 mV with ideal supplies (see the next note), and
   the bridge adds 8.9 and 11.2 ps at its trailing edges, which run through the predriver
   devices on VDDO and VSSO themselves, while the leading edges run through the header and
   footer rails and their MOS decoupling. Open: moving the trailing-edge devices onto the
   decoupled rails through switches that open at power-down took 7 ps off at fast_hot on the
   schematic but made both lobes about 40 ps longer, because 5 to 6 pF cannot supply every
   predriver edge.

Bias held to the wrong rail
   The bank's MOS decoupling holds VBN to VDD and VBP to VSS, so a droop of VDD reaches the
   starvers' gate drive in full. 10 pF MIM from VBN to VSS and from VBP to VDD took 2.7 ps off
   the positive lobe at typ, but slowed the bias after a wake to a time constant of about
   0.4 us at fast_hot, past the wake wait, so it was taken out again.

Imbalance deck stopped on the bond wire
   With the supply network and the stacked bank, the imbalance deck stopped at typ with too
   small a time step on the VDD bond wire's inner node, 171 ns into its 200 ns supply ramp, and
   at 1.14 V 99 ns into the 200 ns ramp of its held code; the bank is awake in that deck from the
   start. method=gear stopped the same way, while a 1 us ramp and a steady supply both ran and
   gave the same lobes within 0.3 ps (591.3 and 594.6 ps at code 9, 2026-12-21, 23:43 UTC). Fix:
   the supply and the held code are steady from the start, as in the range and model decks.

Pulser
------

Time-step settings
   Plain decks ran at ngspice's default trtol of 7, which misread a lobe by 50 ps at fast_hot.
   The pulser at a fixed code 16 (ring for 100 ns, then one trigger, no logic) was run with a
   range of settings against a reference of reltol 1e-5, trtol 1 and a 10 ps maximum step. The
   reference gives a ring period of 1228.1 ps and lobes of 536.9 and 538.2 ps at typ, and 975.0,
   454.3 and 456.1 ps at fast_hot. The lobe error below is the worse lobe. CPU times come from a
   shared machine and varied by about 10 % between repeats.

   .. list-table::
      :header-rows: 1

      * - Setting
        - CPU s, typ / fast_hot
        - Lobe error ps, typ / fast_hot
        - Ring error %, typ / fast_hot
      * - reltol 1e-3, trtol 1, 5 ns
        - 66 to 75 / 84 to 86
        - 0.9 / 1.5
        - 0.034 / 0.063
      * - reltol 1e-3, trtol 2, 5 ns
        - 54 / 78
        - 2.1 / 3.9
        - 0.12 / 0.41
      * - reltol 1e-3, trtol 3, 5 ns
        - 49 / 55
        - 7.9 / 7.1
        - 0.66 / 0.87
      * - reltol 1e-3, trtol 7, 5 ns
        - 25 / 37
        - 7.7 / 25.0
        - 1.83 / 2.28
      * - reltol 1e-4, trtol 1, 5 ns
        - 155 / not run
        - 0.2 / not run
        - 0.017 / not run
      * - reltol 1e-3, trtol 1, 1 ns
        - 81 / not run
        - 0.9 / not run
        - 0.031 / not run
      * - reltol 1e-3, trtol 1, 20 ns (chosen)
        - 72 / 84
        - 0.6 / 1.5
        - 0.061 / 0.094
      * - reltol 1e-3, xtrtol 1, 5 ns, logic cosimulated
        - 115 / 110
        - 1.1 / 1.6
        - 0.091 / 0.008

   trtol 2 misses both bounds at fast_hot, so every deck sets reltol 1e-3 with trtol 1 (xtrtol
   1 where an XSPICE instance is present) and a 20 ns maximum step, which only matters in idle
   stretches such as the wake bench's power-down. The cosimulated logic costs 27 to 62 % more
   CPU at the same settings for 3 to 6 % more time points, so its cost is per point and grows
   with the whole search.

Search time against the 30-minute aim
   One whole search runs the ring for about 2,600 periods at trtol 1 with the logic cosimulated.
   The pulser bench took 42 CPU minutes at typ and the wake bench about 37 in their first runs,
   and 35.4 (typ) to 39.6 minutes (fast_hot) and 39.0 minutes (wake, fast_hot) in the clean-clone
   CI run of the release, with the settings above. No step setting that holds the lobes within 2 ps is cheaper, and the count window of
   eight 20 MHz cycles is the specification's, so both benches stay above 30 minutes.

Search figure lost behind a longer settling time
   The measurement looked for READY within 300 ns of the last RING_EN pulse, but with a settling
   wait of 13 cycles READY comes about 700 ns later, and the trim figure would have gone missing.
   Fix: a 1 us window, and a record with no completed search prints 99.

Search split by the settling wait
   The measurement grouped RING_EN pulses less than 200 ns apart into one search. With a
   13-cycle settling wait the windows of a search are 700 ns apart, so every window stood alone,
   no group held seven counts, and the first clean-clone run of the split decks read
   trim_error_steps as 99 at every corner. Fix: pulses less than 1.3 us apart form one search,
   which still parts an aborted search from the next one (a new search waits at least 37 cycles
   first), with a test on that schedule.

Bias not settled in short fixed-code decks
   300 ns after the supply ramp the bias is still charging, and the ring period reads 1228 ps
   against 1247 ps at 1.1 us. The logic's 24-cycle wake wait covers this in the pulser, but every
   fixed-code deck must wait at least 1 us before it measures.


Simulation time of the search
   The whole pulser ran at about 1.6 s of CPU a ring period with ``method=gear reltol=1e-4``, so
   a bench with two searches would have taken hours. Each event on the RING input of the
   cosimulated logic also cuts the time step, which doubles the cost of a ring period. Fix: the
   default trapezoidal method with ``reltol=1e-3`` (3.4 times faster, ring period within 1.5 %
   of the tight setting), the ring stopped outside the count windows, the bench clock stopped
   through the long power-down, and delay_line2 held idle during the search (its ARM is TX_EN).
   Any XSPICE event instance in a deck, the cosimulated logic included, still makes ngspice take
   about four times as many time points. With the ring running from two cycles before each
   window the pulser bench took 75 minutes at the slow corners and 108 to 112 at typ and
   fast_hot, so the ring now starts with the window, which removes about a sixth of its running
   time.

Extracted fingers
   Magic writes every finger of a device as a device of its own, 589 in the core against 166
   distinct devices, and the pulser on that netlist ran 58 minutes at the slow corners, 89 at typ
   and more than 90 at fast_hot, where signoff stopped it. Merging the fingers into one device of the
   summed width with ng set to their count shortened the lobes by 7 % (512 to 475 ps at typ,
   code 16). The cause was not traced. Fix: ``make layout`` merges fingers of equal width and length
   on the same four nets into one device with m set to their count and the mean junction areas
   and perimeters (``layout/merge.py``), so the totals and the kit's mismatch, which scales with m,
   stay as drawn. Shorted dummies are dropped. The lobes then agree with the unmerged netlist
   within 2 ps at typ, slow_cold and fast_hot (imbalance deck at code 16, no mismatch), and the
   power bench runs in 15 s against 41 s.

Port order of the cosimulated logic
   The first cosimulation fed PD into RST_N, because d_cosim maps the listed nodes of a vector
   onto its bits from the left (the most significant bit first). Fix: the cosimulation top packs
   its ports by concatenation in the order the deck lists them.

Clock running through power-down
   With the 20 MHz clock left running, the clock gate's own clock nodes drew about 400 nA at
   fast_hot in power-down, because the kit clock-gate cell toggles inside even when closed.
   Fix: CLK meets an AND gate with PD before the clock gate, so nothing behind the pin toggles.

Cost of logic_power in transistors
   With logic_power's 136 kit-cell transistors in place of the nine kit buffers that stood for
   the logic's outputs, the pulser bench at typ took 56.5 CPU minutes against 38.9 in run D
   (pulser bench at typ, 2026-12-21 from 01:15 UTC, before the divider became a Johnson pair).
   It took 1.05 million iterations against 0.98 million, and 3.2 ms against 2.4 ms an iteration,
   because every device is evaluated at every iteration whether it switches or not. The power
   bench, which now runs its own search, took 53 minutes. Fix: the wake bench is folded into the
   pulser bench, which now starts in a 30 us power-down with TRIG held high across the wake, so
   a sign-off run holds one search fewer. The benches still run over their time aims.

Time step lost at the slow corners with logic_power in transistors
   With logic_power's kit cells between CLK and the cosimulated logic, the pulser deck stopped at
   slow_cold and slow_hot with a too-small time step (2.5e-20 s, an eighth of the smallest step
   that a 20 ns maximum step allows) on a clock edge during a settling wait, with no node named,
   while typ and fast_hot ran through (clean-clone run of 2026-12-21 from 02:32 UTC: 101.66 us at
   slow_cold and 104.96 us at slow_hot). A 10 ps delay in the bridges or in the cosimulation, a
   kit buffer ahead of the clock bridge, a clock shifted by 0.37 ns, 100 Newton iterations a time
   point and a 30 us power-down in place of 100 us each stopped the same way or later in the
   search, and feeding the clock bridge from the CLK pin and PD stopped at 106.16 us at slow_cold
   (clean-clone run from 03:51 UTC). The stops fall about one clock edge in 50 to 250 at
   slow_cold, on edges that switch only logic_power's clock gate and synchronizer. The powerdown
   deck stopped the same way at fast_hot on a clock edge with the switched netlist awake (see
   below). The cause was not traced. Fix for now: the pulser deck runs logic_power's function in
   the cosimulation (``rtl/trim_cosim_macro.sv``), as release 0.2 ran the whole trim logic there,
   and ran through the first stop point at slow_cold. The power deck (typ only) keeps logic_power
   in transistors, and the powerdown deck holds logic_power and the flow's netlist in transistors.
   Open.

Kit cells of the switched netlist
   signoff writes the kit cells that the deck and the listed cells name, so the flow's netlist
   in the powerdown deck met unknown subcircuits (sg13g2_dfrbpq_1 and the gates that logic_power
   does not use). Fix: the netlist writer includes the kit's cell SPICE ahead of the netlist.
   ngspice keeps the first definition of a cell and ignores the repeats with a warning.

Switched domain at power-down
   With the flow's netlist in the powerdown deck (8,900 unknowns), the deck took 17 minutes at
   fast_hot when the domain ran awake for 0.5 us and CLK toggled through the 20 us power-down,
   because every clock edge restarts the time step on the whole netlist. An earlier schedule
   with the domain awake for 1.2 us stopped with a too-small time step at 1.16 us, on a clock
   edge in the wake wait, and the cause was not traced. A domain left unpowered through the
   supply ramp stopped the same way at 46 ns on an inner node of a flop. Fix: the domain powers
   up with VDD, in reset with CLK stopped, PD rises at 0.5 us, and CLK runs only for the last
   0.5 us, which holds the two periods of the average. The deck then takes 106 s at fast_hot and
   reads 783.7 nA, against 780.6 nA with the 17-minute schedule.

Power-down figure read before the rails settled
   The bridge's cut rails hold 5 to 6 pF and settle over milliseconds after PD rises, and the
   glitch generator's rail as well, so the powerdown bench, which averaged 21 us after PD, read the
   rails still falling. Fix: PD is high from the start, and the cut rails, the switched supply and
   the floating outputs start at a dc solve of the deck with the supply, PD and RST_N held steady
   (2026-12-21, 21:55 UTC). The current is averaged over two clock periods at 22 us and again at 72
   us.

   .. list-table::
      :header-rows: 1

      * - Node
        - fast_hot
        - slow_hot
      * - bridge vddp
        - 0.5108 V
        - 0.5467 V
      * - bridge vssp
        - 0.6191 V
        - 0.5952 V
      * - bridge vsso
        - 0.0350 V
        - 0.0291 V
      * - glitch generator vddg
        - 0.4350 V
        - 0.5300 V
      * - switched supply
        - 3.6 mV
        - 3.3 mV
      * - OUTP, OUTN
        - 1.295 V
        - 1.047 V

   The dc solve draws 874.6 nA at fast_hot and 18.5 nA at slow_hot. With the supply held steady
   from the start the deck reads 879.0 and 875.9 nA at fast_hot, and at slow_hot the supply pin
   draws 18.4 nA between the clock bursts from 0.2 to 50 us. The deck's supply ramps from 0 V,
   which forward biases the output PMOS drains at the start, so the outputs lose their initial
   value and recharge by leakage, and the deck reads 893.9 and 888.0 nA at fast_hot (2026-12-21,
   22:18 UTC), 12 nA above the run with the supply held steady. Open (``signoff/pending``,
   ``powerdown_outputs``).

Clock edges in the power-down average
   With CLK running for two periods ahead of each average and the supply steady, the slow_hot
   readings were 26.9 and 19.8 nA against 18.7 nA between the bursts, and with eight periods and
   the supply ramp 28.5 and 34.3 nA. The charge that the clock edges draw in one average, a few
   tenths of a femtocoulomb, changes with the state that the burst finds, and that is more than 1 %
   of the 20 nA figure at slow_hot. At fast_hot eight periods give readings within 0.67 %, against
   1.33 % with two. Fix: eight periods ahead of each average, and the row on the two readings holds
   fast_hot only.

Power bench with the switched outputs held
   The power bench ran a whole search before its average, 69 CPU minutes in run G, although the
   cosimulated domain draws no simulated current and the search only raised READY. Fix: kit
   buffers on the switched supply hold CODE at 12 (where the typical search ended in run G),
   TX_EN, READY and TRIM_OK high and RING_EN low (``bench_held_logic``), logic_power stays in
   transistors, and the triggers start after the logic's 37-cycle wake wait. VBN and VBP read the
   same to 7 digits at the start of the average and before its second trigger. At typ the bench
   reads 25.49 uW in 2 minutes (2026-12-21, 08:37 UTC). It counts the doublets in the two
   averaged periods, and row power_doublets holds that count at 2, so a fixture that left TX_EN
   low would fail. The held code must follow the typical pulser run whenever the bank or the
   line changes.

Pulser bench time
   In run I the pulser bench took 60.4, 57.6, 55.2 and 67.4 minutes (typ, slow_cold, slow_hot,
   fast_hot) inside the sign-off run, and 94 % of its time points fell in the ring windows. The
   tstep argument forces no time points: a copy of the pulser deck run to the first whole window
   took 64,005 time points with a tstep of 5 ps and 64,001 with 200 ps, in 264 and 265 s
   (2026-12-21, 21:40 UTC). The search now counts five windows where it counted seven, and the
   deck's READY and TRIM_OK bridges drive their pads without kit buffers. On one core, with other
   simulations beside it, the pulser at typ then took 991 s, 839,535 iterations and 162,118
   accepted time points (2026-12-21, 21:35 UTC, before the supply network), against about 216,000
   in run I. With the supply network it took 1133 s at typ (2026-12-21, 23:40 UTC). Times inside
   a sign-off run are longer, because eight simulations share the machine.

Layout
------

Figures in this section are from the extracted core (``signoff/core.toml``, capacitance only).

Spread-out first draw
   The first draw gave every net its own channel track and placed each stage's devices far
   apart, so the starved nodes carried 26 to 33 fF and the lobes came out 958 and 1059 ps. Fix:
   rail-side sources strapped straight to the tie strips, each stage's devices grouped, and the
   same tracks for the same net of every stage.

Bias line beside a tap
   VBN next to tap1 took a kick from every tap1 edge while line 1 ran, and the lobes differed by
   20 ps. Fix: VBN runs next to VSS.

Matching nets side by side
   The starved nodes of the two lines on adjacent tracks coupled 7.4 fF into each other. Fix:
   they never share a track boundary.

Track order against line balance
   A stub running beside another terminal's stub of the same device loads it more the longer
   they run together, so the line whose tracks sat lower got 0.4 fF more on every starved and
   threshold node and ran 11 ps slower. Fix: the starved and threshold nodes of the two lines take
   the same tracks in every stage, and above the outputs the order is line 1's input with line
   2's inner net, then line 2's input, then line 1's inner net. The extracted lines agree within
   1 to 6 ps in the core bench over the four corners.

Half shield
   The shield covered only the stages, so tap2 had a quiet neighbour over more of its length and
   carried 6 fF more than tap1. Fix: the shield runs over the whole matched region, and no tap
   runs beside it.

Trigger before the bridge rails refill
   A trigger 5 ns after PD fell came before the H-bridge's cut rails had refilled, and gave
   0.36 V lobes at the slow corners. Fix: the core bench fires at 30 ns.

Narrow devices
   At w = 0.2 um the kit draws a dogbone whose Metal1 strips are shorter than the active area,
   which broke M1.d and M1.b. Fix: the script takes the strips' real extents.

Wiring against the estimates
   The first full draw placed the glitch generator, the arm latch and both selects at the left
   end of the row and stretched every line net over the whole matched region, so that each stage
   saw the same nets pass over it. The extracted wiring was then several times the estimated wire
   loads of the cells: 52 fF against 5 fF on each tap, 53 fF against 4 fF on B and C, 63 fF
   against 5 fF on P and N. In the pulser on the extracted core the ring counted only 135 periods
   in 400 ns at code 31 at slow_cold and the lobes were 864 to 881 ps there (run of 2026-12-20,
   19:50 UTC). Fix: the row runs dummy select, dummy ring buffer, negative lobe half, select 2,
   arm latch, positive lobe half, select 1, ring buffer and then the four matched stages, with
   both second stages mirrored, so that every timing net leaves the stages on one side; the
   timing nets keep a free track on each side, and only VBN, VBP and the shield still span the
   matched region. The taps now carry 20 and 25 fF, B and C 27 and 28 fF, P and N 14 fF, and the
   lobe imbalance of the core alone stays under 0.7 %. The cells' wire loads are now taken from
   this extraction.

Gate stub beside the drain stub
   Each device's gate stub ran next to its drain stub, which coupled the starved nodes to the
   stage switches. Fix: a device whose source is on a rail puts its gate stub in the unused source
   column, 1 um from the drain stub, which took 2 to 3 fF off every starved node.

Line 1 inner net
   With the ABBA order, the two stages of line 1 sit at the ends of the matched region, so its
   inner net crosses the two line 2 stages (61 um) and carries 12 fF against 10 fF on line 2's.
   Line 2's inner net runs on to where line 1's ends, which keeps the lines within 6 ps of each
   other in the core bench.

Tie taps of both bands on the shared strip
   With the glitch generator's header and decoupling added at the left of the lines band, the
   tap of the dummy ring buffer's NMOS row landed 0.31 um from a tap of the bridge band on the
   NMOS tie strip that both bands share, and DRC failed M2.b and V1.b at (68.65, -7.95). Fix:
   the gate-only dummy select shares the dummy ring buffer's region, which drops one tap and
   moves every later tap of the row by 2.8 um, clear of the bridge band's taps at 68.48, 98.6,
   142.13 and 172.25 um. The core is 319.0 by 55.7 um (2026-12-21, 22:29 UTC, SIGNOFF PASS).

Trim logic
----------

Figures in this section are from the kit's OpenROAD flow on the switched part of trim_ctrl
(``flow/run.sh``, slow and fast corners with a 5 % derate).

Keyword instance name
   The flow's SystemVerilog reader stopped on an instance named ``cell``, a keyword there.
   Fix: the clock gate's latch instance is named ``latch``.

Clock period for mapping
   The platform reads the clock period for ABC from the constraints with a text search, found
   none in the project's constraints and mapped with a period of 0. Fix: ``ABC_CLOCK_PERIOD_IN_PS``
   is set to the ring's 700 ps.

Divided clock cloned by the tree builder
   The tree builder crashed when its inverter repair cloned the inverter that carried the divided
   ring clock. Fix: the divided clock leaves the divider through a buffer of its own
   (``divided_clock_driver``), on which the constraints define it, and the counter takes its
   falling edge.

Divider too slow for the ring
   With the window enable in the divider's data path, the divider missed the 0.7 ns ring period
   by 38 ps at the slow corner. Fix: the synchronised window gates the ring through a clock gate,
   and the divider is a Johnson pair (00, 01, 11, 10) with no logic between its flops. Its count
   in binary is the high flop and the exclusive OR of both.

Tree delay on the enable
   The tree builder delayed the ring's register branch to match the ring's clock gate, so the
   synchronised enable reached the gate 142 ps late at the slow corner. Fix: the tree is built
   without insertion delay, which gives a setup slack of +0.149 ns.

Slack at two corners
   A generated clock's latency mixes the corners when both are loaded in one session. Fix: the
   script reads the slack of each corner in a session of its own.

TRIM_OK low after a search that ended within a step
   In run I the pulser ended its searches at slow_cold and slow_hot with trim errors of 0.42 and
   0.03 steps, but TRIM_OK stayed low (1.1e-9 and 8.3e-8 of VDD). The verify counted the final
   code and the code above it again in two more windows. At the slow corners one code moves the
   count by only 2 to 3 periods (328, 330 and 332 to 333 at codes 20, 21 and 22 at slow_hot), a
   400 ns window quantises to one period, and the same code counted in two windows differed by
   one period, so a second count of a code within a period of the target can land on the other
   side of it. Fix: the final code is the last kept trial and the code above it the
   last dropped one, so the trials have already counted both sides, and TRIM_OK comes from them.
   Only code 0, which is never a trial, is counted once more when every trial was dropped. This
   also takes two of the seven windows out of each search. The logic bench checks TRIM_OK against
   the trials' own counts in every harness, with a harness that ends at code 0 within range.

Target above the slow corners' reach
   The fit of the model bench at typ on the merged cells (2026-12-21, 23:44 UTC) puts a 585 ps
   output lobe at 355.3 periods, but at slow_hot the ring counts only 349.2 periods at code 29
   even on the widened bank, and a lobe there is 585 ps near 345 periods, because the slow
   corners' lobes are shorter against the ring than typ's (``lobe_tracking``). Fix: the target
   is 345 periods, which every corner reaches with codes to spare. The search then ends at codes
   6, 23, 25 and 2 (typ, slow_cold, slow_hot, fast_hot) with lobes of 572.7 to 666.8 ps (the
   clean-clone CI run of 2026-12-22, 00:10 to 00:40 UTC). fast_hot ends at code 2 because code 3
   counts 346.1 periods, and its lobe there is 666.8 ps. A target of 347 ended fast_hot at code 3,
   but at slow_hot, where a code moves the ring by about one period and the search's window counts
   about 1.4 periods fewer than the ring's mean period gives, the search ended at code 28 with a
   trim error of 1.41 steps (clean-clone CI run, 2026-12-22, 00:41 to 01:12 UTC, stopped there).
   The target stays at 345, and fast_hot's lobe stays open (``lobe_window``).

Metastability not simulated
   The logic bench runs the behavioural description in Icarus, so a synchroniser of one stage
   passes it as well as one of two. The two stages stand in the RTL (``window_sync``), and no
   bench shows what they are for. Open, without a fix.

Model
-----

Figures in this section are from the model bench (``measurements/model.py``).

Schematic cells slower than the extraction
   At typ and code 16 the schematic cells with their wire loads give lobes of 574.3 and 568.8 ps,
   and the extracted core 512.2 and 511.3 ps. A model fitted to the schematic block benches put
   typ's code 12 at 607.5 ps against 540.4 ps on the extraction, 12.4 % off. Fix: the model takes
   its parameters from the drawn core at codes 2, 16 and 29.

Records not written
   ngspice read ``write pulser_c$code.raw`` as the variable ``code.raw`` and wrote nothing. Fix:
   the records are written without an extension and renamed by the script.

Ring too short for a slowed line
   Under the planted capacitor slip the ring gave only three rising edges in 10 ns at slow_cold,
   and the bench crashed, which a planted fault must not count as a catch. Fix: the ring runs
   20 ns and three edges are enough.

Doublet count of the model
   The doublet counter takes away every lobe group outside a trigger's window, so with only the
   first trigger passed the second doublet cancelled the first and the count read 0. Fix: every
   trigger of the record is passed to the counter.

Datasheet plots
---------------

Sparse idle record
   The common mode's starting level was averaged over the 0.5 ns before the doublet, which held
   no sample, because between pulses the time points are up to 20 ns apart. Fix: the level is
   interpolated at the start of the window.
