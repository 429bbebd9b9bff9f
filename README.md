# lompulse

lompulse is an impulse-radio UWB doublet transmitter hard macro for IHP SG13G2, meant for
wireless-sensor microcontrollers. Each rising edge on TRIG sends one doublet (a positive lobe, a
short gap and a negative lobe of about 585 ps each) into a 100 ohm differential antenna, with most
of its energy between 100 and 960 MHz. The lobes are set by two current-starved delay lines with
MOS-capacitor loads, combined by NOR/AND gates into the H-bridge drive. A successive-approximation
search in SystemVerilog trims the bias of the delay lines at start-up and at every wake. Every
analog device is sg13_lv MOS at 1.2 V, and between pulses only the bias bank draws current.

```
                 IREF  PD
                  |    |
               +--v----v---+  VBN, VBP   +--------------------- core ----------------------+
               | bias_bank |============>|          TAP1          B        TAP2          C  |
               +-----^-----+             |  +-------------+   +-------------+              |
                     | CODE[4:0]         |  | delay_line1 |-->| delay_line2 |              |
TRIG -->[trig_buf]---|------- A_IN ----->|->|  SEL  FB    |   |  ARM=TX_EN  |              |
                     |                   |  +--^----^-----+   +-------------+              |
                     |        [arm_latch]|     |    +-- B (ring)  |         |              |
               +-----+-----+  RING_EN    |     |                  v         v              |
 CLK, RST_N -->| trim_ctrl |------------>|-----+          +------------+ P, N +---------+  |
   PD -------->|  (logic)  |<-RING-------|--[ring_buf]    | glitch_gen |----->| hbridge |--|--> OUTP
               |           |  TX_EN      |                +------------+      +---------+--|--> OUTN
               +-----------+------------>|-------------------------------------------------+
                READY, TRIM_OK
```

## Results

Release 0.1 is the whole pulser at transistor level (schematic with estimated wire loads) at the
typical corner, with the trim logic cosimulated in ngspice through d_cosim. The figures below
come from the runs named beside them; rows of the specification that are not met, and parts that
are not built, stand in `signoff/pending`.

| Row | Figure | Limit | typ | slow_cold | slow_hot | fast_hot | Run |
|---|---|---|---|---|---|---|---|
| main_typ, main_corners | pulser.doublets | 3 | 3 | 3 | 3 | not run (C) | A |
| lobe_pos_width | pulser.lobe_pos_ps | 500 to 700 ps | 574 to 575 | 615 to 616 | 606 to 608 | not run (C) | A |
| lobe_neg_width | pulser.lobe_neg_ps | 500 to 700 ps | 576 | 612 to 614 | 607 | not run (C) | A |
| output_swing | pulser.vpp_mv | at least 400 mV | 1005 | 698 | 646 | not run (C) | A |
| band_energy | pulser.band_energy_pct | at least 50 % | 85.5 | 93.0 | 92.5 | not run (C) | A |
| trim_search | pulser.trim_error_steps | at most 1 | 0.83, 0.84 | 99 (not met) | 99 (not met) | not run (C) | A |
| lobe_imbalance | imbalance.area_imbalance_pct | at most 10 %, 30 samples | 5.47 worst | | | | A |
| average_power | power.avg_power_uw | at most 60 uW | 23.6 | | | | A |
| powerdown_current | powerdown.idd_pd_na | at most 1000 nA | | | | 828.8 | A |
| band_energy_stretch | pulser.band_energy_pct | at least 65 % (stretch) | 85.5 | 93.0 | 92.5 | not run (C) | A |
| powerdown_current_stretch | powerdown.idd_pd_na | at most 100 nA (stretch) | | | 18.5 | 828.8 (not met) | A |

Every figure is from the schematic (transistors with estimated wire loads), not from an extracted
layout, and no figure comes from the model, which is not built yet. Run A is `.ci/run` (with
`signoff run signoff/lompulse.toml`) in a clean clone of the commit "Stop the bench clock while it
is not needed, follow the gated ring in the trim figure, set the search target" (2026-12-19). Its pulser figures were read from that run's waveforms with the
present `measurements/pulser.py`, because the run's own post step still looked for the ring under
another name. In that run the ring ran from two clock cycles before each count window. The
present RTL starts it with the window, which moves the trim counts by a fraction of a count, so
the next CI run replaces the trim figures. (C) The pulser run at fast_hot reached
the bench's 115-minute limit in run A and was stopped, so it has no figures yet. The doublet at typ
(run A) is in `doc/doublet_typ.png`, made by `python3 -m measurements.pulser --plot`.

The trim search runs out of range at both slow corners: at code 31 the ring counts 254.5 periods
in 400 ns at slow_cold and 261.0 at slow_hot, against a target of 301, so the search stops at code
31 and the lobes stay at 606 to 616 ps. The rows that are not met, and the parts not built yet
(the model, the logic bench and flow, the drawn core and the planted faults), are listed in
`signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make pulser` | main job: the pulser bench at one corner (`CORNER=typ` by default) through `signoff sim`, printing its figures and plotting the doublet to `build/sim/pulser/typ/doublet.png` |
| `make check` | `make deps`, then `make rtl` and `make test` |
| `make deps` | installs numpy, scipy, pytest and matplotlib with pip into the interpreter that `PYTHON` names (default `python3`) |
| `make test` | the tests of the measurement code (pytest); it installs nothing |
| `make blocks` | every block bench of `benches/blocks/blocks.toml` at one corner (`CORNER=typ`) |
| `make crossed` | every block bench at fast_low, slow_high and slow_cold, with the figures in `build/crossed/crossed-DATE.txt` |
| `make signoff` | `signoff run signoff/lompulse.toml`, every bench at every corner of its rows |

`make pulser CORNER=fast_hot` runs the main job at another corner. The run folder, with the deck,
its log, the waveform `pulser.raw` and the schedule, is `build/sim/pulser/CORNER/spec/pulser/CORNER`.
The pulser bench holds one whole search after an aborted one, and takes about 42 CPU minutes at typ
on one core, because a search runs about 2,600 ring periods at trtol 1 with the logic cosimulated.
`make check` takes under a minute once the packages are installed.

## Sign-off

`signoff` is a required tool. It is installed on the project's machines and is not part of this
repository. `signoff run signoff/lompulse.toml` runs every bench of the configuration at its
corners, with the mismatch samples where a row asks for them, and holds each figure to the locked
limits in `signoff/lompulse.limits.toml`, a copy of the specification's. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`. CI (`.ci/run`) builds the logic, runs the tests and then `signoff
run` on each configuration, and prints the pending list.

## Requirements

ngspice 45 with the Icarus bridge (`ivlng`), Icarus Verilog, the ihp-sg13g2 PDK under `$PDK_ROOT`,
Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`. `make deps` installs the Python
packages without a user folder or pip cache, so it works with an empty HOME, and `make test` then
runs without network access.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells` | one SPICE subcircuit a block, and the core and pulser levels |
| `rtl` | `trim_ctrl.sv` and its cosimulation top |
| `benches` | the ngspice decks of the sign-off benches, and `blocks` for the block benches |
| `measurements` | figures from the decks' waveforms (lobes, doublets, band energy, trim error) |
| `tests` | tests of the measurements, with their inputs in `tests/cases` |
| `doc` | design review, design notes and error budget |
| `signoff` | the sign-off configuration, the locked limits and the pending list |
