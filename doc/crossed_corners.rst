Crossed corners
===============

The locked corners pair slow devices with low supply and fast devices with high supply. The
specification's ranges also allow the crossings below, which every block bench runs once by
``make crossed``, outside CI. slow_cold (ss, 1.08 V, -40 C) is a locked corner and is run with
them as the slow and cold crossing.

The block-bench figures on this page are from run X3, on release 0.3's cells. Releases 0.4 and
0.5 changed the delay line, its select, the glitch generator, the bias bank and the H-bridge, and
``make crossed`` was not run on them. Of release 0.5's blocks the range bench (trim range, "Range
of release 0.5"), the bank spread and settling benches (trim range, "Range with stacked diodes")
and the whole pulser with its search (below) were run at the crossed corners.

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

Run X3 is ``make crossed`` on 2026-12-20 at 22:09 UTC, commit e8fc3e4 ("Draw the core with short
timing nets and simulate every row on its extraction"). The block benches simulate the
schematics, whose wire loads are taken from the extracted core. All figures below are from run X3.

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
     - -0.18 ps
     - -0.50 ps
     - -0.54 ps
     - met (at most 5 ps)
   * - trig_buf
     - arm latch holds a high TRIG, passes a low one
     - yes
     - yes
     - yes
     - met
   * - bias_bank
     - largest current step, code 0 to 31
     - 4.56 %
     - 4.26 %
     - 4.27 %
     - fast_low misses 4.5 %
   * - bias_bank
     - IREF pin current at power-down
     - 6.5 nA
     - under 0.01 nA
     - under 0.01 nA
     - met (at most 10 nA)
   * - delay_line
     - ring count in 400 ns, code 0 and code 31
     - 267.9, 364.8
     - 240.5, 356.8
     - 189.0, 247.0
     - slow_cold misses the target of 335
   * - delay_line
     - rise against fall, worst code
     - 0.84 %
     - 2.39 %
     - 1.36 %
     - slow_high misses 2 %
   * - delay_line
     - starved nodes held at power-down
     - yes
     - yes
     - yes
     - met
   * - glitch_gen
     - lobe width less line offset, P and N
     - -12.5, -12.5 ps
     - -11.5, -11.5 ps
     - -27.5, -27.5 ps
     - misses 10 ps at every crossing
   * - glitch_gen
     - P and N overlap
     - 0 ps
     - 0 ps
     - 0 ps
     - met
   * - hbridge
     - output lobe less input pulse, P and N
     - +14.1, -12.3 ps
     - +14.7, -18.3 ps
     - +2.0, -78.9 ps
     - no limit, see below
   * - hbridge
     - swing into 100 ohm
     - 915 mV
     - 1189 mV
     - 701 mV
     - met (at least 400 mV)
   * - hbridge
     - block current at power-down
     - 74.1 nA
     - 0.9 nA
     - 8.5 nA
     - met (at most 200 nA)
   * - bias_bank
     - 16 to 8 code step into 0.1 of a step
     - 12.0 cycles
     - 11.0 cycles
     - 9.7 cycles
     - met (13-cycle wait)

Failures
--------

The slow_cold ring counts only 247.0 periods at code 31 against the target of 335 in the block
bench, and 267.8 in the pulser on the extracted core, as at the locked slow corners, so the search
ends at code 31 there. This is the open trim range (``lompulse:spec:trim_search``).

At slow_high the line's rising and falling delays differ by 2.39 % at code 0 and 2.17 % at
code 16, against the 2 % that the line must hold. The output inverter pair sets a fixed rise
against fall skew (design notes, "Output driver skew"), and at 1.32 V and -40 C with ss devices
it leans further than at the locked corners. The 2 % rule has since been replaced by the rule
that the rising delay less half the ring period stays within +/- 6 ps of its typical value, which
the range bench measures (``line_rise_share`` in ``signoff/pending``).

At fast_low the bias bank's largest step, from code 0 to code 1, is 4.56 % against 4.5 %. The
bank's reference now mirrors 40 times into the starvers, and its steps at the locked corners are
4.27 to 4.45 %. The 4.5 % rule has since been dropped, because a code step moves only the
starved part of the lobe, and the bound is now 30 ps of lobe a step where each corner ends
(``trim_range_margin`` in ``signoff/pending``).

The glitch generator's lobe comes out 11.5 to 27.5 ps shorter than the line offset at the
crossings, and 7.1 to 27.5 ps at the locked corners, against 10 ps. Its NOR pull-down was sized
with the earlier estimated wire loads, and the extracted loads on its inner nodes are several
times larger. The lobes of the pulser hold this error, and the search target is set from them.
It is listed (``glitch_width_error``).

The bridge's negative lobe is 78.9 ps shorter than its input pulse at slow_cold in the block
bench, where the input pulses have a fixed gap. In the pulser on the extracted core at slow_cold
the two output lobes are 628.7 to 630.2 and 624.4 to 625.8 ps (run D of the README), within
6 ps of each other, so the block bench's fixed gap overstates it. No limit applies to the bridge alone.

Pulser with its search
----------------------

``make pulser_crossed`` runs the pulser bench, search included, at fast_low and slow_high on the
extracted core with the supply network. It was run once on release 0.5's cells with a target of
347 periods (commit a2f58de, 2026-12-22, 00:41 to 01:12 UTC, one core each, beside a sign-off
run), not at the final target of 345, so each search may end one code lower at 345.

.. list-table::
   :header-rows: 1

   * - Corner
     - Final code, TRIM_OK
     - Trim error, steps
     - Positive lobe, ps
     - Negative lobe, ps
     - Swing, mV
     - Band energy, %
   * - fast_low
     - 3, high
     - 0.69
     - 615.8 to 616.4
     - 615.0 to 615.2
     - 908
     - 91.2
   * - slow_high
     - 9, high
     - 0.85
     - 609.5 to 610.1
     - 606.5 to 606.9
     - 1170
     - 90.0

Both answer each trigger with one doublet, and their lobes lie inside the window of 560 to 650 ps.
