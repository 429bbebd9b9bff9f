lompulse datasheet
==================

lompulse is an impulse-radio UWB transmitter hard macro for IHP SG13G2, made for the radios of
wireless-sensor microcontrollers. Each rising edge on TRIG sends one doublet into a 100 ohm
differential antenna: a positive lobe, a short gap and a negative lobe, each within the
specification's 500 to 700 ps, which puts most of the pulse energy between 100 and 960 MHz.
Every analog device is sg13_lv MOS at 1.2 V. Between pulses only the bias bank draws current, so
the energy of a pulse does not depend on the pulse rate.

Each lobe is the delay of one current-starved delay line, whose starved nodes are loaded by the
gates of their threshold inverters. The rising edge runs through delay_line1, a gap stage of two
inverters and delay_line2, and the NAND/NOR gates of the glitch generator turn the span of each
line into one lobe: a lobe starts at a copy of its line's armed NAND, ahead of the line's input
select, and ends at the line's output, so it spans what half a period of the trim ring spans.
The gap between the lobes is the delay of the gap stage. The H-bridge drives OUTP high and OUTN low during the positive lobe and the reverse
during the negative lobe, and holds both outputs low between pulses. The starving current comes
from a bias bank whose 5-bit code is set by a successive-approximation search in trim_ctrl. The
search closes delay_line1 into a ring and counts it against CLK, so the lobe width is trimmed at
start-up and at each wake.

.. code-block:: text

                    IREF  PD
                     |    |
                  +--v----v---+  VBN, VBP  +------------------------- core -------------------------+
                  | bias_bank |===========>|                  B              B_GAP              C   |
                  +-----^-----+            |  +-------------+ |   +-------+   |  +-------------+ |  |
                        | CODE[4:0]        |  | delay_line1 |-+-->|  gap  |---+->| delay_line2 |-+  |
   TRIG -->[trig_buf]---|------ A_IN ----->|->| SEL  FB = B |     | stage |      | ARM = TX_EN |    |
                        |                  |  +-------------+     +-------+      +-------------+    |
                 +------+------+ RING_EN   |  [arm_latch] [ring_buf]   A_IN, B, B_GAP, C, arm       |
                 | logic_power |---------->|                                v                       |
    CLK, RST_N ->|  always on  |<--RING----|                         +------------+ P, N +---------+|
    PD --------->| +---------+ |  TX_EN    |                         | glitch_gen |----->| hbridge ||--> OUTP, OUTN
                 | |trim_ctrl|-|---------->|                         +------------+      +---------+|
                 | |switched | |           +--------------------------------------------------------+
                 +-+---------+-+--> READY, TRIM_OK

The core (both delay lines, the input selects, the arm latch, the ring buffer, the glitch
generator and the H-bridge) is drawn as one cell of 320.1 by 56.7 um, with the starving devices
of the two lines interleaved in common-centroid order. The H-bridge runs on VDDO and VSSO,
which are tied to the supply of VDD and VSS outside the macro, with its own rails and straps in
the core. The trigger buffer, the bias bank, logic_power and the decoupling (100 pF of MIM
capacitance on VDD and 200 pF on VDDO, 199,920 um2) are added at the top level
(``cells/pulser.sp``).

trim_ctrl is SystemVerilog and is split in two. Its switched part (the search, the ring counter,
the divider, the window synchronizer and the clock gates) is synthesized by the kit's OpenROAD
flow into 225 cells with 34 flops on an 80 by 80 um core, and sits on a virtual supply behind
the PMOS header of logic_power. logic_power (``cells/logic_power.sp``) is always on. It holds the
header, the AND of CLK with not PD, a two-flop reset synchronizer and nine AND gates that isolate
CODE, RING_EN, TX_EN, READY and TRIM_OK, all of them kit cells.

.. image:: core_layout.png
   :width: 100%
   :alt: drawn core, devices and routing

The figures in this datasheet come from run L unless they name another source. Run L is the
``.ci/run`` of commit e71a3b9 in a clean clone with an empty HOME (2026-12-22, from 01:13 UTC).
Its pulser, power and powerdown testbenches simulate the extracted core (capacitance only,
fingers merged), and its imbalance testbench the same extraction with every finger its own
device, each with the trigger buffer, the bias bank and the decoupling as schematics with
estimated wire loads, so signoff labels their figures "schematic". Every testbench that holds the
transmitter feeds VDD, VSS, VDDO and VSSO each through 1 nH and 0.5 ohm from its source, with no
decoupling outside the macro. The pulser testbench runs logic_power's function (clock entry,
reset synchronizer and isolation) in the Icarus cosimulation together with the whole of
trim_ctrl, and kit buffers drive the logic's outputs into the transmitter. It does not hold
logic_power's kit cells, because with them on the clock its transient stopped with too small a
time step at both slow corners. This is an open item (see `Unmet`_). The power testbench holds
logic_power in transistors with the switched outputs held at code 6, and the powerdown testbench
holds logic_power and the flow's netlist of the switched logic as kit-cell transistors. The model
bench fits its parameters to the extracted core with kit buffers in place of the logic's
outputs. The plots of this datasheet, and the figures marked ``make plots``, come from run L's
pulser waveforms at the four locked corners through ``doc/plots.py``.

Operation
---------

Doublet
~~~~~~~

While READY is high, a rising TRIG edge passes the trigger buffer and the arm latch into
delay_line1. The positive lobe P lasts from the armed edge at delay_line1's input (A_IN, through
a copy of the line's armed NAND) until the edge leaves delay_line1 at B, and the negative lobe N
from the edge at delay_line2's input (B_GAP, after the gap stage) until it leaves delay_line2 at
C, so each lobe spans one line with its input select. P and N do not overlap. The falling TRIG edge runs through both lines without
forming a lobe. The delay from TRIG to the doublet and the gap between the lobes are given under
`Timing`_, and the doublet at each locked corner is shown below.

.. image:: doublet_corners.png
   :alt: OUTP - OUTN of the first armed doublet at the four locked corners, run L

Trim search
~~~~~~~~~~~

A search runs after RST_N rises and after each wake from power-down. logic_power's reset
synchronizer releases the switched part of trim_ctrl from reset on the second CLK rising edge
after that. trim_ctrl then holds TX_EN low, waits 24 CLK cycles for the bias to
settle and decides the five bits of CODE from the most significant one down, starting at code
16. Each trial waits 13 CLK cycles after the code change, raises RING_EN, which closes
delay_line1 into a ring through its input select, and counts the ring over eight CLK cycles
(400 ns). The ring stops one cycle after the window closes, and the count is read one cycle after
that. A larger code gives more starving current and a larger count. A bit is kept when the count
is at or below the target of 345 ring periods, so the search ends on the largest code whose ring
is no faster than the target.

The final code is the last trial that was kept, and the code above it is the last trial that
was dropped, so the search has counted both sides of the target by the time the trials end and
raises TRIM_OK from those two counts without counting again. A second count of either code could
land one ring period on the other side of the target, because a code moves the count by only two
or three periods at the slow corners. Code 0 is never a trial, so when every trial is dropped the
search counts code 0 once more and raises TRIM_OK only if that count is at or below the target.
When every trial is kept, the search ends at code 31 with no code above it and TRIM_OK stays low.
READY and TX_EN rise 14 cycles after RING_EN falls for the last time, and trim_ctrl then gates its
clock off.

A whole search takes 152 CLK cycles (7.6 us at 20 MHz), and one that counts code 0 again 175.
PD aborts a search at any point, and the search that follows PD
falling starts again from the reset synchronizer.

.. image:: search_typ.png
   :alt: CODE, the ring count of each window and READY during the search at typ

The trace shows the pulser testbench at typ (run L), which wakes at 100 us with RST_N rising 0.1 us
later. The short RING_EN pulse at 102.0 us belongs to the search that started then, and a PD pulse
from 102.1 to 102.3 us aborts it. The whole search after it counts five windows (grey: 465.1,
371.3, 303.1, 339.4 and 355.9 periods at codes 16, 8, 4, 6 and 7), ends at code 6 and raises READY
at 109.96 us. CODE reads 0 while PD is high, because the isolation holds it low.

Power-down and wake
~~~~~~~~~~~~~~~~~~~

PD high drops READY and the arm, aborts a search in progress, opens the IREF path in the bias
bank and turns all four H-bridge output devices off, so OUTP and OUTN float. It also drives VBN
to VDD and VBP to VSS, so each starved stage becomes a plain inverter that holds its level
through a long sleep. In logic_power, PD stops CLK at its first gate, resets the synchronizer,
which holds the switched domain in reset and its outputs isolated low, and opens the PMOS header
of the switched supply.

PD low restores the bias and the switched supply. The switched domain comes up in reset whatever
state its flops power up in, logic_power releases it two CLK edges later, and the search of a
wake follows. Triggers are accepted again when READY rises. The pulser testbench starts in a
100 us power-down with CLK stopped until 1 us before the wake. At every locked corner in run L
the starved stages held their levels through it, and the wake's search and doublets were clean.
Because that testbench runs logic_power's function in the cosimulation, the switched supply
rising behind the header at a wake is not simulated in transistors.

Trigger rules
~~~~~~~~~~~~~

- Only a whole rising edge taken while the macro is armed fires a doublet. The arm latch is
  transparent only while TRIG is low.
- TRIG edges during a search fire nothing, because TX_EN keeps the arm, the glitch generator and
  delay_line2 idle while the ring runs.
- A TRIG held high across a wake, or across READY rising, fires nothing, and neither does its
  falling edge. The next rising edge fires.
- Edges of 0.1 to 2 ns are allowed. Measured from the start of each edge, a 2 ns edge starts the
  doublet 1.04 (fast_hot) to 1.29 ns (slow_cold) later than a 0.1 ns edge (run L, ``make plots``),
  of which 0.95 ns is the later mid-point of the slower edge. The lobes of the three armed triggers
  of the pulser testbench lie within 1.1 ps of each other at typ, 3.0 ps at slow_cold, 1.4 ps at
  slow_hot and 0.7 ps at fast_hot (run L).

The pulser testbench at each corner holds TRIG high from inside the power-down across the wake
and the aborted search, drops and raises it during the whole search, holds it across READY
rising and then sends three armed triggers (0.1, 2 and 0.1 ns edges). Any doublet or lobe outside
the windows of the three armed triggers would lower its doublet count.

Clock
~~~~~

CLK is needed from RST_N rising or PD falling until READY rises, and may stop or keep running
after that. While PD is high, CLK is stopped at logic_power's input gate, so it may keep running
through power-down, and the power-down figure is taken with it running. The count window is eight
CLK periods, so the trimmed lobe width scales with the CLK period. A CLK that runs 1 % slow leaves
lobes about 1 % wider after the search.

Timing
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Value
     - Source
   * - reset synchronizer after PD falling or RST_N rising
     - 2 CLK rising edges
     - ``cells/logic_power.sp``
   * - wake wait, settling wait, count window
     - 24, 13 and 8 CLK cycles
     - ``rtl/trim_ctrl.sv``
   * - PD falling to the first RING_EN
     - 1.91 us (typ)
     - run L, ``make plots``, PD falling at 102.3 us
   * - PD falling to READY, whole search
     - 7.66 us (every locked corner)
     - run L, ``make plots``
   * - start of a 0.1 ns TRIG edge to the positive lobe's half-peak rise
     - 610 ps (typ), 945 ps (slow_cold), 935 ps (slow_hot), 448 ps (fast_hot)
     - run L, ``make plots``
   * - gap between the lobes at half peak
     - 141 ps (typ), 276 ps (slow_cold), 264 ps (slow_hot), 89 ps (fast_hot)
     - run L, ``make plots``

The first RING_EN comes two synchronizer edges and 37 cycles of waiting after PD falls.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 17 13 13 13 13 13 18

   * - Row
     - Limit
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
     - Source
   * - doublets (main_typ, main_corners)
     - exactly 3
     - 3
     - 3
     - 3
     - 3
     - extracted core
   * - positive lobe width
     - 500 to 700 ps
     - 603.6 to 604.6
     - 572.7 to 573.8
     - 584.2 to 585.6
     - 666.2 to 666.8
     - extracted core
   * - negative lobe width
     - 500 to 700 ps
     - 604.0 to 604.1
     - 572.8 to 575.8
     - 584.4 to 584.9
     - 665.9 to 666.3
     - extracted core
   * - output swing, peak to peak
     - at least 400 mV
     - 1013
     - 694
     - 642
     - 1314
     - extracted core
   * - energy in 100 to 960 MHz
     - at least 50 %, stretch 65 %
     - 90.4
     - 93.5
     - 94.0
     - 89.7
     - extracted core
   * - trim error (code steps)
     - at most 1
     - 0.34
     - 0.02
     - 0.28
     - 0.96
     - extracted core, logic in d_cosim
   * - final code, TRIM_OK
     - 
     - 6, high
     - 23, high
     - 25, high
     - 2, high
     - extracted core, logic in d_cosim
   * - lobe less half the ring period at the final code (positive lobe)
     - 
     - +15.3
     - -5.8
     - +6.4
     - +38.1
     - extracted core, logic in d_cosim
   * - lobe-area imbalance, 30 mismatch samples
     - at most 10 %
     - 2.27 worst
     - 
     - 
     - 
     - extracted core, every finger its own device
   * - average power at 1 MHz (uW)
     - at most 60
     - 27.73
     - 
     - 
     - 
     - extracted core, logic_power in transistors, switched outputs held at code 6
   * - VDDO charge per doublet (project row)
     - at least 3.5 pC
     - 7.00
     - 
     - 
     - 
     - extracted core, switched outputs held at code 6
   * - power-down current (nA)
     - at most 1000, project budget 650, stretch 100 at 85 C
     - 
     - 
     - 18.3
     - 866.5
     - extracted core, all logic in transistors
   * - model lobe width against the extracted core
     - within 8 %
     - 2.74
     - 0.34
     - 0.19
     - 2.54
     - model
   * - model lobes after its own search (project rows)
     - 500 to 700 ps
     - 618.9, 620.0
     - 578.9, 576.5
     - 591.4, 591.1
     - 622.4, 622.5
     - model
   * - lobe-area imbalance of the core at a fixed bias (project row)
     - at most 10 %
     - 1.24 to 2.68 over the four corners
     - 
     - 
     - 
     - layout

The figures are from run L. *Extracted core* marks a figure of the whole pulser on the extracted
core with 1 nH and 0.5 ohm on every supply pin, *layout* one of the extracted core alone, and
*model* one of the real-number model. signoff labels the pulser, imbalance and model figures
"schematic", because the trigger buffer, the bias bank, logic_power and the decoupling are not
drawn yet. Every search ends inside the bank and raises TRIM_OK, and after it the lobes lie
between 572.7 and 666.8 ps. fast_hot ends at code 2, because code 3 counts 346.1 periods against
the target of 345, and one code moves its lobe by about 39 ps (model fit), so its lobes lie above the plan's
window of 560 to 650 ps (see `Unmet`_). The lobe less half the ring period is printed by the
pulser testbench and is held to +/- 20 ps about typ by the plan; fast_hot is 22.8 ps from typ.

Each pulser figure is given for the three armed triggers of the run (two with 0.1 ns edges, one
with a 2 ns edge), as a range where they differ. The swing and the band energy are the least of
the three. The trim error is \|N_target - N(CODE)\| over N(CODE+1) - N(CODE), from the ring
period on node B in the windows where the search counted the final code and the code above it,
and reads 99 where the search ran out of range; it did not in run L. The doublet count
subtracts any stray lobe group, so the held TRIG and the edges during the search fired nothing at
every locked corner.

The logic rows have no corner. The logic bench and the reset test of trim_ctrl in Icarus give no
failure and no unknown output, and the kit's OpenROAD flow on the switched part gives a setup
slack of +0.126 ns, a hold slack of +0.114 ns (the worse of the slow and fast library corners,
with a 5 % derate) and no routing violation. The planted faults (IREF switch always on, TRIM_OK
raised at the top of the range, a slip in the length of the line's second NMOS starver, and a
rail strap short in the core's layout) were each caught in run L.

.. image:: doublet_spectrum.png
   :alt: energy spectral density of one doublet at typ and fast_hot with the band marked

The spectrum is taken over the first armed doublet of the run with the same transform as the
band-energy figure. fast_hot is shown beside typ because it keeps the least energy in the band.

Power
-----

At 1 MHz and typ the VDD pin takes 13.19 uW, the VDDO pin 8.40 uW and the IREF pin 6.14 uW,
27.73 uW in all (run L, power testbench), and VDDO gives 7.00 pC a doublet. The testbench holds
the switched logic's outputs at code 6, where the typical search of run L ends, with kit buffers
on the virtual supply, and keeps logic_power in transistors. The triggers start after the logic's
wake wait with CLK still running, and the average spans two whole periods, each holding one
doublet, which the testbench counts (row power_doublets). The switched logic's own
current is not in the figure. That current is the CLK it still receives at its closed clock gate
after READY (about 0.3 uW by the estimate of the design review, m5) and its leakage. Between
pulses the bias bank and the reference are the only static load, so the average power falls
toward that floor at low pulse rates. The model's record of power against pulse rate is under
`Model`_.

Power-down
----------

The power-down figure is the supply current plus the IREF pin current, averaged over two whole
CLK periods 22 us and again 72 us after the start, with PD high from the start and CLK running
for eight periods ahead of each average. It holds the analog blocks, the IREF pin, logic_power
and its header, and the flow's netlist of the switched logic as kit-cell transistors on the
virtual supply. The cut rails of the bridge and the glitch generator, the virtual supply and the
outputs start at the values of a dc solve, because the rails settle over milliseconds (design
notes, "Power-down figure read before the rails settled"). No search and no pulse run in this
testbench, and the state after a search is covered by the 100 us power-down at the start of the
pulser testbench.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 35

   * - Corner
     - Supply pin
     - IREF pin
     - Virtual supply of the switched logic
   * - fast_hot
     - 880.9 nA
     - 7.0 nA
     - 3.6 mV
   * - slow_hot
     - 34.0 nA
     - 0.3 nA
     - 3.3 mV

The figures are from run L, with VDD, VDDO and IREF each through its own 0 V source and the
supply steady from the start. The two readings differ by 0.012 % at fast_hot and by 0.30 % at
slow_hot. The budget below is kept at fast_hot, where the limit applies.

.. list-table::
   :header-rows: 1
   :widths: 36 18 46

   * - Part at fast_hot
     - Budget
     - Figure
   * - analog blocks
     - 400 nA
     - over its budget: both delay lines draw 539.1 nA at power-down as schematics, the glitch
       generator 18.4 nA and the dummy select 1.0 nA (design notes, "Sleep device on the lines")
   * - of which the H-bridge
     - 100 nA
     - 87.1 nA at the VDDO pin (run L)
   * - of which the delay lines
     - 200 nA
     - 539.1 nA, on VDD
   * - IREF pin
     - 3 nA
     - 1.45 nA, with the pin at VDD (run L)
   * - logic_power's always-on cells
     - 150 nA
     - 124 nA for this line and the next together in release 0.3, by difference (run G's total
       less run D's analog blocks and pin); not measured again
   * - header with the switched logic off
     - 97 nA
     -
   * - total
     - 650 nA (limit 1000 nA)
     - 866.5 nA (VDD 777.9, VDDO 87.1, IREF 1.45), over the budget's total and within the limit

Release 0.4's wider line, select and glitch generator raised the total from 783.7 nA (run H) to
1074.8 nA before the glitch generator's and the select's enable PMOS went to 0.2 um, and it was
938.9 nA in run I, release 0.4's sign-off run. After release 0.4 the glitch generator's PMOS went back to 0.13 um behind
a header of its own, the dummy select became gate-only and the IREF pin switch a short NMOS, and
the bench reads 866.5 nA with the rails settled (run L). Kit flops leak about 21 nA each at fast_hot (design review, L3), which is why the 34
flops of the switched logic sit behind the header. The 100 nA stretch target at 85 C is met at
slow_hot and missed at fast_hot.

Output common mode
------------------

The H-bridge drives one output high and holds the other low through the antenna, so the common
mode (OUTP + OUTN)/2 rises with each lobe, falls back toward 0 V in the gap and returns to 0 V
after the doublet. It is a pair of positive pulses, one under each lobe, and no limit of the
specification covers it.

.. image:: common_mode_typ.png
   :alt: OUTP, OUTN and their mean during the first armed doublet at typ

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (``make plots``, run L)
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - common-mode peak (mV)
     - 497
     - 362
     - 356
     - 662
   * - common-mode energy over differential energy, same resistance
     - 0.82
     - 1.05
     - 1.20
     - 0.80
   * - share of the common-mode energy in 100 to 960 MHz (%)
     - 58.7
     - 55.8
     - 56.4
     - 60.7
   * - common mode against the doublet, both in band (dB)
     - -2.7
     - -2.0
     - -1.4
     - -2.7

Referred to the same resistance, the in-band common mode is only 1.4 to 2.7 dB below the doublet,
so whatever follows the macro must reject it. A balun or common-mode choke with R dB of common-mode
rejection in the band leaves the common mode at least R + 1.4 dB below the doublet. An antenna fed
directly is driven in its common mode against the board ground, which the testbenches do not model.
They load the common mode with the two 300 fF pad capacitances only.

Lobe drift and the wake rule
----------------------------

The search sets the lobe at the supply and temperature of the wake, and the lobe then follows
both until the next wake. The figures below are from ``make drift`` on release 0.5's cells (run
L's commit, 2026-12-22, 00:41 to 00:54 UTC): the imbalance deck without mismatch on the extracted
core with the supply network, at code 6, where typ's search ends. The slow corners end near code
24, where less of the lobe follows the bias, so their slope there is smaller than at code 6.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Corner
     - Positive lobe against VDD
     - Slope
   * - typ
     - 623.3, 605.4, 592.1 ps at 1.14, 1.2, 1.26 V
     - 3.1 ps per % of VDD
   * - slow_cold
     - 823.0, 786.4 ps at 1.08, 1.134 V
     - 7.3 ps per %
   * - slow_hot
     - 775.3, 740.7 ps at 1.08, 1.134 V
     - 6.9 ps per %
   * - fast_hot
     - 512.1, 510.3 ps at 1.254, 1.32 V
     - 0.4 ps per %

The lobe falls as VDD rises. The slow_cold and slow_hot rows differ only in temperature.

A new search is needed (a PD pulse, which costs one search of about 8 us) when VDD has moved by
more than 2.7 % or the temperature by more than 20 C since the last one. The supply term then
stays within the 20 ps of the lobe-width error budget at the steepest corner of the run,
slow_cold at code 6. The table's slow_cold and slow_hot rows give 823.0 ps at -40 C and
775.3 ps at 85 C at 1.08 V, 47.7 ps over 125 C, so the 20 C rule adds a temperature term of
about 7.6 ps to the supply term of up to 19.7 ps, and the two together are not held within the
budget's 20 ps. A change of IREF between searches moves the starved part of the lobe and has not
been simulated.

Model
-----

The real-number model (``model/lompulse.sv``) is a SystemVerilog pulser for Icarus. It holds
the search logic as it is built, logic_power's clock entry, reset synchronizer and isolation as
behaviour, and a ring and doublet whose widths, levels, edges and energy come from runs of the
extracted core at codes 2, 16 and 29 at the same corner. Its ports, equations and fitted
parameters at each corner are given in the Real-number model page. The model bench runs the
model's own search, fires two triggers and runs the extracted core at the model's code, and its
figure is the worse lobe of the model against the transistors. The model's lobes and that figure
are in the table under `Results`_.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Model bench, ``make model`` of release 0.5
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - code after the model's search
     - 6
     - 23
     - 23
     - 3
   * - extracted core at that code (ps)
     - 604.5, 603.5
     - 577.0, 576.3
     - 590.2, 590.0
     - 607.0, 608.9
   * - model power at 1 MHz
     - 33.1 uW
     - 25.0 uW
     - 25.0 uW
     - 46.3 uW

The model bench of ``make model`` ran on 2026-12-22 from 01:15 to 01:20 UTC at the circuit of
run L. The model's lobes lie within 2.8 % of the extracted core at every corner, and its search
raises TRIM_OK at every corner. It ends at the transistors' code at typ and slow_cold, one code
higher at fast_hot and two codes lower at slow_hot, where a code moves the ring by about one
period.

The records that are too long for the transistor testbenches come from the model. The spectrum of a
1 MHz train of ten doublets and the average power from 10 kHz to 10 MHz are computed with the typ
parameters, and the lobe width against code is plotted at every corner with the fitted curve over
the extracted core's runs, with the 585 ps at the centre of the lobe budget marked. These records were
made by the ``make model`` above. Their figures are tabled in the Real-number model page,
"Records".

.. image:: model_psd.png
   :alt: power in each 1 MHz of a 1 MHz train of ten doublets, model at typ

.. image:: model_power.png
   :alt: average supply power of the model against pulse rate at typ

.. image:: model_lobes.png
   :alt: positive lobe width against code at each corner, extracted core and model fit

Integration
-----------

IREF
   The macro sinks 4.5 to 5.5 uA through IREF to VSS. The pin rises to at most 337 mV at typ,
   513 mV at slow_cold, 367 mV at slow_hot and 260 mV at fast_hot between the search and the
   last trigger (run L, pulser testbench), so a source fed from VDD must hold its current with
   0.56 V across it at 1.08 V. At power-down the pin rises to VDD and 1.45 nA flows at
   fast_hot (run L).
   The testbenches feed the pin from a kit PMOS mirror on a separate supply at VDD.

Outputs and pads
   Each output is loaded by an estimated pad capacitance of 300 fF, because the kit's bond pad
   model has none, and the antenna is a 100 ohm resistor between OUTP and OUTN. Bond wires, ESD
   protection and the antenna's reactance are not simulated. Both outputs float at power-down.

CLK, RST_N and PD
   The testbenches drive the inputs through 50 ohm with 200 ps edges (TRIG with 0.1 and 2 ns
   edges). CLK accuracy enters the lobe width one to one (see `Clock`_). CLK jitter is averaged
   over a 400 ns window.

Triggers
   The testbenches hold TRIG high for 10 ns and space triggers 500 ns apart (1 us in the power
   testbench). Shorter high or low times and rates above 2 MHz have not been simulated.

Supply
   The supply ramps in 200 ns in the testbenches and reaches each of VDD, VSS, VDDO and VSSO
   through 1 nH and 0.5 ohm, with no decoupling outside the macro. The lobes then come out 10.2
   and 4.4 ps longer at typ, and 14.7 and 17.4 ps longer at fast_hot, than with ideal supplies
   (see `Unmet`_).

Not covered
   Timing jitter and noise (ngspice devices are silent in transient), mismatch at corners other
   than typ, the crossed corners in the whole pulser (only the block testbenches run there), the
   trigger buffer, the bias bank and logic_power as drawn layout, logic_power's kit cells and
   header in the pulser testbench (see `Unmet`_), metastability in the synchronizers (the logic
   bench runs the behavioural description), and the switched logic's own current while it runs.

Unmet
-----

The rows and targets below are not met, with the best figure recorded for each. They stand in
``signoff/pending`` unless marked otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Item
     - Requirement
     - Best figure
   * - logic_power in the pulser testbench
     - logic_power as kit-cell transistors in the pulser testbench (design review, L3)
     - its function runs in the cosimulation instead. With its kit cells on the clock the
       transient stopped with too small a time step at a CLK rising edge early in the search at
       both slow corners (101.66 us at slow_cold, 104.96 us at slow_hot in run E), and the cause
       was not traced (design notes, "Time step lost at the slow corners with logic_power in
       transistors"). logic_power is in transistors only in the power (typ) and powerdown
       testbenches.
   * - power-down stretch
     - 100 nA at 85 C
     - 866.5 nA at fast_hot (18.3 nA at slow_hot), run L. A stretch row, printed only.
   * - power-down budget (project row powerdown_budget)
     - 650 nA for the whole macro at fast_hot
     - 866.5 nA in run L
   * - analog power-down share
     - 400 nA at fast_hot, of which the lines 200 nA
     - both lines draw 539.1 nA as schematics and stay on VDD (design notes, "Sleep device on the
       lines")
   * - lobes on the supply network
     - lobes within 3 ps of the ideal-supply run with 1 nH and 0.5 ohm on every supply pin
     - +10.2 and +4.4 ps at typ, +14.7 and +17.4 ps at fast_hot (doublet testbench at code 5,
       extracted core, 2026-12-21, 22:16 UTC, on the bank before the stacked diodes), from the
       bridge's trailing edges (design notes, "Lobe tail through the bridge's live rails"); not
       run again on the final bank
   * - lobe tracking
     - lobe less half the ring period within +/- 20 ps of its typical value at every locked and
       crossed corner
     - after the search in run L the positive lobe less half the ring period is +15.3 ps at typ
       and -5.8, +6.4 and +38.1 ps at slow_cold, slow_hot and fast_hot, 22.8 ps from typ at
       fast_hot. At P the range testbench gives -4.4 ps at typ and -22.0 ps at slow_cold at code 2
       (trim range, "Range of release 0.5")
   * - lobe window
     - lobes after the search within 560 to 650 ps at every corner, at nominal and at 3 sigma of
       the bank's mismatch
     - 666.8 ps at fast_hot in run L, which ends at code 2 with a step of about 39 ps; the other
       locked corners lie within 572.7 to 604.6 ps, and the pulser at the crossed corners with a
       target of 347 periods gave 615.8 ps (fast_low) and 609.5 ps (slow_high)
   * - line fixed delay
     - at most 300 ps at the slow corners and 110 ps at fast_hot and fast_low
     - 337.3 and 382.0 ps at slow_cold and slow_hot, 235.3 ps at fast_low and 136.3 ps at
       fast_hot, on the range testbench with the supply network
   * - glitch generator width error
     - within +/- 5 ps of its typical value
     - positive lobe 47.5 (fast_hot) to 107.8 ps (slow_cold) short of the line offset against
       64.0 ps at typ, in the glitch generator's block testbench at the six corners, schematic
       with the extracted wire loads (2026-12-21, 22:13 UTC, with the header after release 0.4)
   * - bias shift between ring and pulse
     - 6 ps
     - 31 ps at fast_hot, code 2 (design notes, "Ring faster than a lone pulse"), on release
       0.3's cells; not run again on release 0.4's or 0.5's
   * - rising delay against the ring
     - rising delay less half the ring period within +/- 6 ps of its typical value
     - -53.8 ps at typ and -26.6 (fast_hot) to -90.6 ps (slow_cold) at code 2 on the range
       testbench; the select lies in the lobe's span ahead of TAP1, so this rise leaves it out
   * - metastability of the window synchronizer (not in ``signoff/pending``)
     - shown in a testbench
     - not simulated, because the logic bench runs the behavioural description (design notes,
       "Metastability not simulated")
