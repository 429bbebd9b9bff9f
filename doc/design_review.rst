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
     - pulser bench (RST_N 100 ns after PD falls, a PD pulse inside the first search), logic
       bench (a PD pulse inside a search, RST_N right after PD falls)
   * - R3
     - At code 31 the verify step wrapped to code 0 and the trim figure passed with a negative
       value.
     - serious
     - No verify count at code 31, or at code 0 with the count above target. TRIM_OK stays low,
       CODE is restored after a verify, and the figure reads 99 when it can't be formed.
     - tests of the trim figure (``tests/test_trim.py``: missing verify window, swapped counts,
       verify at the wrong code), logic bench with the range exhausted at both ends, and the
       planted logic fault (a verify step that keeps the next code)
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
     - pulser bench at four corners, logic bench with ring steps finer than a count
   * - R6
     - The count window crossed clock domains unsynchronised, so a window closing on a carry
       could read a wrong count.
     - serious
     - Two-flop synchroniser of the window enable in the ring domain, the count read two clock
       cycles after the window closes, CLK and RING asynchronous.
     - pulser bench, logic bench (window closing on the 95 to 96 and 255 to 256 carries), the
       flow's constraints and slack rows
   * - R7
     - TRIG held high across a wake gave a lobe of hundreds of nanoseconds, and TX_EN rising
       inside a trigger gave a short first lobe.
     - serious
     - An arm latch at the core's input, transparent only while TRIG is low, and READY and the
       arm dropped at PD.
     - pulser bench at every corner (TRIG held high across the wake and across READY, and a
       rising edge during the search), where any stray or malformed lobe group lowers the
       doublets figure
   * - R8
     - With VBN at VSS and VBP at VDD during power-down, starved nodes drift to mid-rail within
       tens of microseconds.
     - serious
     - At power-down VBN goes to VDD and VBP to VSS, so every stage is a plain inverter.
     - pulser bench at every corner (100 us power-down before its searches and triggers)
   * - R9
     - The logic's leakage was under-budgeted and not in the power-down figure.
     - serious
     - trim_ctrl at most 35 flops (34 in the RTL) with a share of 500 nA, and the synthesized
       netlist in kit transistors in the powerdown bench.
     - powerdown bench (the flow's netlist in kit-cell transistors behind logic_power's header)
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
     - flow bench (``flow.setup_slack_ns``, ``flow.hold_slack_ns``)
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
     - First a computed share of 0.33 uW. Now logic_power is transistors in the power bench,
       around the cosimulated switched part, whose own current is not simulated.
     - power bench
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

Review after the first landing
------------------------------

Release 0.1 was read again as a whole: cells, decks, logic, measurements, documents and the
waveforms of a clean-clone CI run. Each row gives the failing case, the fix in the present design
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The pulser deck took 75 to 112 minutes a corner and stopped at its limit at fast_hot, so
       CI could not hold it, let alone an extracted core.
     - serious
     - One search a deck, with reltol 1e-3, trtol or xtrtol 1 and a 20 ns maximum step, chosen
       against a tight reference. The pulser deck holds an aborted and a whole search after a
       100 us power-down (the wake deck is folded into it), and the power deck one search. The
       extracted core is simulated with its fingers merged (``layout/merge.py``). With
       logic_power in transistors the pulser takes about 57 minutes at typ on the extracted
       core, because no cheaper step setting holds the lobes within 2 ps and every device is
       evaluated at every time point. Not met.
     - time-step study in the design notes, CI's recorded bench times
   * - L2
     - At code 31 the ring counted 254.5 (slow_cold) and 261.0 (slow_hot) periods against a
       target of 301, so the search ran out of range at both slow corners.
     - serious
     - Not fixed after three recorded attempts. A replica select in the lobe path showed that the
       fixed delay (461 ps at slow_cold, 510 ps at slow_hot, against a 516 ps half period) must
       roughly halve at the slow corners, a starved select broke the lines' symmetry, and wider
       drivers with a 40-times mirror reach 267.8 periods at slow_cold against a target of 335
       on the extracted core.
     - pending (``lompulse:spec:trim_search``), design notes "Lobe against ring", "Tuning range,
       starved select" and "Tuning range on the extracted core"
   * - L3
     - Kit flops leak about 21 nA each at fast_hot, so an always-on trim_ctrl would add about
       1 uA to the power-down current.
     - serious
     - Every H-bridge predriver device that is off at power-down sits on a virtual rail that PD
       cuts, and the output NMOS share a footer, so the bridge draws 81.8 nA at fast_hot. The
       switched logic is the flow's netlist behind logic_power's header, and logic_power holds
       the clock entry, the reset synchronizer and the isolation. The whole macro draws 783.7 nA
       at fast_hot in power-down. The wider line drivers of the extracted core brought the analog
       blocks to 659 nA, over their 600 nA line of the budget.
     - powerdown bench at fast_hot, ``benches/blocks/hbridge.sp``; pending
       (``analog_powerdown``)
   * - L4
     - The line-to-line mismatch term (50 ps at 3 sigma) and two estimated terms left the lobe
       budget at 460 to 733 ps.
     - serious
     - The imbalance bench runs at trtol 1 and prints both lobe widths of every sample. On the
       extracted core the line mismatch is 47 ps at 3 sigma (9.6 ps sigma on the schematic), over
       the 25 ps that the starvers are sized for. The lobe budget keeps its open terms in the error
       budget.
     - imbalance bench (30 samples at typ), ``doc/error_budget.rst``; pending (``line_mismatch``)
   * - L5
     - The bias did not settle within two clock cycles after large code steps (code 8 counted
       289.4 after code 16 but 284.5 after code 7).
     - minor
     - A settling bench steps CODE through kit buffers and times the starving current into 0.1 of
       one code step. The slowest 16 to 8 step takes 12.3 cycles (slow_hot), so the settling wait
       is 13 cycles.
     - ``benches/blocks/settle.sp`` at the locked and crossed corners, pulser bench
   * - L6
     - The trigger buffer had four inverters where the specification names two stages.
     - minor
     - Two inverter stages. With the arm latch and select as load, the line delay for a 2 ns
       trigger edge differs from that for a 0.1 ns edge by -0.35 ps (typ) and -0.59 ps
       (slow_cold).
     - ``benches/blocks/trig_buf.sp``, the 0.1 and 2 ns triggers of the pulser bench
   * - L7
     - PD, RST_N and CLK came from ideal sources.
     - minor
     - Every bench input is fed through 50 ohm with real edges.
     - the decks in ``benches``
   * - L8
     - A runner of the project's own rebuilt the corner headers.
     - minor
     - Decks run through ``signoff sim``; the runner is gone.
     - ``make pulser``, ``make blocks``, ``make crossed``
   * - L9
     - The cosimulation block was written out in two decks.
     - minor
     - One subcircuit in ``benches/fixtures.inc``.
     - pulser and power decks
   * - L10
     - The main job took over an hour, and the tests needed packages that only CI installed.
     - minor
     - ``make pulser`` runs the pulser deck alone at one corner through ``signoff sim`` and plots the
       doublet, and ``make check`` installs the Python packages before the tests. The deck still
       takes about 57 minutes at typ on the extracted core.
     - both commands on a fresh clone with an empty HOME (``.ci/run``)
   * - L11
     - The power figure held a typed-in logic share.
     - minor
     - The power bench runs a search with logic_power in transistors around the cosimulated
       switched part, and its figure holds no computed share. The switched part's own current
       is not simulated there.
     - power bench
   * - L12
     - The output common mode moves by about 0.45 V with every lobe, and no limit covers it.
     - minor
     - No change to the circuit. The datasheet gives the common-mode waveform, its peak and its
       energy against the differential doublet at every corner.
     - ``doc/datasheet.rst`` ("Output common mode"), ``doc/plots.py``
   * - L13
     - Trimmed to the same ring count, the lobes were 574 to 576 ps at typ and 643 to 646 ps at
       fast_hot, because the ring's loop held the input select and the lobe did not.
     - serious
     - Not fixed in the present design. The replica-select redesign tracked the ring (lobe 68 ps
       above the half period at typ and fast_hot) but cannot land before the range closes,
       because its slow corners would end at code 31 with lobes near 755 ps. On the extracted
       core the lobes are 540 to 541 ps at typ and 584 to 588 ps at fast_hot after the search.
     - design notes "Lobe against ring"; pulser bench at every corner; pending (``lobe_tracking``)
   * - L14
     - Plain decks ran at ngspice's default trtol of 7, which misread a lobe by 50 ps at
       fast_hot.
     - serious
     - Every deck sets reltol 1e-3, trtol 1 (xtrtol 1 with XSPICE) and a 20 ns maximum step, within
       1.5 ps and 0.1 % of a reltol 1e-5 reference at typ and fast_hot. trtol 2 misread a lobe by
       3.9 ps at fast_hot.
     - time-step study in the design notes, imbalance bench
   * - P1
     - The budget summed to 201 ps against a 200 ps window and had no supply-drift term.
     - serious
     - The error budget measures the supply-drift term with VDD stepped by 5 % at a fixed code at
       every corner. The ring-to-lobe term stays open with L13.
     - ``doc/error_budget.rst``
   * - P2
     - WAKE_CYCLES + SETTLE_CYCLES - 1 in a 5-bit timer wraps from a settling time of 9 cycles.
     - serious
     - One 6-bit timer serves the wake wait, the settling wait and the count window, and two
       generate-time checks stop elaboration when a loaded value does not fit.
     - ``tests/test_trim_ctrl.py`` (search length for settling waits of 2, 12 and 40 cycles,
       and values of 0 and 41 refused), trim_error_steps in the pulser bench
   * - P3
     - The split wake deck still held two searches.
     - serious
     - The PD pulse falls inside the first count window of the pulser deck. The wake deck, which
       started in power-down with TRIG high, is now the start of the pulser deck, so the pulser
       deck holds one whole search after a 100 us power-down.
     - CI's recorded bench times
   * - P4
     - The powerdown deck cannot fire a pulse through logic_power once the switched logic is
       transistors.
     - minor
     - The powerdown deck holds no pulse and no fixed code. The switched domain powers up in
       reset, PD rises at 0.5 us, and the state after activity is covered by the pulser deck,
       which starts in a 100 us power-down.
     - powerdown bench
   * - P5
     - The output pair's sleep device alone cannot bring the analog blocks under 500 nA.
     - minor
     - The H-bridge draws 81.8 nA at fast_hot in power-down with its predrivers cut. The analog
       blocks draw 659 nA there.
     - ``benches/blocks/hbridge.sp``, powerdown bench; pending (``analog_powerdown``)
   * - X1
     - Corners that the locked table does not hold: fast devices at low supply and hot, slow
       devices at high supply and cold, passives at the opposite extreme.
     - minor
     - ``make crossed`` runs every block bench at the two crossed corners (fast_low, slow_high) and
       at slow_cold, and ``doc/crossed_corners.rst`` records the run. The line's rise against
       fall at slow_high (2.39 %), the bank's step at fast_low (4.56 %), the glitch generator's
       width error and the trim range at slow_cold fail there and are listed.
     - ``doc/crossed_corners.rst``; range bench; pending (``line_rise_share`` and
       ``trim_range_margin``, which replace the rise-to-fall and step rules after V1 and W6,
       ``glitch_width_error``, ``lompulse:spec:trim_search``)

Review of release 0.3
---------------------

Release 0.3 was read again as a whole, with its clean-clone CI run, the delay_line block bench at
the four locked and both crossed corners, and an inverter chain at fan-outs of one and four. The
README's commands were tried on a fresh clone. The changed plan (architecture, "Trim range and
tracking") was then read by itself, which added W1 to W7. Release 0.4 builds the fixes; run I is
the clean-clone ``.ci/run`` of release 0.4 (README, "Results"), and the range bench's figures are
on the extracted core (trim range, "Range of release 0.4"). A row whose figure still misses names
its entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The search ends at code 31 at both slow corners (267.8 and 267.4 counts against 335),
       because the line's delay that does not follow the bias (F) grows 2.9 times from fast_hot
       to slow_hot, and the bank spans only 2.04 in current between codes 2 and 29.
     - serious
     - The line's stage switches and threshold inverters are wide and its MOS capacitors gone,
       the bank has a 12-unit fixed leg on a unit of two reference fingers in 41 with a 40-times
       mirror, and the bridge passes the pulse at its width. On the extracted core every locked
       corner's search ends inside the bank with its target straddled (run I). F is still over
       300 ps at the slow corners.
     - range bench; pulser bench in run I (trim_search); pending (``line_fixed_delay``)
   * - V2
     - The ring's half period holds the input select and the lobe does not, so a common ring
       target moves the lobe by the select's spread over the corners (about 120 ps).
     - serious
     - Each lobe starts at a copy of its line's armed NAND ahead of the select, the select is two
       clocked inverters whose ring branch is near a fan-out of one, and a gap stage of two
       inverters sits ahead of delay_line2. The lobe at P less half the ring period lies within
       about 13 ps of typ over the six corners on the range bench; at the output the bridge's
       skew adds to it (design notes, "Bridge widening against the ring").
     - range bench; pulser bench in run I; pending (``lobe_tracking``)
   * - V3
     - ``make pulser`` stopped at once on a fresh clone, because it did not build the layout it
       simulates, and ``make blocks`` stopped on the missing cosimulation build. The main job
       took 47 minutes before its first figure.
     - serious
     - Every make target that simulates builds the cosimulation and the layout first. ``make
       doublet`` runs the macro at the typical search's code (7 in release 0.4, 12 in 0.3) with
       one trigger and prints the doublet's figures and plot (39 s on a fresh clone, empty HOME,
       2026-12-21, 09:36 UTC, release 0.3). ``make pulser`` stays the whole search.
     - ``make doublet`` and ``make check`` on a fresh clone with an empty HOME; the doublet
       bench and row doublet_single in every sign-off run
   * - V4
     - The power bench spent 69 CPU minutes on a search that adds nothing to its figure, since the
       cosimulated domain draws no simulated current.
     - minor
     - The switched outputs are held at the typical search's code by kit buffers on the switched
       supply (``bench_held_logic``), with logic_power in transistors: code 12 in release 0.3,
       where it read 25.49 uW at typ in about 2 minutes (25.5 uW after a search in run G), and
       code 7 in release 0.4.
     - power bench; row power_doublets
   * - V5
     - The merged extraction overstates the line mismatch, because copies made with m share one
       width and length draw.
     - minor
     - ``make layout`` also writes ``build/layout/core_fingers.spice``, the same extraction with
       every finger its own device, and the imbalance bench simulates it. Sigma of the lobe
       difference at typ and code 12: 10.9 ps there, 15.8 ps on the merged extraction, 13.9 ps
       with only the lines unmerged and 9.6 ps on the schematic (design notes, "Line mismatch
       on the merged extraction"). In run I, at code 5 and with release 0.4's starving current,
       sigma is 6.72 ps and 3 sigma 20.2 ps, within the 25 ps.
     - imbalance bench in every sign-off run (run I)
   * - V6
     - The pulser bench holds logic_power's function in the cosimulation, not its kit cells,
       because with the kit cells the transient stopped at both slow corners.
     - minor
     - Not traced yet. The power and powerdown benches hold the kit cells.
     - pending (``logic_power_in_pulser``)
   * - W1
     - With F at 110 ps, a 585 ps lobe at fast_hot needs about 21.8 units against today's fixed
       leg of 24, so the search would end at code 0 above its target.
     - serious
     - The fixed leg is 12 units of a unit 2.4 times release 0.3's starving current, set so that
       the corners' spread of need on the extracted core leaves about two codes at each end (design
       notes, "Bank unit set on the extracted needs"). The range bench prints each corner's need.
     - range bench; pulser bench in run I; pending (``trim_range_margin`` where a corner's margin
       is under two codes)
   * - W2
     - The line, the glitch generator and the trigger buffer each kept a bound of their own beside
       the 20 ps tracking term that claimed to hold them, so the sum reached 493 to 707 ps.
     - serious
     - The error budget has the plan's table, each bound from a named run, with the tracking term
       measured at the output after the search in run I, where the bridge's share is larger than
       its 3 ps.
     - ``doc/error_budget.rst``; pending (``lobe_tracking``, ``glitch_width_error``)
   * - W3
     - A replica of the select on the B branch removes the gap between the lobes, so a mismatch
       sample with the replica 3 ps slow overlaps P and N.
     - serious
     - The matching gate (a copy of each line's armed NAND) sits behind a gap stage of two
       inverters ahead of delay_line2, whose devices keep their own fingers in the imbalance
       bench's extraction. The imbalance bench prints the gap from P falling to N rising for
       every sample, and the pulser bench's doublet count fails on an overlap at every corner.
     - imbalance bench (``lobe_gap_ps``); pulser bench's doublet count
   * - W4
     - The settling and wake waits were set on the old bank, and a 14-unit fixed leg slows the
       bias after the 16 to 8 step at fast_hot by up to 1.45 times.
     - serious
     - The settling bench also steps 8 to 4 and 3 to 4 and wakes from power-down at both low
       codes. On the changed bank, with the reference at 4.5 uA, the worst step takes 10.3
       cycles (16 to 8, fast_hot) against the 13 of the settling wait, and the worst wake 14.8
       cycles against the 37 of the wake and settling waits, so both waits stay.
     - settle block bench (2026-12-21, 14:14 UTC; design notes, "Bridge widening against the
       ring")
   * - W5
     - A bank leg that follows VDD narrows the range between the crossed corners and adds to the
       lobe's supply sensitivity.
     - serious if used
     - No such leg is built. A leg that follows process and temperature only remains the last
       resort of the plan.
     - range bench at the crossed corners, if such a leg is built
   * - W6
     - A switching threshold moved off mid-supply takes from the rising delay what it adds to the
       falling one, so the ring sees no saving.
     - minor
     - Thresholds stay at mid-supply. The rule becomes the rising delay less half the ring
       period within +/- 6 ps of its typical value, which the range bench prints.
     - range bench; pending (``line_rise_share``), because the select is now in the lobe's
       span and not in the rising delay from TAP1
   * - W7
     - The power bench could pass with no pulses, and its constant code can go stale.
     - minor
     - The power bench counts the doublets in its two averaged periods and prints its code.
       Row power_doublets holds the count at exactly 2.
     - power bench; row power_doublets

Review of release 0.4
---------------------

Release 0.4 was read as a design review, with its clean-clone CI run, a 30-sample run of the bias
bank with starver replicas, and the doublet bench with 1 nH and 0.5 ohm in series with the supply
pins. The changed plan (architecture, "Margins, supplies and the drawn macro") was then read by
itself, which added Y1 to Y5. Release 0.5 builds the fixes on the schematic parts and in the
drawn core. Run L is the clean-clone ``.ci/run`` of release 0.5 (README, "Results"). A row whose
figure still misses names its entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The starvers mirror 40 times from one 0.2 by 0.5 um NMOS diode, whose current spreads by
       9 % (one sigma) over 30 samples at fast_hot, so a strong die at fast_hot needs fewer units
       than the fixed leg gives and its search ends at code 0.
     - serious
     - Each diode is a stack of five segments of the starver's own 1u/0.5u finger (two fingers a
       segment in the PMOS), so the mirror stays 40 with 25 times the gate area and the combined
       sigma falls to 0.9 to 1.9 %. The unit is two reference fingers in 30 and the fixed leg 6
       units, and every locked and crossed corner's need lies inside F0 + 2 and F0 + 29 at
       nominal and at 3 sigma either side (8.61 to 33.90 units for the target).
     - bank spread bench and range bench (trim range, "Range of release 0.5"); pulser bench in
       run L (trim_search, trim_ok_high)
   * - X2
     - The whole macro reads 938.9 nA at fast_hot, and the bench reads before the bridge's cut
       rails settle.
     - serious
     - The glitch generator's output side sits behind a header of its own, the dummy select is
       gate-only, the IREF pin switch is a short NMOS, and the powerdown bench starts from the
       settled rails and reads twice, 50 us apart. The lines stay on VDD, because a sleep device
       that drops 1 mV at the ring's current cuts their leakage only 1.3 times.
     - powerdown bench (rows powerdown_current, powerdown_settled); pending
       (``lompulse:spec:powerdown_budget``, ``analog_powerdown``)
   * - X3
     - The H-bridge's lobe current shares the lines' rails, and no bench has pin inductance; with
       1 nH and 0.5 ohm the lobes differ by 82 to 104 ps.
     - serious
     - The bridge runs on VDDO and VSSO with rails and straps of its own, the macro has MIM
       decoupling on VDD and VDDO (``cells/decap.sp``), and every bench that holds the transmitter
       feeds each supply pin through 1 nH and 0.5 ohm (``bench_supply``). The lobes still move by
       4 to 17 ps against an ideal supply.
     - every transmitter bench; row power_output_charge; pending (``supply_network_lobes``,
       ``decap_layout``)
   * - X4
     - The glitch generator's 0.2 um PMOS put a gate delay into the lobe that the ring does not
       hold.
     - serious
     - All four PMOS are at 0.13 um, and the header cuts their leakage instead.
     - glitch_gen block bench at the six corners; pending (``glitch_width_error``)
   * - X5
     - One code moves the lobe by 33.1 ps at fast_hot against the 30 ps step rule.
     - minor
     - The rule is the lobe window of 560 to 650 ps after the search, which the budget's terms sum
       to. On the widened unit one code moves the lobe by about 39 ps at fast_hot, which ends at
       code 2 with 666.8 ps in run L.
     - pulser bench at the four locked corners; pending (``lobe_window``)
   * - X6
     - Drift, the wake rule, the ring's bias shift, the glitch generator's width error and the
       crossed corners were measured on release 0.3's cells.
     - minor
     - ``make pulser_crossed`` runs the pulser with its search at fast_low and slow_high, and
       ``make drift`` the lobes at code 6 with VDD stepped, both run on release 0.5's cells and
       recorded with their dates. ``make crossed`` and the ring's bias shift were not run again.
     - ``doc/crossed_corners.rst``; ``doc/error_budget.rst``; pending (``ring_bias_shift``,
       ``glitch_width_error``)
   * - X7
     - The sign-off run holds 296 CPU minutes, over what a 2-core machine can finish in CI's time.
     - serious
     - The search counts five windows where it counted seven, and the pulser deck's READY and
       TRIM_OK bridges drive their pads without kit buffers. The tstep argument forces no time
       points (design notes, "Pulser bench time"). Each bench's time is in the README.
     - run L's bench times (README, "Results")
   * - X8
     - The documents do not serve an integrator yet.
     - minor
     - Release 0.6's datasheet.
     - not built yet
   * - X9
     - The emission of the sub-GHz doublet has no regulatory note.
     - minor
     - Release 0.6's datasheet.
     - not built yet
   * - X10
     - TRIM_OK stays low at both slow corners after searches that ended within a step, because
       the verify counts each code again and a second count can land one period on the other
       side of the target.
     - serious
     - TRIM_OK comes from the trials' own counts at the final code and the code above it, and
       only code 0 is counted once more (design notes, "TRIM_OK low after a search that ended
       within a step"). The logic bench checks TRIM_OK against those counts in every harness, and
       the planted fault trim_ok_at_top_of_range raises TRIM_OK at code 31.
     - row trim_ok_high at every corner; logic bench

Review of the changed plan
--------------------------

The plan's section "Margins, supplies and the drawn macro" was read by one reviewer who had no
part in it, by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - A 560 to 640 ps window could not hold its own terms at fast_hot.
     - serious
     - The window is 560 to 650 ps, and 515 to 695 ps with drift and mismatch.
     - pulser bench at the four locked corners; ``doc/error_budget.rst``
   * - Y2
     - A sleep device on a line cannot meet both a tight leakage share and the ring's current.
     - serious
     - The lines stay on VDD: a 500 um footer drops 0.63 mV at typ and 1.01 mV at fast_hot at the
       ring's current, but cuts the lines' leakage only from 539 to 418 nA, because it is mostly
       in off PMOS.
     - design notes, "Sleep device on the lines"; pending (``analog_powerdown``)
   * - Y3
     - The power figures would have left out VDDO.
     - serious
     - The power bench prints each pin's power and VDDO's charge per doublet, and the powerdown
       bench prints the VDD, VDDO and IREF pin currents and sums them.
     - row power_output_charge
   * - Y4
     - MOS decoupling across a live rail breaks the power-down limit.
     - serious
     - The macro's decoupling is MIM, and the bank's two capacitors are MIM.
     - powerdown bench
   * - Y5
     - The first fixes for the bank's mismatch had no route inside the budgets.
     - serious
     - The routes were costed (design notes, "Bank mismatch against the trim range"). The stacked
       diodes add no bank current and no leakage, and the settling waits stay.
     - bank spread bench; settle block bench
