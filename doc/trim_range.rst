Trim range
==========

The search trims the lobe through the ring, so it reaches its target at a corner only if the
bank can bring that corner's ring to the target count, and the lobe lands where the common target
puts it only if the lobe tracks the ring's half period. The range bench
(``benches/blocks/range.sp``, in ``benches/blocks/blocks.toml``) measures both on the transmitter
schematic with the estimated wire loads: delay_line1 with the bias bank, loaded as in the core,
with CODE, RING_EN and TX_EN through kit buffers. At each code it fires one trigger with the ring
off, then closes the ring for 400 ns and takes the period from its last 100 ns, after the kick of
the ring's start on VBN and VBP has died away. The rising delay of line 1 (TAP1 to B) is fitted to
F + S/(F0 + code) through codes 2 and 29, where F is the part that does not follow the bias and
F0 is the bank's fixed leg (24 units in release 0.3, 12 in 0.4), and the lobe at the glitch
generator's output P the same way. The lobe fit gives the bank current, in units of the bank,
that a 585 ps lobe at P needs, and the code that this means. A third run is made at that code,
clamped to 0 to 31. From release 0.4 the bench simulates the extracted core (``make layout``), as
every locked row does.

Range of release 0.3
--------------------

Range bench on the cells of release 0.3, ``signoff sim benches/blocks/blocks.toml range`` at
each corner, 2026-12-21, from 09:20 UTC (typ, fast_hot) to 10:33 UTC (slow_high), about 20
minutes a corner on one core. Ring count is periods in 400 ns, lobe and rise are in ps, and the
differences are the lobe or the rise less half the ring period at the same code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring count, code 2 / 29
     - Rise, code 2 / 29
     - Lobe, code 2 / 29
     - Lobe less half ring, code 2 / 29
     - Rise less half ring, code 2 / 29
     - F
     - Units for 585 ps (code)
     - At that code: count, lobe, lobe less half ring
   * - fast_low
     - 277.9 / 362.1
     - 606.3 / 435.0
     - 585.8 / 412.2
     - -134.0 / -140.1
     - -113.5 / -117.4
     - 270.1
     - 26.1 (2)
     - 277.9, 585.8, -134.0
   * - fast_hot
     - 316.4 / 454.5
     - 563.0 / 359.2
     - 552.8 / 346.8
     - -79.4 / -93.3
     - -69.1 / -80.9
     - 162.9
     - 24.1 (0)
     - 301.8, 586.7, -76.0
   * - typ
     - 259.7 / 353.3
     - 661.0 / 453.0
     - 637.9 / 428.0
     - -132.3 / -138.1
     - -109.1 / -113.0
     - 252.7
     - 29.8 (6)
     - 279.6, 581.8, -133.4
   * - slow_high
     - 249.2 / 351.3
     - 703.5 / 466.3
     - 683.1 / 443.5
     - -119.3 / -125.8
     - -98.9 / -103.1
     - 237.8
     - 32.9 (9)
     - 282.5, 585.4, -122.6
   * - slow_cold
     - 195.4 / 245.5
     - 848.0 / 637.0
     - 800.3 / 586.9
     - -223.4 / -227.9
     - -175.7 / -177.8
     - 433.7
     - 53.5 (29)
     - 245.5, 586.9, -227.9
   * - slow_hot
     - 203.4 / 244.9
     - 803.2 / 636.4
     - 762.1 / 593.5
     - -221.0 / -223.3
     - -179.9 / -180.3
     - 475.7
     - 55.9 (32, run at 31)
     - 246.3, 589.1, -223.0

Against the plan (architecture, "Trim range and tracking"):

- F is 163 ps at fast_hot and 270 ps at fast_low, against at most 110 ps, and 434 ps at slow_cold
  and 476 ps at slow_hot, against at most 300 ps. F follows the supply more than the process:
  fast_low (ff at 1.08 V) is slower than typ.
- A 585 ps lobe needs 24.1 units (fast_hot) to 55.9 units (slow_hot), a ratio of 2.3, while
  codes 2 to 29 span 26 to 53 units (2.04). slow_hot needs code 32, beyond the bank, and fast_hot
  code 0, with nothing to spare below it.
- The lobe less half the ring period is -133 ps at typ and runs from -76 ps (fast_hot) to
  -228 ps (slow_cold), against +/- 20 ps about typ. Trimmed to one ring count, the slow corners'
  lobes would therefore come out about 90 ps shorter than typ's, which is finding V2 of the design
  review.
- The rising delay less half the ring period runs from -66 ps (fast_hot) to -180 ps (slow_hot)
  against typ's -110 ps, far outside +/- 6 ps. Most of it is the select, whose feedback path is in
  the ring and not in the lobe.

The schematic's ring is slower than the extracted core's. A copy of the deck with short ring
windows on the merged extraction counted about 285 periods at code 2 and 389 at code 29 at typ,
against 260 and 353 here, about 9 % more, which puts a target of 335 near code 12 as in run G,
while on the schematic it would land near code 22. In run G the typical lobe less half ring on
the extracted core is about -57 ps (540 ps lobes at 335 periods), against about -133 ps here.
The estimated wire loads of the select and the line output thus overstate the ring's loop. The
range bench judges designs against each other on the schematic, and every figure of the plan
must still be shown on the extracted core once the core is redrawn.

The bench takes 15 to 24 minutes a corner, nearly all of it ring, because the start of the ring
kicks VBN and VBP by about 1 mV and the bank takes 300 to 400 ns to bring them back. Over the
first 100 ns at code 2 the period reads 0.42 % short at typ and 0.62 % at fast_hot, so only the
last 100 ns of the 400 ns ring are averaged (45 to 110 periods, printed as ``ring_periods``).
``search_count`` takes the same ring from its third rise, as the search's window does, and reads
0.02 to 0.23 % above the settled count. Against a run with reltol 1e-4 and a 10 ps maximum step
at typ, the deck's settings hold the lobes within 0.5 ps and the ring count within 0.12 %.

Range of release 0.4
--------------------

Range bench on the cells of release 0.4 and the extracted core, ``signoff sim
benches/blocks/blocks.toml range`` at each corner, 2026-12-21, 14:26 to 14:55 UTC, 20 to
29 minutes a corner on one core while up to ten runs shared the machine. Ring count is periods
in 400 ns, lobe and rise are in ps, and the differences are the lobe at P or the rise less half
the ring period at the same code. The last two columns are worked from the printed search counts
at codes 2 and 29: half the ring period is fitted to F + S/(12 + code), solved for the target of
331 periods, and the lobe fit's slope gives the step of one code there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring count, code 2 / 29
     - Rise, code 2 / 29
     - Lobe at P, code 2 / 29
     - Lobe less half ring, code 2 / 29
     - Rise less half ring, code 2 / 29
     - F
     - Units for 585 ps at P (code run)
     - At that code: search count, lobe, lobe less half ring
     - Units (code) for 331 periods
     - Step there, ps
   * - fast_low
     - 312.7 / 516.0
     - 586.2 / 334.7
     - 599.4 / 345.8
     - -40.3 / -41.9
     - -53.4 / -52.9
     - 204.3
     - 14.5 (3)
     - 328.2, 570.1, -40.6
     - 15.37 (3.37)
     - 22.8
   * - fast_hot
     - 325.3 / 644.8
     - 586.5 / 271.9
     - 596.4 / 279.8
     - -18.4 / -30.4
     - -28.2 / -38.3
     - 108.7
     - 14.3 (2)
     - 326.6, 596.4, -18.4
     - 14.25 (2.25)
     - 33.1
   * - typ
     - 284.2 / 504.4
     - 647.9 / 343.4
     - 669.9 / 363.7
     - -33.9 / -32.8
     - -56.0 / -53.1
     - 185.5
     - 17.1 (5)
     - 323.9, 584.0, -34.8
     - 17.74 (5.74)
     - 20.7
   * - slow_high
     - 264.1 / 497.6
     - 702.4 / 350.1
     - 730.1 / 374.4
     - -27.3 / -27.5
     - -55.0 / -51.8
     - 167.5
     - 19.1 (7)
     - 323.7, 590.7, -28.7
     - 19.47 (7.47)
     - 19.9
   * - slow_cold
     - 221.7 / 351.6
     - 813.0 / 494.9
     - 855.5 / 535.8
     - -46.5 / -33.1
     - -89.0 / -74.0
     - 330.0
     - 31.6 (20)
     - 329.6, 570.2, -36.8
     - 33.99 (21.99)
     - 5.9
   * - slow_hot
     - 235.7 / 344.6
     - 760.8 / 502.4
     - 797.2 / 537.1
     - -51.2 / -43.3
     - -87.6 / -78.0
     - 368.4
     - 30.3 (18)
     - 323.2, 574.1, -45.0
     - 34.95 (22.95)
     - 4.5

Against the plan (architecture, "Trim range and tracking"):

- F is 108.7 ps at fast_hot, within 110 ps, but 204.3 ps at fast_low, and 330.0 ps at slow_cold
  and 368.4 ps at slow_hot against at most 300 ps (open, ``line_fixed_delay``). The wide switches
  cut F by a third at fast_hot and by about a quarter elsewhere, and fast_low (ff at 1.08 V)
  still runs slower than typ's gates.
- For the target count each corner needs 14.25 (fast_hot) to 34.95 units (slow_hot), within the
  14 to 41 units of codes 2 to 29, with 0.25 units to spare at fast_hot. One code moves the lobe
  by 4.5 ps at slow_hot and by 33.1 ps at fast_hot, over the 30 ps of the plan (open,
  ``trim_range_margin``).
- The lobe at P less half the ring period is -33.9 and -32.8 ps at typ and lies within 18 ps of
  it at every corner and both codes (-51.2 ps at slow_hot, code 2, to -18.4 ps at fast_hot,
  code 2). The output lobe adds the H-bridge's share (design notes, "Bridge widening against
  the ring"), so the tracking term is taken at the output after the search in run I.
- The rising delay from TAP1 less half the ring period runs from -28.2 ps (fast_hot) to -89.0 ps
  (slow_cold) against typ's -56 ps. The select is now inside the lobe's span, ahead of TAP1, so
  this figure no longer holds what the lobe tracks; it stays listed (``line_rise_share``).

