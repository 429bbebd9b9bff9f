lompulse datasheet
==================

lompulse is an impulse-radio UWB transmitter hard macro for IHP SG13G2, made for the radios of
wireless-sensor microcontrollers. Each rising edge on TRIG sends one doublet into a 100 ohm
differential antenna: a positive lobe, a short gap and a negative lobe, each within the
specification's 500 to 700 ps, which puts most of the pulse energy between 100 and 960 MHz.
Every analog device is sg13_lv MOS at 1.2 V. Between pulses only the bias bank draws current, so
the energy of a pulse does not depend on the pulse rate.

Each lobe is the delay of one current-starved delay line with MOS-capacitor loads. The rising
edge runs through delay_line1 and then delay_line2, and the NOR/AND gates of the glitch generator
turn the span of each line into one lobe. The gap between the lobes is the input select delay of
delay_line2. The H-bridge drives OUTP high and OUTN low during the positive lobe and the reverse
during the negative lobe, and holds both outputs low between pulses. The starving current comes
from a bias bank whose 5-bit code is set by a successive-approximation search in trim_ctrl. The
search closes delay_line1 into a ring and counts it against CLK, so the lobe width is trimmed at
start-up and at each wake.

.. code-block:: text

                    IREF  PD
                     |    |
                 +---v----v---+  VBN, VBP  +---------------------- core ----------------------+
                 |  bias_bank |===========>|            TAP1       B          TAP2         C  |
                 +------^-----+            |  +-------------+  +-------------+                |
                        | CODE[4:0]        |  | delay_line1 |->| delay_line2 |                |
   TRIG -->[trig_buf]---|------ A_IN ----->|->| SEL  FB = B |  | ARM = TX_EN |                |
                        |                  |  +-------------+  +-------------+                |
                 +------+------+ RING_EN   |  [arm_latch] [ring_buf]   TAP1, B, TAP2, C       |
                 | logic_power |---------->|                           v                      |
    CLK, RST_N ->|  always on  |<--RING----|                    +------------+ P, N +---------+ |
    PD --------->| +---------+ |  TX_EN    |                    | glitch_gen |----->| hbridge |-|--> OUTP
                 | |trim_ctrl|-|---------->|                    +------------+      +---------+-|--> OUTN
                 | |switched | |           +--------------------------------------------------+
                 +-+---------+-+--> READY, TRIM_OK

The core (both delay lines, the input selects, the arm latch, the ring buffer, the glitch
generator and the H-bridge) is drawn as one cell of 243.8 by 56.7 um, with the starving devices
and MOS capacitors of the two lines interleaved in common-centroid order. The trigger buffer, the
bias bank and logic_power are added at the top level (``cells/pulser.sp``).

trim_ctrl is SystemVerilog and is split in two. Its switched part (the search, the ring counter,
the divider, the window synchronizer and the clock gates) is synthesized by the kit's OpenROAD
flow into 225 cells with 34 flops on an 80 by 80 um core, and sits on a virtual supply behind
the PMOS header of logic_power. logic_power (``cells/logic_power.sp``) is always on. It holds the
header, the AND of CLK with not PD, a two-flop reset synchronizer and nine AND gates that isolate
CODE, RING_EN, TX_EN, READY and TRIM_OK, all of them kit cells.

.. image:: core_layout.png
   :width: 100%
   :alt: drawn core, devices and routing

The figures in this datasheet come from run G unless they name another source. Run G is the
``.ci/run`` of commit 26bd542 in a clean clone with an empty HOME (2026-12-21, 04:19 to 05:37 UTC).
Its pulser, power and powerdown testbenches simulate the extracted core (capacitance only, fingers
merged), and the imbalance testbench of run H the same extraction with every finger its own
device, each with the trigger buffer and the bias bank as schematics with estimated wire
loads, so signoff labels their figures "schematic". The pulser testbench runs logic_power's
function (clock entry, reset synchronizer and isolation) in the Icarus cosimulation together with
the whole of trim_ctrl, and kit buffers drive the logic's outputs into the transmitter. It does
not hold logic_power's kit cells, because with them on the clock its transient stopped with too
small a time step at both slow corners. This is an open item (see `Unmet`_). The power testbench
holds logic_power in transistors with the switched outputs held at code 12, and the powerdown
testbench holds logic_power and the flow's netlist of the switched logic as kit-cell transistors.
The model bench fits its parameters to the extracted core with kit buffers in place of the logic's
outputs. The plots of this datasheet, and the figures marked ``make plots``, come from run G's
pulser waveforms at the four locked corners through ``doc/plots.py`` (run folder
``build/signoff/lompulse/spec``, run name "run G").

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - TRIG
     - input
     - A rising edge fires one doublet while READY is high. The falling edge fires nothing.
   * - PD
     - input
     - High for power-down. A falling PD starts a new search.
   * - RST_N
     - input
     - Low resets trim_ctrl. It may rise as soon as VDD is inside its range.
   * - CLK
     - input
     - 20 MHz, needed from RST_N rising or PD falling until READY rises
   * - IREF
     - input
     - Reference current of 5 uA (4.5 to 5.5 uA) sunk by the macro. At power-down the pin may rise
       to VDD.
   * - OUTP, OUTN
     - output
     - Differential doublet into 100 ohm. Both are low between pulses and high impedance at
       power-down.
   * - READY
     - output
     - The search has ended and triggers are accepted.
   * - TRIM_OK
     - output
     - The ring counts at the final code and at the code above it lie on either side of the
       target.

Operation
---------

Doublet
~~~~~~~

While READY is high, a rising TRIG edge passes the trigger buffer and the arm latch into
delay_line1. The positive lobe P lasts while the edge is inside delay_line1 (TAP1 high and B
low), and the negative lobe N while it is inside delay_line2 (TAP2 high and C low), so each lobe
spans one line. P and N do not overlap. The falling TRIG edge runs through both lines without
forming a lobe. The delay from TRIG to the doublet and the gap between the lobes are given under
`Timing`_, and the doublet at each locked corner is shown below.

.. image:: doublet_corners.png
   :alt: OUTP - OUTN of the first armed doublet at the four locked corners, run G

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
is at or below the target of 335 ring periods, so the search ends on the largest code whose ring
is no faster than the target.

The search then counts once at the final code and once at the code above it, restores the final
code and raises TRIM_OK when the two counts lie on either side of the target. Where the final code
is 31 with the count still below the target, or 0 with the count above it, there is no code to
verify, so the verify count is skipped and TRIM_OK stays low. READY and TX_EN rise 14 cycles after
RING_EN falls for the last time in either case, and trim_ctrl then gates its clock off.

A whole search takes about 200 CLK cycles (10 us at 20 MHz), and one with the verify count
skipped about 23 cycles less. PD aborts a search at any point, and the search that follows PD
falling starts again from the reset synchronizer.

.. image:: search_typ.png
   :alt: CODE, the ring count of each window and READY during the search at typ

The trace shows the pulser testbench at typ (run G), which wakes at 100 us with RST_N rising 0.1 us
later. The short RING_EN pulse at 102.0 us belongs to the search that started then, and a PD pulse
from 102.1 to 102.3 us aborts it. The whole search after it counts seven windows (grey), ends at
code 12 and raises READY at 112.26 us. CODE reads 0 while PD is high, because the isolation holds
it low.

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
100 us power-down with CLK stopped until 1 us before the wake. At every locked corner in run G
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
  doublet 1.04 (fast_hot) to 1.29 ns (slow_cold) later than a 0.1 ns edge (run G, ``make plots``),
  of which 0.95 ns is the later mid-point of the slower edge. The lobes of the three armed triggers
  of the pulser testbench lie within 1.1 ps of each other at typ, 1.3 ps at slow_cold, 2.4 ps at
  slow_hot and 0.3 ps at fast_hot (run G).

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
     - run G, ``make plots``, PD falling at 102.3 us
   * - PD falling to READY, whole search
     - 9.96 us (typ, fast_hot)
     - run G, ``make plots``
   * - PD falling to READY, verify count skipped
     - 8.81 us (slow_cold, slow_hot)
     - run G, ``make plots``
   * - start of a 0.1 ns TRIG edge to the positive lobe's half-peak rise
     - 774 ps (typ), 1208 ps (slow_cold), 1198 ps (slow_hot), 564 ps (fast_hot)
     - run G, ``make plots``
   * - gap between the lobes at half peak
     - 122 ps (typ), 224 ps (slow_cold), 214 ps (slow_hot), 78 ps (fast_hot)
     - run G, ``make plots``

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
     - 539.8 to 540.9
     - 628.7 to 629.9
     - 636.6 to 638.9
     - 583.5 to 583.8
     - extracted core
   * - negative lobe width
     - 500 to 700 ps
     - 540.9 to 541.0
     - 624.4 to 625.8
     - 634.1 to 634.3
     - 587.9 to 588.2
     - extracted core
   * - output swing, peak to peak
     - at least 400 mV
     - 1016
     - 705
     - 651
     - 1324
     - extracted core
   * - energy in 100 to 960 MHz
     - at least 50 %, stretch 65 %
     - 84.2
     - 94.1
     - 94.3
     - 83.9
     - extracted core
   * - trim error (code steps)
     - at most 1
     - 0.04
     - 99
     - 99
     - 0.39
     - extracted core, logic in d_cosim
   * - final code, TRIM_OK
     -
     - 12, high
     - 31, low
     - 31, low
     - 0, high
     - extracted core, logic in d_cosim
   * - lobe-area imbalance, 30 mismatch samples (run H)
     - at most 10 %
     - 2.94 worst
     -
     -
     -
     - extracted core, every finger its own device
   * - average power at 1 MHz (uW, run H)
     - at most 60
     - 25.49
     -
     -
     -
     - extracted core, logic_power in transistors, switched outputs held at code 12
   * - power-down current (nA)
     - at most 1000, stretch 100 at 85 C
     -
     -
     - 26.1
     - 783.7
     - extracted core, all logic in transistors
   * - model lobe width against the extracted core
     - within 8 %
     - 0.47
     - 0.94
     - 0.84
     - 1.48
     - model
   * - model lobes after its own search (project rows)
     - 500 to 700 ps
     - 542.9, 542.5
     - 624.5, 619.3
     - 631.3, 629.5
     - 575.3, 579.3
     - model
   * - lobe-area imbalance of the core at a fixed bias (project row)
     - at most 10 %
     - 0.45
     - 0.62
     - 0.63
     - 0.35
     - layout

The figures are from run G, except the two marked run H, the ``.ci/run`` of commit 0587b64 in
a clean clone with an empty HOME (2026-12-21, 10:06 to 11:28 UTC), whose other figures equal run
G's. *Extracted core* marks a figure of the whole pulser on the extracted core, *layout* one of the extracted core alone, and *model* one of the real-number model. signoff
labels the pulser, imbalance and model figures "schematic", because the trigger buffer, the bias
bank and logic_power are not drawn. At slow_cold and slow_hot the search ends at code 31 with the
ring still slower than the target, so the verify count is skipped, TRIM_OK stays low and the trim
error reads 99 (see `Unmet`_).

Each pulser figure is given for the three armed triggers of the run (two with 0.1 ns edges, one
with a 2 ns edge), as a range where they differ. The swing and the band energy are the least of
the three. The trim error is \|N_target - N(CODE)\| over N(CODE+1) - N(CODE), from the ring
period on node B in the final and verify windows, and reads 99 where the search ran out of
range. The doublet count subtracts any stray lobe group, so the held TRIG and the edges during
the search fired nothing at every locked corner.

The logic rows have no corner. The logic bench and the reset test of trim_ctrl in Icarus give no
failure and no unknown output, and the kit's OpenROAD flow on the switched part gives a setup
slack of +0.149 ns, a hold slack of +0.116 ns (the worse of the slow and fast library corners,
with a 5 % derate) and no routing violation. The planted faults (IREF switch always on, verify
step keeping the next code, a slip in the line's capacitor width, and a rail strap short in the
core's layout) were each caught in run G.

.. image:: doublet_spectrum.png
   :alt: energy spectral density of one doublet at typ and fast_hot with the band marked

The spectrum is taken over the first armed doublet of the run with the same transform as the
band-energy figure. fast_hot is shown beside typ because it keeps the least energy in the band.

Power
-----

At 1 MHz and typ the supply pin draws 16.13 uA and the IREF pin 5.11 uA, 25.49 uW in all (run H,
power testbench). The testbench holds the switched logic's outputs at code 12, where the typical
search of run G ended, with kit buffers on the virtual supply, and keeps logic_power in
transistors. The triggers start after the logic's wake wait with CLK still running, and the
average spans two whole periods, each holding one doublet, which the testbench counts (row
power_doublets). Run G ran a whole search before the same average and read 25.5 uW. The switched
logic's own current is not in the figure. That current is the CLK it still receives at its
closed clock gate after READY (about 0.3 uW by the estimate of the design review, m5) and its
leakage. Between pulses the bias bank and the reference are the only static load, so the average
power falls toward that floor at low pulse rates. The model's record of power against pulse rate
is under `Model`_.

Power-down
----------

The power-down figure is the supply current plus the IREF pin current, averaged over two whole
CLK periods after 21 us of PD, with CLK running for the last 0.5 us. In run G it holds the analog
blocks, the IREF pin, logic_power and its header, and the flow's netlist of the switched logic
as kit-cell transistors on the virtual supply. The switched domain powers up with VDD and in
reset before PD rises, so no search and no pulse run in this testbench, and the state after a
search is covered by the 100 us power-down at the start of the pulser testbench.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 35

   * - Corner
     - Supply pin
     - IREF pin
     - Virtual supply of the switched logic
   * - fast_hot
     - 776.7 nA
     - 7.0 nA
     - 3.6 mV
   * - slow_hot
     - 25.8 nA
     - 0.3 nA
     - 815 mV

At slow_hot the virtual supply is still at 815 mV at the end of the run, so the switched logic
there is only partly unpowered. The budget below is kept at fast_hot, where the limit applies.

.. list-table::
   :header-rows: 1
   :widths: 36 18 46

   * - Part at fast_hot
     - Budget
     - Figure
   * - analog blocks
     - 600 nA
     - 652 nA, over its budget (run D, the powerdown testbench less the kit cells that stood for
       the logic and the IREF pin)
   * - of which the H-bridge
     - 200 nA
     - 81.8 nA in its block testbench (design notes, "Power-down leakage of the output pair")
   * - IREF pin
     - 10 nA
     - 7.0 nA, with the pin at VDD
   * - logic_power's always-on cells
     - 150 nA
     - 124 nA for this line and the next together, by difference (run G's total less run D's
       659 nA of analog blocks and pin)
   * - header with the switched logic off
     - 100 nA
     -
   * - total
     - 860 nA (limit 1000 nA)
     - 783.7 nA

The analog share was last measured alone in run D, whose powerdown testbench held kit cells in
place of the logic, and the analog blocks have not changed since. Kit flops leak
about 21 nA each at fast_hot (design review, L3), which is why the 34 flops of the switched
logic sit behind the header. The 100 nA stretch target at 85 C is met at slow_hot and missed at
fast_hot.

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

   * - Figure (``make plots``, run G)
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - common-mode peak (mV)
     - 453
     - 361
     - 358
     - 576
   * - common-mode energy over differential energy, same resistance
     - 0.78
     - 1.01
     - 1.16
     - 0.75
   * - share of the common-mode energy in 100 to 960 MHz (%)
     - 59.3
     - 57.7
     - 58.1
     - 62.0
   * - common mode against the doublet, both in band (dB)
     - -2.6
     - -2.1
     - -1.5
     - -2.6

Referred to the same resistance, the in-band common mode is only 1.5 to 2.6 dB below the doublet,
so whatever follows the macro must reject it. A balun or common-mode choke with R dB of common-mode
rejection in the band leaves the common mode at least R + 1.5 dB below the doublet. An antenna fed
directly is driven in its common mode against the board ground, which the testbenches do not model.
They load the common mode with the two 300 fF pad capacitances only.

Lobe drift and the wake rule
----------------------------

The search sets the lobe at the supply and temperature of the wake, and the lobe then follows
both until the next wake. At a fixed code 16 (imbalance deck without mismatch on the schematic
with the extracted wire loads, ``make drift`` of 2026-12-20, 23:05 UTC):

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Corner
     - Positive lobe against VDD
     - Slope
   * - typ
     - 603.6, 574.3, 552.3 ps at 1.14, 1.2, 1.26 V
     - 5.1 ps per % of VDD
   * - slow_cold
     - 764.3, 707.5 ps at 1.08, 1.134 V
     - 11.4 ps per %
   * - slow_hot
     - 761.0, 708.9 ps at 1.08, 1.134 V
     - 10.4 ps per %
   * - fast_hot
     - 481.6, 471.0 ps at 1.254, 1.32 V
     - 2.1 ps per %

The lobe falls as VDD rises. slow_cold and slow_hot differ only in temperature, and their lobes
lie within 3.3 ps of each other at both supplies, so at ss devices the lobe moves by less than
0.03 ps per C at a fixed code and VDD. The other corners were not run against temperature.

A new search is needed (a PD pulse, which costs one search of about 10 us) when VDD has moved by
more than 1.7 % or the temperature by more than 20 C since the last one. The supply term then
stays within the 20 ps of the lobe-width error budget at the steepest corner, slow_cold, and
20 C moves the lobe by about 0.5 ps at ss. A change of IREF between searches moves the starved
part of the lobe and has not been simulated.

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

   * - Model bench, run G
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - code after the model's search
     - 12
     - 31
     - 31
     - 0
   * - extracted core at that code (ps)
     - 540.4, 540.7
     - 630.5, 624.8
     - 636.7, 634.3
     - 583.5, 588.0
   * - model power at 1 MHz
     - 24.6 uW
     - 19.0 uW
     - 19.1 uW
     - 34.6 uW

The model's lobes lie within 1.5 % of the extracted core at every corner, and its search ends
at the same code as the transistors' at every corner. At fast_hot the model's ring counts
337.6 periods at code 0, just above the target, so the model skips the verify count and leaves
TRIM_OK low, while the transistors count just below the target and raise it. The model's power
at 1 MHz at typ is 3.4 % under the power testbench's 25.49 uW, because its static current is
taken without CLK and without logic_power.

The records that are too long for the transistor testbenches come from the model. The spectrum of a
1 MHz train of ten doublets and the average power from 10 kHz to 10 MHz are computed with the typ
parameters, and the lobe width against code is plotted at every corner with the fitted curve over
the extracted core's runs. These records were made by ``make model`` from model bench runs of
2026-12-21, 01:34 to 01:38 UTC, at an earlier commit with the same circuit and model, and not from
run G. Their parameters and lobes agree with those of run G's model bench to every digit given here
and in the Real-number model page. Their figures are tabled in the Real-number model page,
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
   The macro sinks 4.5 to 5.5 uA through IREF to VSS. The pin rises to at most 332 mV at typ,
   438 mV at slow_cold, 383 mV at slow_hot and 252 mV at fast_hot between the search and the
   last trigger (run G, pulser testbench), so a source fed from VDD must hold its current with
   0.64 V across it at 1.08 V. At power-down the pin rises to VDD and 7.0 nA flows at
   fast_hot (run G).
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
   VDD ramps in 200 ns in the testbenches and is otherwise ideal, so supply bounce from the
   H-bridge's current steps is not covered.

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
   * - trim_search at slow_cold and slow_hot (specification)
     - trim error at most 1
     - 99 in run G: the ring counts 267.9 (slow_cold) and 267.4 (slow_hot) periods at code 31
       against 335, after three recorded designs (design notes, "Tuning range against the
       corners")
   * - power-down stretch
     - 100 nA at 85 C
     - 783.7 nA at fast_hot (26.1 nA at slow_hot), run G. A stretch row, printed only.
   * - analog power-down share
     - 600 nA at fast_hot
     - 652 nA in run D, 659 nA with the IREF pin
   * - lobe tracking
     - lobe less half the ring period within +/- 20 ps of its typical value
     - -133 ps at typ and -76 (fast_hot) to -228 ps (slow_cold) on the range testbench
       (schematic, ``doc/trim_range.rst``). After the search the lobes are 540 to 541 ps at typ
       (code 12), 583 to 588 ps at fast_hot (code 0) and 624 to 639 ps at the slow corners
       (code 31), run G
   * - trim range margin
     - every corner needs F0 + 2 to F0 + 29 bank units
     - a 585 ps lobe needs 24.1 units at fast_hot (code 0) to 55.9 at slow_hot (code 32) with a
       fixed leg of 24 units, on the range testbench
   * - line fixed delay
     - at most 300 ps at the slow corners and 110 ps at fast_hot and fast_low
     - 434 and 476 ps at slow_cold and slow_hot, 163 and 270 ps at fast_hot and fast_low, on the
       range testbench
   * - line mismatch
     - 25 ps between the lobes at 3 sigma
     - 32.6 ps (sigma 10.9 ps) over 30 samples at typ and code 12 on the extraction with every
       finger its own device (imbalance testbench, run H)
   * - glitch generator width error
     - within +/- 5 ps of its typical value
     - 7.1 (fast_hot) to 27.5 ps (slow_cold) short against 14.2 ps at typ, in the glitch
       generator's block testbench, schematic with the extracted wire loads (2026-12-20)
   * - bias shift between ring and pulse
     - 6 ps
     - 31 ps at fast_hot, code 2 (design notes, "Ring faster than a lone pulse")
   * - rising delay against the ring
     - rising delay less half the ring period within +/- 6 ps of its typical value
     - -110 ps at typ and -66 (fast_hot) to -180 ps (slow_hot) on the range testbench
   * - metastability of the window synchronizer (not in ``signoff/pending``)
     - shown in a testbench
     - not simulated, because the logic bench runs the behavioural description (design notes,
       "Metastability not simulated")
