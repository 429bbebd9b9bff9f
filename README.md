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

The whole pulser runs at transistor level in ngspice, with the trim logic cosimulated through
d_cosim, at the four locked corners. The core is drawn and passes DRC and LVS, but the locked rows
below still simulate its schematic with estimated wire loads, not the extracted layout, and no
figure comes from the model, which is not built yet. Rows that are not met, and parts that are not
built, stand in `signoff/pending`.

| Row | Figure | Limit | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| main_typ, main_corners | pulser.doublets | 3 | 3 | 3 | 3 | 3 |
| lobe_pos_width | pulser.lobe_pos_ps | 500 to 700 ps | 577.5 | 597.8 to 600.5 | 594.3 to 595.3 | 639.0 to 639.7 |
| lobe_neg_width | pulser.lobe_neg_ps | 500 to 700 ps | 573.0 | 586.7 to 588.2 | 581.5 to 581.8 | 638.1 to 638.4 |
| output_swing | pulser.vpp_mv | at least 400 mV | 1018 | 705 | 651 | 1326 |
| band_energy | pulser.band_energy_pct | at least 50 % | 86.5 | 92.8 | 92.5 | 86.6 |
| trim_search | pulser.trim_error_steps | at most 1 | 0.37 (code 11) | 99, not met (code 31) | 99, not met (code 31) | 0.58 (code 1) |
| lobe_imbalance | imbalance.area_imbalance_pct | at most 10 %, 30 samples | 3.24 worst | | | |
| average_power | power.avg_power_uw | at most 60 uW | 24.0 | | | |
| powerdown_current | powerdown.idd_pd_na | at most 1000 nA | | | | 619.8 |
| band_energy_stretch | pulser.band_energy_pct | at least 65 % (stretch) | 86.5 | 92.8 | 92.5 | 86.6 |
| powerdown_current_stretch | powerdown.idd_pd_na | at most 100 nA (stretch) | | | 17.0 | 619.8, not met |
| wake_doublets (own) | wake.doublets | 1 | | | | 1 |
| wake_trim (own) | wake.trim_error_steps | at most 1 | | | | 0.57 (code 1) |
| core_lobe_imbalance (own) | core_lobes.area_imbalance_pct | at most 10 % | 0.11 | 0.07 | 0.21 | 0.25 |

Every figure in the table is from run C, the `.ci/run` of commit "Group the RING_EN pulses of one
search across the longer settling wait" in a clean clone (2026-12-20). All are schematic figures
(transistors with estimated wire loads) except the last row, which simulates the extracted core
alone at a fixed bias (`signoff/core.toml`). The power figure runs at code 12 with no search and
adds the logic's computed share of 0.33 uW to 23.67 uW of transistor power. The doublet at typ
is in `doc/doublet_typ.png` (release 0.1, run of the commit "Stop the bench clock while it is not
needed", schematic).

The drawn core (243.8 by 51.2 um, 12484 um2, 1057 fF of extracted wiring) is in
`doc/core_layout.png`, plotted from the built GDS by `layout/plot.py`.

The search runs out of range at both slow corners, where the ring's fixed delay leaves too little
of the target to the bias, and fast_hot ends at code 1, so the range does not yet keep two codes
to spare at each end. Trimmed to the same count, the lobes are 573 to 578 ps at typ and 638 to
640 ps at fast_hot, because the ring's loop holds the select and the lobe does not. Both are
open, with three recorded design attempts in `doc/design_notes.rst`. The lobe budget is in
`doc/error_budget.rst`, and the crossed corners are in `doc/crossed_corners.rst`.

### Bench times

ngspice's own elapsed time for each run in run C, one core a run on an 8-core machine. The whole
`.ci/run` took 44 minutes.

| Bench | Corners | Time a run | CPU |
|---|---|---|---|
| pulser | typ, slow_cold, slow_hot, fast_hot | 35.4, 25.8, 23.5, 39.6 min | 124 min |
| wake | fast_hot | 39.0 min | 39 min |
| imbalance | typ, 30 mismatch samples | 10 s | 5 min |
| power | typ | 16 s | 0.3 min |
| powerdown | fast_hot, slow_hot | 105 s, 87 s | 3 min |
| planted circuit fault (powerdown) | fast_hot | 84 s | 1.4 min |
| `signoff run signoff/core.toml` (DRC, LVS, extraction, core row, layout fault) | four corners | 2 min in all | about 4 min |

`signoff run signoff/lompulse.toml` thus takes about 173 CPU minutes. The pulser at typ and
fast_hot and the wake bench stay above 30 minutes a run, because a search runs about 2,600 ring
periods at trtol 1 with the logic cosimulated, and no looser step setting holds the lobes within
2 ps (`doc/design_notes.rst`, "Time-step settings").

## Commands

| Command | What it does |
|---|---|
| `make pulser` | main job: the pulser bench at one corner (`CORNER=typ` by default) through `signoff sim`, printing its figures and plotting the doublet to `build/sim/pulser/typ/doublet.png` |
| `make check` | `make deps`, then `make rtl` and `make test` |
| `make deps` | installs numpy, scipy, pytest and matplotlib with pip into the interpreter that `PYTHON` names (default `python3`) |
| `make test` | the tests of the measurement code (pytest); it installs nothing |
| `make blocks` | every block bench of `benches/blocks/blocks.toml` at one corner (`CORNER=typ`) |
| `make crossed` | every block bench at fast_low, slow_high and slow_cold, with the figures in `build/crossed/crossed-DATE.txt` |
| `make layout` | draws the core from the kit's PCells into `build/layout/core.gds` (with `$PYTHON_EXE`, which has the klayout module), for `signoff/core.toml` |
| `make drift` | the lobes at code 16 with VDD stepped by 5 % at each locked corner, for the error budget |
| `make signoff` | `signoff run signoff/lompulse.toml`, every bench at every corner of its rows |

`make pulser CORNER=fast_hot` runs the main job at another corner. The run folder, with the deck,
its log, the waveform `pulser.raw` and the schedule, is `build/sim/pulser/CORNER/spec/pulser/CORNER`.
The pulser bench holds one whole search after an aborted one, and takes about 35 minutes at typ on
one core (run C), because a search runs about 2,600 ring periods at trtol 1 with the logic
cosimulated.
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
| `layout` | the KLayout script that draws the core, its plot script and the core's own deck |
| `doc` | design review, design notes, error budget, crossed corners and the layout plot |
| `signoff` | the sign-off configurations (the pulser, and the drawn core), the locked limits and the pending list |
