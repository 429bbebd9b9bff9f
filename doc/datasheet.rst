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
from a bias bank whose 5-bit code is set by a successive-approximation search. The search closes
delay_line1 into a ring and counts it against CLK, so the lobe width is trimmed at start-up and
at each wake.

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
and MOS capacitors of the two lines interleaved in common-centroid order. The trigger buffer and
the bias bank are added at the top level (``cells/pulser.sp``). trim_ctrl is SystemVerilog, and
its search logic sits on a supply that logic_power (``cells/logic_power.sp``) switches off at
power-down.

.. image:: core_layout.png
   :width: 100%
   :alt: drawn core, devices and routing

The figures in this datasheet come from run D unless they name another source. Run D is the
clean-clone ``.ci/run`` of the commit "Build only the GDS for the planted layout fault, since the
extraction step stops on its mismatch" (2026-12-20, 23:03 to 23:58 UTC). It simulates the
extracted core (capacitance only, fingers merged) with the trigger buffer, the bias bank and the
kit cells that stand for the logic as schematics with estimated wire loads, and holds trim_ctrl
whole in the cosimulation, before logic_power. signoff prints its figures as "schematic" because
some blocks are not drawn. The plots, and the figures whose source is ``make plots``, come from
its waveforms through ``make plots``, with SIGNOFF_RUN set to the run's
``build/signoff/lompulse/spec`` folder and RUN_NAME to "run D".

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
spans exactly one line. P and N do not overlap. The falling TRIG edge runs through both lines
without forming a lobe. The delay from TRIG to the doublet and the gap between the lobes are
given under `Timing`_, and the doublet at each corner is shown below.

.. image:: doublet_corners.png
   :alt: OUTP - OUTN of the first armed doublet at typ, slow_cold, slow_hot and fast_hot

Trim search
~~~~~~~~~~~

trim_ctrl runs the search after RST_N rises and after each wake from power-down. It holds TX_EN
low, waits 24 CLK cycles for the bias to settle and then decides the five bits of CODE from the
most significant one down, starting at code 16. Each trial waits 13 CLK cycles after the code
change, raises RING_EN, which closes delay_line1 into a ring through its input select, and counts
the ring over eight CLK cycles (400 ns). The ring stops one cycle after the window closes, and
the count is read one cycle after that. A larger code gives more starving current and a larger
count. A bit is kept when the count is at or below the target of 335 ring periods, so the search
ends on the largest code whose ring is no faster than the target.

The search then counts once at the final code and once at the code above it, restores the final
code and raises TRIM_OK when the two counts lie on either side of the target. Where the final code
is 31 with the count still below the target, or 0 with the count above it, there is no code to
verify, so the verify count is skipped and TRIM_OK stays low. READY and TX_EN rise 14 cycles after
RING_EN falls for the last time in either case, and trim_ctrl then gates its clock off.

A whole search takes about 200 CLK cycles (10 us at 20 MHz), and one with the verify count
skipped about 23 cycles less. PD aborts a search at any point, and the search that follows PD
falling starts again from the wake wait.

.. image:: search_typ.png
   :alt: CODE, the ring count of each window and READY during the search at typ

The trace shows the pulser testbench at typ. The short RING_EN pulse at 3 us belongs to the
search that started when RST_N rose, which a PD pulse from 3.1 to 3.3 us aborts. The whole search
after it counts seven windows (grey), ends at code 12 and raises READY at 13.26 us.

Power-down and wake
~~~~~~~~~~~~~~~~~~~

PD high drops READY and the arm, aborts a search in progress, opens the IREF path in the bias
bank and turns all four H-bridge output devices off, so OUTP and OUTN float. It also drives VBN
to VDD and VBP to VSS, so each starved stage becomes a plain inverter that holds its level
through a long sleep.
logic_power stops CLK at its first gate, holds the switched trim_ctrl in reset, isolates CODE,
RING_EN, TX_EN, READY and TRIM_OK low, and opens the PMOS header of the switched supply.

PD low restores the bias and the switched supply. logic_power releases the reset two CLK edges
later, and the search of a wake follows. Triggers are accepted again when READY rises.

Trigger rules
~~~~~~~~~~~~~

- Only a whole rising edge taken while the macro is armed fires a doublet. The arm latch is
  transparent only while TRIG is low.
- TRIG edges during a search fire nothing, because TX_EN keeps the arm, the glitch generator and
  delay_line2 idle while the ring runs.
- A TRIG held high across a wake fires nothing when READY rises, and neither does its falling
  edge. The next rising edge fires.
- Edges of 0.1 to 2 ns are allowed. Measured from the start of each edge, a 2 ns edge starts the
  doublet 1.04 (fast_hot) to 1.29 ns (slow_cold) later than a 0.1 ns edge (run D,
  ``make plots``), of which 0.95 ns is the later mid-point of the slower edge. The lobes stay
  within 2.4 ps of each other over the three armed triggers of the pulser testbench at each
  corner (run D).

Clock
~~~~~

CLK is needed from RST_N rising or PD falling until READY rises, and may stop or keep running
after that. While PD is high, CLK is stopped at logic_power's input gate, so it may keep running
through power-down, and the power-down figure is taken with it running. The count window is eight
CLK periods, so the trimmed lobe width scales with the CLK period: a CLK that runs 1 % slow leaves
lobes about 1 % wider after the search.

Timing
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Value
     - Source
   * - wake wait, settling wait, count window
     - 24, 13 and 8 CLK cycles
     - ``rtl/trim_ctrl.sv``
   * - PD falling to READY, whole search
     - 9.96 us (typ, fast_hot)
     - run D, ``make plots``, PD falling at 3.3 us (pulser) and 100 us (wake)
   * - PD falling to READY, verify count skipped
     - 8.81 us (slow_cold, slow_hot)
     - run D, ``make plots``, PD falling at 3.3 us
   * - start of a 0.1 ns TRIG edge to the positive lobe's half-peak rise
     - 774 ps (typ), 1208 ps (slow_cold), 1198 ps (slow_hot), 564 ps (fast_hot)
     - run D, ``make plots``
   * - gap between the lobes at half peak
     - 121 ps (typ), 224 ps (slow_cold), 214 ps (slow_hot), 78 ps (fast_hot)
     - run D, ``make plots``

logic_power's reset synchronizer adds two CLK cycles to each search, which run D does not hold.

Results
-------

The tables below hold the figures of run D. *Extracted core* marks a figure of the whole
pulser on the extracted core, *layout* one of the extracted core alone, and no figure comes from
the model.

.. list-table::
   :header-rows: 1
   :widths: 17 13 13 13 13 13 18

   * - Row
     - Limit
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
     - Netlist
   * - doublets (main_typ, main_corners)
     - exactly 3
     - 3
     - 3
     - 3
     - 3
     - extracted core
   * - positive lobe width
     - 500 to 700 ps
     - 540.4 to 540.9
     - 628.7 to 630.2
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
     - 0.06
     - 99, not met
     - 99, not met
     - 0.40
     - extracted core, logic in d_cosim
   * - final code, TRIM_OK
     -
     - 12, high
     - 31, low
     - 31, low
     - 0, high
     - extracted core, logic in d_cosim
   * - lobe-area imbalance, 30 mismatch samples
     - at most 10 %
     - 3.65 worst
     -
     -
     -
     - extracted core
   * - doublets after a wake (project row)
     - exactly 1
     -
     -
     -
     - 1
     - extracted core
   * - trim error after a wake (project row)
     - at most 1
     -
     -
     -
     - 0.40, code 0
     - extracted core, logic in d_cosim
   * - lobe-area imbalance of the core at a fixed bias (project row)
     - at most 10 %
     - 0.45
     - 0.62
     - 0.63
     - 0.35
     - layout
   * - model lobe width against transistors
     - within 8 %
     - not built
     - not built
     - not built
     - not built
     - model

Each pulser figure is given for the three armed triggers of the run (two with 0.1 ns edges, one
with a 2 ns edge), as a range where they differ. The swing is the least of the three. The trim
error is \|N_target - N(CODE)\| over N(CODE+1) - N(CODE), from the ring period on node B in the
final and verify windows, and reads 99 where the search ran out of range. The doublet count
subtracts any stray lobe group, and the trigger that the testbench sends during the search
fires none at any corner.

The supply figures are given apart, because the switched logic behind logic_power changes both.

.. list-table::
   :header-rows: 1
   :widths: 26 16 14 12 16 16

   * - Row
     - Limit
     - Figure
     - Corner
     - Netlist
     - Run
   * - average power at 1 MHz
     - at most 60 uW
     - 24.3 uW, of which 0.33 uW is the logic's computed share
     - typ
     - extracted core
     - run D
   * - power-down current
     - at most 1000 nA, stretch 100 nA at 85 C
     - 733.8 nA (fast_hot), 18.8 nA (slow_hot)
     - fast_hot, slow_hot
     - extracted core
     - run D

.. image:: doublet_spectrum.png
   :alt: energy spectral density of one doublet at typ and fast_hot with the band marked

The spectrum is taken over the first armed doublet of the run with the same transform as the
band-energy figure. fast_hot is shown beside typ because it keeps the least energy in the band.

Power
-----

At 1 MHz and typ the supply pin draws 14.83 uA and the IREF pin 5.11 uA (run D, power
testbench). The testbench holds code 12, where the search at typ ends, with no search in the
run, triggers at 1 MHz and averages over two whole periods. The transistors take 23.94 uW. The
trim logic's share of 0.33 uW (0.3 uW of CLK into its clock gate while CLK runs, 0.03 uW of
leakage) is computed and added, because its synthesized netlist is not yet in the testbench.
Between pulses the bias bank and the reference are the only static load, so the average power
falls toward that floor at low pulse rates.

Power-down
----------

The power-down figure is the supply current plus the IREF pin current, averaged over whole CLK
periods 20 us after PD rises, with CLK running. In run D it holds the analog blocks, the IREF pin
and the kit cells of the logic's clock entry and output buffers at a fixed code. logic_power and
the switched logic behind its header are not in it yet.

.. list-table::
   :header-rows: 1
   :widths: 36 18 46

   * - Part at fast_hot
     - Budget
     - Figure
   * - analog blocks
     - 600 nA
     - 652 nA in run D, over its budget
   * - of which the H-bridge
     - 200 nA
     - 81.8 nA in its block testbench (design notes, "Power-down leakage of the output pair")
   * - IREF pin
     - 10 nA
     - 7.0 nA, with the pin at VDD
   * - logic_power, always-on cells
     - 150 nA
     - not in the run; the kit cells that stand for the logic draw 74.5 nA
   * - header with the switched logic off
     - 100 nA
     - not in the run
   * - total
     - 860 nA (limit 1000 nA)
     - 733.8 nA

The figures are from run D except the H-bridge's. The kit cells' share was taken from the
power-down testbench run without the pulser (2026-12-20), and the analog share is the total less
that share and the pin. Kit flops leak about 21 nA each at fast_hot (design review, L3), which is
why the search logic sits behind a header.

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

   * - Figure (run D, ``make plots``)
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
     - 59.4
     - 57.7
     - 58.1
     - 62.0
   * - common mode against the doublet, both in band (dB)
     - -2.6
     - -2.1
     - -1.5
     - -2.6

Referred to the same resistance, the in-band common mode is only 1.5 to 2.6 dB below the
doublet, so whatever follows the macro must reject it. A balun or common-mode choke with R dB of
common-mode rejection in the band leaves the common mode at least R + 1.5 dB below the doublet.
An antenna fed directly is driven in its common mode against the board ground, which the
testbenches do not model. They load the common mode with the two 300 fF pad capacitances only.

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

Integration
-----------

IREF
   The macro sinks 4.5 to 5.5 uA through IREF to VSS. The pin rises to at most 252 mV at
   fast_hot and 438 mV at slow_cold between the search and the last trigger (run D, pulser
   testbench), so a source fed from VDD must hold its current with 0.64 V across it at 1.08 V. At
   power-down the pin rises to VDD and 7.0 nA flows at fast_hot (run D). The testbenches feed the
   pin from a kit PMOS mirror on a separate supply at VDD.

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
   than typ, the crossed corners in the whole pulser (only the block testbenches run there), and
   the trigger buffer and bias bank as drawn layout.

Unmet
-----

The rows and targets below are not met in run D, or their parts are not built. The bias shift is
recorded in the design notes, and the other items are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Item
     - Requirement
     - Best figure
   * - trim_search at slow_cold and slow_hot (specification)
     - trim error at most 1
     - 99: the ring counts 267.8 (slow_cold) and 267.4 (slow_hot) periods at code 31 against
       335, after three recorded designs (design notes, "Tuning range against the corners")
   * - model lobe width (specification)
     - within 8 % of the transistors
     - the model is not built
   * - logic bench, reset test, setup and hold slack, routing (specification)
     - no failure, no unknown output, no negative slack, no violation
     - not built
   * - power-down stretch
     - 100 nA at 85 C
     - 733.8 nA at fast_hot (18.8 nA at slow_hot)
   * - lobe tracking
     - lobes after the search within 25 ps over the corners
     - 540.4 (typ) to 638.9 ps (slow_hot) in run D
   * - trim range margin
     - two codes to spare at each end
     - fast_hot ends at code 0 (trim error 0.40) and the slow corners at code 31 in run D
   * - line mismatch
     - 25 ps between the lobes at 3 sigma
     - 46.8 ps (sigma 15.6 ps) over 30 samples at typ and code 16 (imbalance testbench,
       2026-12-20, 22:10 UTC)
   * - glitch generator width error
     - 10 ps
     - 7.1 (fast_hot) to 27.5 ps (slow_cold) short, in the glitch generator's block testbench with
       the extracted wire loads (2026-12-20)
   * - analog power-down share
     - 600 nA at fast_hot
     - 652 nA in run D
   * - bias shift between ring and pulse
     - 6 ps
     - 31 ps at fast_hot, code 2 (design notes, "Ring faster than a lone pulse")
   * - crossed corners
     - line rise against fall 2 %, bank step 4.5 %
     - 2.39 % at slow_high, 4.56 % at fast_low (crossed corners, run X3)
   * - logic_power and the switched logic in the testbenches
     - transistors in the pulser, wake, power and power-down testbenches
     - run D holds trim_ctrl whole in d_cosim and a computed logic share
   * - planted faults
     - a circuit fault that moves a model figure, and a logic fault
     - not planted
