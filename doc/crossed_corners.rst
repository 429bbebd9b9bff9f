Crossed corners
===============

The locked corners pair slow devices with low supply and fast devices with high supply. The
specification's ranges also allow the crossings below, which every block bench runs once by
``make crossed``, outside CI. slow_cold (ss, 1.08 V, -40 C) is a locked corner and is run with
them as the slow and cold crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Passives
     - IREF
   * - fast_low
     - ff
     - 1.08 V
     - 85 C
     - wcs
     - 5.5 uA
   * - slow_high
     - ss
     - 1.32 V
     - -40 C
     - bcs
     - 4.5 uA
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - 4.5 uA

The reference keeps the tolerance of its process corner, which is the harder pairing for the
trim range at fast_low (more current at less supply).

Results
-------

Run X is ``make crossed`` on 2026-12-20 at 17:26 UTC, commit 4340f5d ("Plant the always-on
reference switch as a fault of the powerdown row"), schematic with estimated wire loads. The
cells and block benches are the same in every later commit of this release. All figures below
are from run X unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 16 28 14 14 14 14

   * - Block
     - Figure
     - fast_low
     - slow_high
     - slow_cold
     - Verdict
   * - trig_buf
     - line delay, 2 ns less 0.1 ns trigger edge
     - -0.22 ps
     - -0.61 ps (run X2)
     - -0.58 ps
     - met (at most 5 ps)
   * - trig_buf
     - arm latch holds a high TRIG, passes a low one
     - yes
     - yes (run X2)
     - yes
     - met
   * - bias_bank
     - largest current step, code 0 to 31
     - 4.31 %
     - 4.31 %
     - 4.35 %
     - met (at most 4.5 %)
   * - bias_bank
     - IREF pin current at power-down
     - 6.5 nA
     - under 0.01 nA
     - under 0.01 nA
     - met (at most 10 nA)
   * - delay_line
     - ring count in 400 ns, code 0 and code 31
     - 275.8, 398.9
     - 227.4, 361.0
     - 184.7, 264.1
     - slow_cold misses the target of 301
   * - delay_line
     - rise against fall, worst code
     - 1.40 %
     - 2.34 %
     - 1.27 %
     - slow_high misses 2 %
   * - delay_line
     - starved nodes held at power-down
     - yes
     - yes
     - yes
     - met
   * - glitch_gen
     - lobe width less line offset, P and N
     - -0.7, -0.8 ps
     - -0.4, -0.4 ps
     - -5.5, -5.6 ps
     - met (within 10 ps)
   * - glitch_gen
     - P and N overlap
     - 0 ps
     - 0 ps
     - 0 ps
     - met
   * - hbridge
     - output lobe less input pulse, P and N
     - +10.3, +8.4 ps
     - +12.5, +4.0 ps
     - +2.7, -46.6 ps
     - no limit, see below
   * - hbridge
     - swing into 100 ohm
     - 923 mV
     - 1197 mV
     - 709 mV
     - met (at least 400 mV)
   * - hbridge
     - block current at power-down
     - 73.6 nA
     - 3.6 nA
     - 0.3 nA
     - met (at most 200 nA)
   * - bias_bank
     - 16 to 8 code step into 0.1 of a step
     - 10.5 cycles
     - 9.5 cycles
     - 8.9 cycles
     - met (13-cycle wait)

Failures
--------

The slow_cold ring counts only 264.1 periods at code 31 against the target of 301, as at the
locked slow corners, so the search ends at code 31 there. This is the open trim range
(``lompulse:spec:trim_search``).

At slow_high the line's rising and falling delays differ by 2.33 % at code 0, 2.29 % at code 8
and 2.15 % at code 16, against the 2 % that the line must hold. The output inverter pair sets a
fixed rise against fall skew (design notes, "Output driver skew"), and at 1.32 V and -40 C with
ss devices it leans further than at the locked corners. It is listed in ``signoff/pending``
(``crossed_line_symmetry``) and is not mended, because the line is to be redesigned for the trim
range.

In run X the trigger buffer's bench at slow_high did not finish within its 30 minutes, while the
machine ran three times as many simulations as it has cores. Run X2 is the same bench at
slow_high alone (``signoff sim benches/blocks/blocks.toml trig_buf --corner slow_high``, 2026-12-20,
18:21 UTC, commit 09dae2e, same cells and bench), which finished in under two minutes.

The bridge's negative lobe is 46.6 ps shorter than its input pulse at slow_cold in the block
bench, where the input pulses have a fixed 40 ps gap. In the pulser bench at slow_cold (run C of
the README) the two output lobes are 598 and 587 ps, within 11 ps of each other, so the block
bench's fixed gap overstates it. No limit applies to the bridge alone.
