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
   trial, but 284.5 at the same code right after code 7, so the two-cycle wait does not settle the
   bias after the large steps of the first trials. The search can then end one code off. Open:
   less decoupling on VBP or more current in the reference diodes, checked with a 16 to 8 step.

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
   that does not scale with the bias, and it grows to about 430 ps at slow_cold. The starved part
   also runs 1.4 times slower at slow_cold than at typical. At code 31 the ring then counts only
   about 264 periods at slow_cold against a target of 301, so the search runs out of range at
   both slow corners. Open: less fixed delay in the line and more headroom for the starving
   devices at 1.08 V and -40 C.

Trigger buffer
--------------

Two-inverter buffer too slow on a 2 ns edge
   A plain two-inverter buffer left a 59 to 79 ps edge at A_IN at typical and 65 to 90 ps at
   slow_cold for a 2 ns trigger edge, because the second stage holds the first one back (Miller)
   and larger devices stop helping. Fix: four inverters, which give a 24 to 49 ps edge whatever
   the trigger edge.

Schmitt input stage
   A Schmitt first stage, or weak feedback from the output, gave no faster edge (70 to 95 ps) and
   up to 1 ns more delay. Fix: dropped in favour of two more plain stages.

Repeating pulse sources
   The trigger bench stopped with 'timestep too small' (a step of 2.5e-24 s) in a later period of
   a repeating source, with any integration method. Fix: one pulse per source, with the period
   longer than the run.

Glitch generator
----------------

Width error follows the input edge
   Going from inv_1 to inv_4 drivers on the inputs moved the width error from +0.7 to -8.6 ps at
   typical. Fix: the NOR pull-down of each lobe chain is trimmed with drivers of the real
   strength. At 0.72 um the error is -5.5 to +0.5 ps across corners.

Slow lobe edges
   A 1.2/2 um output inverter gave 75 ps edges into the 18 fF predriver load. Fix: a 4/6 um
   output inverter with a 1.2/1.8 um stage before it, 31 to 63 ps over corners.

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
   The off output PMOS (32 um) leak about 120 nA each at fast_hot while the floating outputs sit
   near 0 V, and the block leaks 413 nA in all. This is within the 1 uA limit of the whole macro
   but far from the 100 nA stretch. Open: longer L or stacked off devices in the predrivers and a
   sleep scheme for the output pair.

Pulser
------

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

Port order of the cosimulated logic
   The first cosimulation fed PD into RST_N, because d_cosim maps the listed nodes of a vector
   onto its bits from the left (the most significant bit first). Fix: the cosimulation top packs
   its ports by concatenation in the order the deck lists them.

Clock running through power-down
   With the 20 MHz clock left running, the clock gate's own clock nodes drew about 400 nA at
   fast_hot in power-down, because the kit clock-gate cell toggles inside even when closed.
   Fix: CLK meets an AND gate with PD before the clock gate, so nothing behind the pin toggles.
