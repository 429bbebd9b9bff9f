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
corners in ``make model`` on the cells of release 0.5 (2026-12-22, 01:15 to 01:20 UTC, build/sim/model,
at the circuit of run L, with the supply network). The model's lobes against the extracted core at each corner, and its
power at 1 MHz, are given in the datasheet ("Model").

Note that the schematic cells are not used for the parameters: their estimated wire loads
overstate the extraction's (trim range, "Range of release 0.3").

.. list-table:: Parameters of the model bench, release 0.5
   :header-rows: 1

   * - Parameter
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
   * - code after the model's search
     - 6
     - 23
     - 23
     - 3
   * - TRIM_OK after the model's search
     - high
     - high
     - high
     - high
   * - BASE_UNITS
     - 6.91
     - 6.63
     - 9.76
     - 11.96
   * - RING_FIXED_PS, RING_STARVED_PS
     - 235.7, 4634
     - 382.5, 5836
     - 376.5, 6796
     - 83.3, 7444
   * - POS_FIXED_PS, POS_STARVED_PS
     - 234.9, 4959
     - 380.8, 5871
     - 377.9, 6994
     - 82.0, 8081
   * - NEG_FIXED_PS, NEG_STARVED_PS
     - 238.3, 4930
     - 384.9, 5678
     - 382.9, 6823
     - 91.6, 7941
   * - DELAY_PS, GAP_PS
     - 560.7, 148.7
     - 895.3, 260.8
     - 884.5, 256.2
     - 398.8, 96.4
   * - RISE_PS, FALL_PS
     - 122.9, 120.5
     - 201.7, 179.1
     - 182.7, 178.2
     - 79.2, 85.6
   * - HIGH_V, LOW_V
     - 0.683, 0.180
     - 0.526, 0.179
     - 0.510, 0.189
     - 0.866, 0.207
   * - ENERGY_PJ
     - 8.77
     - 6.84
     - 6.50
     - 10.09
   * - STATIC_UA (supply and IREF pin)
     - 20.30
     - 16.78
     - 17.16
     - 27.40

The supply current does not grow in proportion to the bank's 6 fixed and 31 binary units at every
corner, because leakage adds to it, so ``BASE_UNITS`` is a fitted constant. The fit holds the core
at the model's code within 2.8 %. The model's search ends at the transistors' code at slow_cold,
one code higher at fast_hot (3 against 2) and two codes lower at slow_hot (23 against 25), where
one code moves the ring by about one period.

Records
-------

``make model`` runs the model bench at the four locked corners into ``build/sim/model`` and then
``python3 -m measurements.model_records``, which writes the records below into ``doc/``. Each plot
and file names the runs its parameters came from. The records in ``doc/`` were made by the
``make model`` of the table above (2026-12-22, 01:15 to 01:20 UTC). ``model_lobes.png`` marks the
585 ps at the centre of the lobe budget.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
     - Source
   * - ``model_psd.png``, ``model_psd.csv``
     - power in each 1 MHz into 100 ohm of a train of ten doublets at 1 MHz, with the share in
       100 to 960 MHz (91.8 % at typ)
     - model, typ parameters
   * - ``model_power.png``, ``model_power.csv``
     - average supply power from 10 kHz to 10 MHz pulse rate (24.5 uW at 10 kHz, 33.1 uW at
       1 MHz, 112.1 uW at 10 MHz, typ)
     - model, typ parameters
   * - ``model_lobes.png``, ``model_lobes.csv``
     - lobe width against code at each locked corner, with the model's fit
     - extracted core in the model bench's runs

The train's spectrum is taken over whole periods from the first trigger, so its lines fall on the
1 MHz bins. The transistor figures at typ for comparison are 90.4 % in band (pulser bench) and
27.73 uW at 1 MHz (power bench, with CLK running and logic_power in transistors), both from
run L.
