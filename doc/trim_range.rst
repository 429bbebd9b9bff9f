Trim range
==========

The search trims the lobe through the ring, so it reaches its target at a corner only if the bank
can bring that corner's ring to the target count, and the lobe lands where the common target puts
it only if the lobe tracks the ring's half period. The range bench (``benches/blocks/range.sp``, in
``benches/blocks/blocks.toml``) measures both on the transmitter schematic with the estimated wire
loads: delay_line1 with the bias bank, loaded as in the core, with CODE, RING_EN and TX_EN through
kit buffers. At each code it fires one trigger with the ring off, then closes the ring for 400 ns
and takes the period from its last 100 ns, after the kick of the ring's start on VBN and VBP has
died away. The rising delay of line 1 (TAP1 to B) is fitted to F + S/(F0 + code) through codes 2
and 29, where F is the part that does not follow the bias and F0 is the bank's fixed leg (24 units
in release 0.3, 12 in 0.4, 8 with stacked diodes), and the lobe at the glitch generator's output P
the same way. The lobe fit gives the bank current, in units of the bank, that a 585 ps lobe at P
needs, and the code that this means. A third run is made at that code, clamped to 0 to 31. From
release 0.4 the bench simulates the extracted core (``make layout``), as every locked row does.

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

Bank mismatch
-------------

Both lines take their starving current from VBN and VBP, so the bank's own mismatch moves every
lobe of a die the same way. The search takes it out as long as the die's need stays within the
codes, and the rule is that at every locked and crossed corner the need lies within F0 + 2 and
F0 + 29 at nominal and at 3 sigma either side. The bank spread bench
(``benches/blocks/bank_spread.sp``) runs the bank at one code with replicas of the four NMOS and
four PMOS starvers of both lines, drains at mid-supply and without mismatch of their own, and takes
each starver's current from the last 200 ns of a 1.6 us transient. It prints each current over the
pin current, because the bench's reference mirror spreads the pin by about 1.5 %, and the harmonic
mean of the two ratios (``gain_eff``), since every edge of a lobe is one NMOS and one PMOS ramp of
about the same charge. A die whose combined ratio is g times the nominal one has the starved part
of its lobe divided by g, and the lobe's change over its slope against units puts that die's need
at the nominal need divided by g. The sigma below is each ratio's over its own mean, and 3 sigma is
taken about the samples' mean, which lies 1 to 2 % above the nominal ratio on release 0.4's bank
because the current follows the threshold exponentially.

Release 0.4's bank, ``signoff sim benches/blocks/blocks.toml bank_spread --samples 30`` at each
corner at the code where its search ends (2026-12-21, 22:14 to 22:15 UTC), and the needs of the
range bench above ("Range of release 0.4"), with F0 = 12, so the bounds are 14 and 41 units.
Currents are per starver, mean and sigma in uA, and the lobe sigma is the combined sigma times
the starved part of the lobe at P.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - NMOS, uA
     - PMOS, uA
     - Own sigma, NMOS / PMOS / combined, %
     - Need, units, nominal
     - Need at +3 / -3 sigma of current
     - Lobe sigma, ps
   * - fast_low
     - 3
     - 137.0 (12.0)
     - 157.3 (4.1)
     - 8.79 / 2.64 / 5.58
     - 15.37
     - 12.91 / 18.10
     - 20.0
   * - fast_hot
     - 2
     - 135.7 (12.0)
     - 149.4 (4.0)
     - 8.90 / 2.72 / 5.58
     - 14.25
     - 11.98 / 16.80
     - 26.9
   * - typ
     - 5
     - 164.7 (15.2)
     - 160.9 (4.3)
     - 9.28 / 2.75 / 5.60
     - 17.74
     - 14.88 / 20.90
     - 21.0
   * - slow_high
     - 7
     - 204.1 (19.7)
     - 158.2 (4.9)
     - 9.76 / 3.11 / 5.57
     - 19.47
     - 16.37 / 22.94
     - 22.0
   * - slow_cold
     - 20
     - 306.9 (22.6)
     - 261.1 (5.9)
     - 7.47 / 2.19 / 4.23
     - 33.99
     - 29.74 / 38.39
     - 8.6
   * - slow_hot
     - 21
     - 277.1 (14.8)
     - 277.7 (4.9)
     - 5.44 / 1.72 / 3.26
     - 34.95
     - 31.46 / 38.27
     - 5.2

A die 3 sigma strong needs 11.98 units at fast_hot and 12.91 at fast_low, below the 14 units of
code 2, and at fast_hot below the 12 units of code 0, so such a die ends the search at code 0
with its lobe short of the target. The NMOS diode (0.2u/0.5u) carries most of the spread, and
its current is skewed (-25 to +13 % about the mean at fast_hot). The top of the range holds,
with 2.6 units to spare at slow_cold.

Range with stacked diodes
-------------------------

The bank's diodes became series stacks of the starvers' own finger, which cuts the combined sigma
to 0.9 to 1.9 % (design notes, "Bank mismatch against the trim range"), and the fixed leg became 8
units on the same unit, so codes 2 to 29 span 10 to 37 units. The range bench fits F + S/(8 + code)
from here on. Range bench on the extracted core, ``signoff sim benches/blocks/blocks.toml range``
at each corner (2026-12-21, 22:01 to 22:21 UTC, 6 to 10 minutes a corner on one core, four runs at
once), with ring count, rise and lobe as in the table above. Need is the bank current for the
target of 331 periods, from half the ring period fitted through the search counts at codes 2 and 29
(as above) and, nearer the answer, through the third run and whichever of codes 2 and 29 lies on
the target's other side. At slow_cold and slow_hot the nearer fit needs 0.7 and 1.4 units less,
because the top codes give the line less than their share of current (code 31 over code 0 is 4.35
at slow_hot on the bias bank bench, against 4.88 for an exact bank). The search keeps the largest
code whose count is at or below the target, which the nearer fit gives, and the lobe there is taken
from the lobe fitted through the same two runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring count, code 2 / 29
     - Lobe at P, code 2 / 29
     - F
     - Third run: code, search count, lobe, lobe less half ring
     - Need, units, fit through 2 and 29 / nearer fit
     - Search ends at code
     - Lobe there, ps
     - Step there, ps
   * - fast_low
     - 293.3 / 526.9
     - 642.9 / 339.2
     - 216.5
     - 4, 330.1, 566.4, -41.1
     - 12.24 / 12.06
     - 4
     - 566.4
     - 25.9
   * - fast_hot
     - 299.5 / 662.6
     - 649.5 / 271.9
     - 124.8
     - 3, 323.0, 602.5, -19.8
     - 11.37 / 11.38
     - 3
     - 602.5
     - 39.2
   * - typ
     - 247.3 / 503.6
     - 773.8 / 363.5
     - 193.2
     - 7, 323.6, 583.3, -36.3
     - 15.61 / 15.58
     - 7
     - 583.3
     - 23.1
   * - slow_high
     - 207.7 / 468.3
     - 931.0 / 396.9
     - 176.8
     - 11, 321.1, 592.8, -31.7
     - 19.45 / 19.92
     - 11
     - 592.8
     - 20.1
   * - slow_cold
     - 177.5 / 340.4
     - 1075.9 / 550.6
     - 316.8
     - 23, 323.6, 578.4, -39.9
     - 34.11 / 33.45
     - 25
     - 568.0
     - 4.7
   * - slow_hot
     - 197.7 / 340.8
     - 957.7 / 542.7
     - 355.1
     - 21, 324.1, 572.0, -45.4
     - 33.26 / 31.91
     - 23
     - 563.2
     - 4.0

The needs at the bank's own 3 sigma use the bank spread bench at the code where each corner ends
(2026-12-21, 22:13 to 22:14 UTC, 30 samples). A die whose combined ratio lies 3 sigma above the
samples' mean needs the nominal need divided by that ratio, and the lobe after its search is the
fitted lobe at its end code with its own current. Bounds are F0 + 2 = 10 and F0 + 29 = 37 units.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - NMOS, uA
     - PMOS, uA
     - Own sigma, NMOS / PMOS / combined, %
     - Need, units, nominal
     - Need at +3 sigma (end code)
     - Need at -3 sigma (end code)
     - Lobe after the search, nominal / +3 / -3 sigma, ps
     - Lobe sigma, ps
   * - fast_low
     - 4
     - 146.7 (4.5)
     - 140.9 (2.9)
     - 2.34 / 1.45 / 1.69
     - 12.06 to 12.24
     - 11.46 to 11.63 (3)
     - 12.68 to 12.87 (4)
     - 566.4 / 578.7 / 583.7
     - 5.7
   * - fast_hot
     - 3
     - 141.1 (4.5)
     - 130.8 (2.8)
     - 2.42 / 1.46 / 1.73
     - 11.37 to 11.38
     - 10.79 to 10.80 (2)
     - 11.98 to 11.99 (3)
     - 602.5 / 623.4 / 627.7
     - 7.9
   * - typ
     - 7
     - 161.7 (5.4)
     - 155.5 (3.4)
     - 2.45 / 1.39 / 1.70
     - 15.58 to 15.61
     - 14.80 to 14.83 (6)
     - 16.39 to 16.42 (8)
     - 583.3 / 589.9 / 578.2
     - 6.0
   * - slow_high
     - 11
     - 176.2 (6.7)
     - 170.4 (4.4)
     - 2.69 / 1.54 / 1.87
     - 19.45 to 19.92
     - 18.40 to 18.85 (10)
     - 20.59 to 21.10 (13)
     - 592.8 / 592.3 / 575.9
     - 7.2
   * - slow_cold
     - 25
     - 278.3 (8.7)
     - 290.6 (6.6)
     - 1.95 / 1.10 / 1.32
     - 33.45 to 34.11
     - 32.16 to 32.79 (24)
     - 34.81 to 35.50 (26)
     - 568.0 / 566.7 / 569.7
     - 2.1
   * - slow_hot
     - 23
     - 263.9 (5.5)
     - 279.4 (4.4)
     - 1.34 / 0.77 / 0.91
     - 31.91 to 33.26
     - 31.04 to 32.35 (23)
     - 32.78 to 34.16 (24)
     - 563.2 / 559.8 / 562.6
     - 1.1

Every need lies within the bounds at nominal and at 3 sigma either side, the least being 10.79
units (fast_hot, 3 sigma strong, 0.79 units above F0 + 2) and the largest 35.50 units (slow_cold, 3
sigma weak, 1.50 units below F0 + 29). After the search the lobe at P lies between 559.8 ps
(slow_hot) and 627.7 ps (fast_hot). The low end does not come from the bank. The lobe at P less
half the ring period is about -45 ps at slow_hot, so at the target count the lobe there is 558.8
ps, and a die that ends just below the target count lands on it whatever its mismatch. At P the
window of 560 to 650 ps is missed there by 0.2 ps. The lobe rows are taken at the output, which
adds the H-bridge's share (design notes, "Bridge widening against the ring"), and in run I the
search at slow_hot ended about two codes below the code of the range bench's fit. One code moves
the lobe by 39.2 ps where fast_hot ends, against 33.1 ps in release 0.4, because fast_hot now ends
at 11.4 units instead of 14.25.
The pulser bench with its search (``signoff sim signoff/lompulse.toml pulser``, 2026-12-21, 22:57
to 23:24 UTC, one core a corner) ends at the codes that the nearer fit gives at fast_hot, typ and
slow_cold, and one code higher at slow_hot. Its output lobes lie within 560 to 650 ps at the
four locked corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Final code
     - Positive lobe, ps
     - Negative lobe, ps
     - Trim error, steps
     - TRIM_OK
   * - fast_hot
     - 3
     - 617.8 to 618.2
     - 624.2 to 624.4
     - 0.38
     - high
   * - typ
     - 7
     - 595.0 to 595.5
     - 600.6 to 601.0
     - 0.56
     - high
   * - slow_cold
     - 25
     - 565.8 to 567.5
     - 573.0 to 575.0
     - 0.35
     - low
   * - slow_hot
     - 24
     - 565.3 to 566.0
     - 569.0 to 569.9
     - 0.40
     - high

At slow_cold TRIM_OK stayed low after a search that ended 0.35 steps from the target. One code
moves the count there by about 2.8 periods, and the verify's counts at the final and the next
code did not straddle the target. The crossed corners have no pulser run.

Range of release 0.5
--------------------

The glitch generator's PMOS returned to minimum length behind a header, the H-bridge moved to
VDDO and VSSO, and every bench feeds its supply pins through 1 nH and 0.5 ohm. A lobe at a given
current then grew by about 30 ps, so the slow corners ran out of codes on the 8-unit leg. The
reference now has 30 fingers, a unit is two leg fingers of it (1.37 times the current of a unit
of 41), and the fixed leg is 6 units, so codes 2 to 29 span 8 to 35 units and the range deck fits
F + S/(6 + code). The target is 345 periods (trim logic, "Target above the slow corners' reach").

Range bench on the extracted core with the supply network, ``signoff sim
benches/blocks/blocks.toml range`` at the six corners (2026-12-21, 23:59, to 2026-12-22, 00:06 UTC, six runs at
once). Counts are periods in 400 ns, and the lobe is at P. The need for the target is the bank
current at 345 periods from half the ring period fitted through codes 2 and 29; at slow_hot the
count flattens at the top codes (343.9 at code 24, 349.2 at code 29), so that fit overstates its
need there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring count, code 2 / 29
     - Lobe at P, code 2 / 29
     - F, ps
     - Rise less half ring, code 2 / 29
     - Lobe at P less half ring, code 2 / 29
     - Need for 585 ps at P, units (code)
     - Need for 345 periods, units
   * - fast_low
     - 307.5 / 542.5
     - 647.7 / 364.5
     - 235.3
     - -53.5 / -50.7
     - -2.8 / -4.1
     - 9.65 (4)
     - 9.92
   * - fast_hot
     - 316.2 / 714.6
     - 641.5 / 282.6
     - 136.3
     - -26.6 / -36.3
     - 9.1 / -2.7
     - 9.09 (3)
     - 9.04
   * - typ
     - 260.9 / 536.8
     - 762.2 / 369.5
     - 209.0
     - -53.8 / -48.4
     - -4.4 / -3.1
     - 12.27 (6)
     - 12.62
   * - slow_high
     - 220.0 / 521.2
     - 897.9 / 374.7
     - 179.4
     - -58.9 / -51.1
     - -11.1 / -9.0
     - 14.85 (9)
     - 15.49
   * - slow_cold
     - 186.9 / 358.4
     - 1047.9 / 551.6
     - 337.3
     - -90.6 / -74.0
     - -22.0 / -6.5
     - 28.52 (23)
     - 30.62
   * - slow_hot
     - 206.9 / 349.2
     - 950.5 / 565.4
     - 382.0
     - -89.6 / -77.7
     - -16.1 / -7.4
     - 29.86 (24)
     - 33.04

The bank spread bench on this bank (2026-12-22, 00:13 to 00:17 UTC, 30 samples) gives a combined
sigma of 1.68 % at fast_hot (code 3) and 0.85 % at slow_hot (code 25), against 1.73 % and 0.91 %
on the 8-unit bank, whose diodes are the same; the other corners' sigmas are taken from the
section above. At 3 sigma either side the needs for 345 periods then run from 8.61 units
(fast_hot, 3 sigma strong, 0.61 units above F0 + 2) to 33.90 units (slow_hot, 3 sigma weak, 1.10
units below F0 + 29), and the needs for 585 ps at P from 8.65 to 30.64 units, so every locked and
crossed corner keeps its need inside the codes at nominal and at 3 sigma. F is still over its
bound at both slow corners, fast_hot and fast_low, and the rise less half the ring moves by 36.8
ps between fast_hot and slow_cold at code 2.
