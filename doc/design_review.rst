Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand. A second
reading of the plan added three cases (S1 to S3). Each row gives the failing case, its severity,
the fix that is now in the design and the test or run that covers it. A row whose cover is not
built yet names the entry of ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An ideal reference source keeps forcing current when the bias bank opens its path at
       power-down, so the pin is driven into a junction and the power-down figure is wrong.
     - serious
     - IREF comes from a kit PMOS mirror on a bench supply (``bench_iref``), so it stops when the
       pin rises. The pin current has its own 0 V source and is counted. The bias bank blocks the
       path with the pin at VDD.
     - powerdown bench (``idd_pd_na`` holds the pin current), pulser bench
       (``pulser.iref_pin_mv`` shows the pin inside the mirror's compliance)
   * - R2
     - RST_N rising right after PD falls, or PD inside the search, lets the search count on a bias
       that has not settled, and the code ends several steps off.
     - serious
     - 24 clock cycles of wait after reset or wake, 2 cycles after every code change, PD aborts
       the search and every wake runs a new search.
     - pulser bench (RST_N 100 ns after PD falls, a PD pulse inside the first search).
       The logic bench cases are pending (``logic_bench``).
   * - R3
     - At code 31 the verify step wrapped to code 0 and the trim figure passed with a negative
       value.
     - serious
     - No verify count at code 31, or at code 0 with the count above target. TRIM_OK stays low,
       CODE is restored after a verify, and the figure reads 99 when it can't be formed.
     - tests of the trim figure (``tests/test_trim.py``: missing verify window, swapped counts,
       verify at the wrong code). The logic bench with the range exhausted is pending.
   * - R4
     - The trim figure could not be formed from trim_ctrl's ports.
     - serious
     - The search counts once at the final code and once at CODE+1, and the bench measures the
       ring period on node B in those two windows, apart from the logic's counter.
     - pulser bench at every corner, ``tests/test_trim.py`` with known periods
   * - R5
     - Near code 29 one code step was about 1.4 counts, so the window phase decided the search.
     - serious
     - The divider's two flops are the two lowest bits of the count, about 310 counts at target.
     - pulser bench at four corners. The logic bench with steps finer than a count is pending.
   * - R6
     - The count window crossed clock domains unsynchronised, so a window closing on a carry
       could read a wrong count.
     - serious
     - Two-flop synchroniser of the window enable in the ring domain, the count read two clock
       cycles after the window closes, CLK and RING asynchronous.
     - pulser bench. Logic bench cases and the flow's constraints are pending.
   * - R7
     - TRIG held high across a wake gave a lobe of hundreds of nanoseconds, and TX_EN rising
       inside a trigger gave a short first lobe.
     - serious
     - An arm latch at the core's input, transparent only while TRIG is low, and READY and the
       arm dropped at PD.
     - pulser bench (TRIG held high across the wake, a trigger during the search), where any
       stray or malformed lobe group lowers ``pulser.doublets``
   * - R8
     - With VBN at VSS and VBP at VDD during power-down, starved nodes drift to mid-rail within
       tens of microseconds.
     - serious
     - At power-down VBN goes to VDD and VBP to VSS, so every stage is a plain inverter.
     - pulser bench (100 us power-down before the third trigger)
   * - R9
     - The logic's leakage was under-budgeted and not in the power-down figure.
     - serious
     - trim_ctrl at most 35 flops (34 in the RTL) with a share of 500 nA, and the synthesized
       netlist in kit transistors in the powerdown bench.
     - pending (``logic_leakage``): the powerdown bench holds only the clock-gate cell so far
   * - m1
     - The lobe error budget added systematic terms by root sum of squares and underrated the
       ring-to-lobe offset.
     - minor
     - Linear sums, a 40 ps offset term, the target centred at 585 ps, a search at every wake.
     - ``doc/error_budget.rst``
   * - m2
     - The ring was timed at 1.0 ns, slower than a search trial can run.
     - minor
     - The ring is timed as a 0.7 ns clock.
     - pending (``logic_flow``)
   * - m3
     - Doublets were not tied to their triggers, so a lost trigger and a stray doublet still
       scored three.
     - minor
     - One window after each trigger, and every other lobe group subtracts.
     - ``tests/test_doublet.py`` (lost trigger with a stray doublet scores one)
   * - m4
     - Line 1's output drove more loads than line 2's, so line 2 was faster.
     - minor
     - A buffered RING tap, and dummy loads on line 2's output equal to line 1's.
     - imbalance bench (RING tap loaded as in the macro)
   * - m5
     - The power figure could not see the logic.
     - minor
     - Its share (0.3 uW of clock into the clock gate, 0.03 uW leakage) is added to the figure
       as a computed line.
     - power bench (``power.logic_share_uw``)
   * - m6
     - The pulser run could take hours with a small step.
     - minor
     - An explicit maximum step (1 or 5 ns) in every transient.
     - CI's recorded run time
   * - S1
     - The window enable was synchronised to the divided ring, so the window only opened and
       closed on every fourth ring period while the divider kept running. Its two bits were
       arbitrary when read, and a search could end almost two steps off.
     - serious
     - The synchroniser is clocked by the undivided ring, and its output enables the divider,
       which clocks the counter. Both freeze when the window closes and hold the true count.
     - pulser bench at every corner (``pulser.trim_error_steps``)
   * - S2
     - Power-down current was budgeted and measured with CLK stopped, but a microcontroller may
       leave CLK running through power-down, and nothing closed the clock gate during it.
     - serious
     - CLK is blocked at the clock gate, the first gate it meets, while PD is high. The powerdown
       bench keeps the 20 MHz clock running and averages over two whole periods.
     - powerdown bench (with the kit clock-gate cell, held shut by PD)
   * - S3
     - Node A had no port on delay_line. Taking the line's input gave a DC lobe for TRIG held
       across a wake, and taking it after the select made the negative lobe longer by the select
       delay.
     - serious
     - delay_line has a TAP port after its select. P is formed from line 1's tap and B, N from
       line 2's tap and C, so both lobes span one line and the gap is line 2's select delay.
     - pulser and imbalance benches (``lobe_pos_ps``, ``lobe_neg_ps``, ``area_imbalance_pct``)

Changes after the review
------------------------

Three changes were made to the plan while the circuit was built. Each was worked through the
same cases as the review.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Cases worked through
     - Covered by
   * - delay_line2 takes TX_EN as its ARM instead of a tie to VDD, so it idles while the ring
       runs.
     - TX_EN rises only two clock cycles after RING_EN falls, when both lines have settled low, so
       line 2 never starts from a half-finished edge. TX_EN falling inside a doublet truncates
       line 2, but glitch_gen is gated by the same TX_EN. The input load of line 2 on B does not
       depend on ARM.
     - pulser bench (doublets after both searches), imbalance bench
   * - The ring runs only through each count window and the cycle after it, not for the whole
       search.
     - The counter is cleared asynchronously during the settling cycles, with no ring edge
       needed. The window synchroniser is flushed by the ring edges in the cycle after each
       window, before the ring stops, so it is low when the next window opens. The count freezes
       when the window closes and is read a cycle after the ring stops. The ring always starts
       from line 1 settled low, and its start-up falls inside every window alike, so it shifts
       every count the same way.
     - pulser bench at every corner (``trim_error_steps``)
   * - CLK passes an AND gate with PD ahead of the clock gate.
     - PD high holds the gate's output low, so nothing behind the pin toggles. PD falling opens the
       clock while the reset synchroniser is still held, so the first edges are clean.
     - powerdown bench (kit AND and clock-gate cells with the clock running)
