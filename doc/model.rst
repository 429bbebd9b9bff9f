Real-number model
=================

``model/lompulse.sv`` is a SystemVerilog model of the pulser for Icarus (``iverilog -g2012``). It
holds the search logic as it is built (``rtl/trim_ctrl.sv``), logic_power's clock entry, reset
synchronizer and isolation as a few lines of behaviour, and the ring of ``model/lompulse_ring.sv``.
Each doublet is computed from parameters that the model bench takes from runs of the drawn blocks
at the corner. Every figure on this page that is labelled "model" comes from it, and every other
figure from the extracted core with the bias bank and the trigger buffer as schematics.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Use
   * - VDD
     - real, in
     - supply in volts; the logic inputs switch at half of it
   * - TRIG, PD, RST_N, CLK
     - real, in
     - as on the macro
   * - IREF
     - real, in
     - reference current in amperes; a value more than 1 % from ``IREF_UA`` gives a warning
   * - OUTP, OUTN
     - real, out
     - volts at the outputs into the 100 ohm antenna; 0 V between doublets and at power-down
   * - READY, TRIM_OK
     - logic, out
     - as on the macro

Doublet
-------

A rising TRIG edge taken while the arm latch is set starts one doublet. The latch follows TX_EN
while TRIG is low, and TX_EN low clears it. The positive lobe's half-peak rise comes ``DELAY_PS``
after the trigger, and the lobes are

.. math::

   W_+ = \mathrm{POS\_FIXED\_PS} + \frac{\mathrm{POS\_STARVED\_PS}}{\mathrm{BASE\_UNITS} + \mathrm{CODE}},
   \qquad
   W_- = \mathrm{NEG\_FIXED\_PS} + \frac{\mathrm{NEG\_STARVED\_PS}}{\mathrm{BASE\_UNITS} + \mathrm{CODE}}

wide at half of their peaks, with ``GAP_PS`` between the half-peak fall of the first and the rise
of the second. Each lobe has an envelope of linear ramps (``RISE_PS`` and ``FALL_PS``, 0 to 100 %)
centred on those points. The driven output goes to ``HIGH_V`` and the other one to ``LOW_V``, so
the common mode moves with every lobe as it does on the transistors. The ring's half period is
``RING_FIXED_PS + RING_STARVED_PS / (BASE_UNITS + CODE)``, and the search counts it exactly as on
the chip.

The supply energy is ``ENERGY_PJ`` for each doublet plus ``VDD * STATIC_UA`` while awake. The
function ``supply_energy_pj()`` returns the total so far.

Parameters
----------

The model bench (``python3 -m measurements.model``, bench ``model`` of ``signoff/lompulse.toml``)
runs the pulser deck ``benches/model/pulser_code.sp`` at codes 2, 16 and 29 with the extracted core
and the bias bank and trigger buffer as schematics. Each run fires one trigger from the bias
operating point and then closes the ring. ``BASE_UNITS`` is the intercept over the slope of the
supply current against code, and each ``FIXED`` and ``STARVED`` pair is a least-squares fit of the
three widths or half periods. The other parameters come from the code 16 run. The bench then runs
the model's own search, fires two triggers and runs the extracted core at the model's code. It
prints ``lobe_error_pct``, the worse lobe of the model against the extracted core, with every
parameter. The table below holds the parameters that the model bench fitted at the four locked
corners in run G, the ``.ci/run`` of commit 26bd542 in a clean clone (2026-12-21). The model's
lobes against the extracted core at each corner, and its power at 1 MHz, are given in the
datasheet ("Model").

Note that the schematic cells are not used for the parameters. With their estimated wire loads
they give lobes of 574 and 569 ps at typ and code 16, against 512 and 511 ps on the extraction.

.. list-table:: Parameters of the model bench in run G
   :header-rows: 1

   * - Parameter
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - code after the model's search
     - 12
     - 31
     - 31
     - 0
   * - TRIM_OK after the model's search
     - high
     - low
     - low
     - low
   * - BASE_UNITS
     - 24.29
     - 23.08
     - 24.53
     - 36.72
   * - RING_FIXED_PS, RING_STARVED_PS
     - 328.5, 9788
     - 569.5, 9338
     - 596.2, 8161
     - 135.7, 16772
   * - POS_FIXED_PS, POS_STARVED_PS
     - 259.7, 10277
     - 446.3, 9641
     - 476.7, 8585
     - 78.3, 18249
   * - NEG_FIXED_PS, NEG_STARVED_PS
     - 253.3, 10495
     - 435.0, 9964
     - 475.6, 8544
     - 71.8, 18635
   * - DELAY_PS, GAP_PS
     - 723.5, 121.9
     - 1157.7, 222.8
     - 1148.1, 212.2
     - 514.3, 79.7
   * - RISE_PS, FALL_PS
     - 112.0, 104.1
     - 193.3, 153.9
     - 174.9, 156.4
     - 76.7, 77.7
   * - HIGH_V, LOW_V
     - 0.705, 0.197
     - 0.535, 0.182
     - 0.518, 0.193
     - 0.905, 0.244
   * - ENERGY_PJ
     - 8.46
     - 6.80
     - 6.45
     - 10.36
   * - STATIC_UA (supply and IREF pin)
     - 13.47
     - 11.26
     - 11.75
     - 18.37

At fast_hot the supply current does not grow in proportion to the bank's 24 fixed and 31 binary
units, so ``BASE_UNITS`` is a fitted constant there. The fit still holds the three runs and the
core at code 0 within 1.5 %. The model's ring at fast_hot and code 0 counts 337.6 periods in
400 ns, just above the target of 335, so its search skips the verify count and leaves TRIM_OK
low, where the transistors count just below the target and raise TRIM_OK (see the datasheet,
"Results").

Records
-------

``make model`` runs the model bench at the four locked corners into ``build/sim/model`` and then
``python3 -m measurements.model_records``, which writes the records below into ``doc/``. Each plot
and file names the runs its parameters came from. The records in ``doc/`` were made from model
bench runs of 2026-12-21, 01:34 to 01:38 UTC, at an earlier commit with the same circuit and
model, not from run G. Their parameters and lobes agree with run G's to every digit of the table
above.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
     - Source
   * - ``model_psd.png``, ``model_psd.csv``
     - power in each 1 MHz into 100 ohm of a train of ten doublets at 1 MHz, with the share in
       100 to 960 MHz (84.8 % at typ)
     - model, typ parameters
   * - ``model_power.png``, ``model_power.csv``
     - average supply power from 10 kHz to 10 MHz pulse rate (16.2 uW at 10 kHz, 24.6 uW at
       1 MHz, 100.7 uW at 10 MHz, typ)
     - model, typ parameters
   * - ``model_lobes.png``, ``model_lobes.csv``
     - lobe width against code at each locked corner, with the model's fit
     - extracted core in the model bench's runs

The train's spectrum is taken over whole periods from the first trigger, so its lines fall on the
1 MHz bins. The transistor figures at typ for comparison are 84.2 % in band (pulser bench) and
25.49 uW at 1 MHz (power bench, with CLK running and logic_power in transistors), both
from run G.
