# lompulse

lompulse is an impulse-radio UWB doublet transmitter hard macro for IHP SG13G2, meant for
wireless-sensor microcontrollers. Each rising edge on TRIG sends one doublet (a positive lobe, a
short gap and a negative lobe of 540 to 640 ps each) into a 100 ohm differential antenna, with most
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
d_cosim, at the four locked corners. The core (both delay lines, the selects, the arm latch, the
ring buffer, the glitch generator and the H-bridge) is drawn, passes DRC and LVS, and every row
below simulates its capacitance extraction, with the trigger buffer and the bias bank as
schematics. No figure comes from the model, which is not built yet. Rows that are not met, and
parts that are not built, stand in `signoff/pending`.

| Row | Figure | Limit | typ | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| main_typ, main_corners | pulser.doublets | 3 | 3 | 3 | 3 | 3 |
| lobe_pos_width | pulser.lobe_pos_ps | 500 to 700 ps | 540.4 to 540.9 | 628.7 to 630.2 | 636.6 to 638.9 | 583.5 to 583.8 |
| lobe_neg_width | pulser.lobe_neg_ps | 500 to 700 ps | 540.9 to 541.0 | 624.4 to 625.8 | 634.1 to 634.3 | 587.9 to 588.2 |
| output_swing | pulser.vpp_mv | at least 400 mV | 1016 | 705 | 651 | 1324 |
| band_energy | pulser.band_energy_pct | at least 50 % | 84.2 | 94.1 | 94.3 | 83.9 |
| trim_search | pulser.trim_error_steps | at most 1 | 0.06 (code 12) | 99, not met (code 31) | 99, not met (code 31) | 0.40 (code 0) |
| lobe_imbalance | imbalance.area_imbalance_pct | at most 10 %, 30 samples | 3.65 worst | | | |
| average_power | power.avg_power_uw | at most 60 uW | 24.3 | | | |
| powerdown_current | powerdown.idd_pd_na | at most 1000 nA | | | | 733.8 |
| band_energy_stretch | pulser.band_energy_pct | at least 65 % (stretch) | 84.2 | 94.1 | 94.3 | 83.9 |
| powerdown_current_stretch | powerdown.idd_pd_na | at most 100 nA (stretch) | | | 18.8 | 733.8, not met |
| wake_doublets (own) | wake.doublets | 1 | | | | 1 |
| wake_trim (own) | wake.trim_error_steps | at most 1 | | | | 0.40 (code 0) |
| core_lobe_imbalance (own) | core_lobes.area_imbalance_pct | at most 10 % | 0.45 | 0.62 | 0.63 | 0.35 |

Every figure in the table is from run D, the `.ci/run` of commit "Build only the GDS for the
planted layout fault, since the extraction step stops on its mismatch" in a clean clone
(2026-12-20, from 23:03 UTC). All of them simulate the extracted core. The pulser rows and the
wake rows hold the trigger buffer and the bias bank, which are not drawn, as schematics with
estimated wire loads, so signoff labels those figures "schematic". The last row simulates the
extracted core alone at a fixed bias (`signoff/core.toml`, labelled "layout"). The
power figure runs at code 12, where typical's search ends, with no search, and adds the logic's
computed share of 0.33 uW to the transistor power. The doublet at typ is in `doc/doublet_typ.png`,
plotted by `python3 -m measurements.pulser --plot` from the typ run of run D.

The drawn core (243.8 by 56.7 um, 13825 um2, 885 fF of extracted wiring) is in
`doc/core_layout.png`, plotted from the built GDS by `layout/plot.py`. `make layout` also merges
the extracted fingers of each device (`layout/merge.py`), which keeps the lobes within 2 ps and
runs the pulser in less than half the time.

The search runs out of range at both slow corners, where the fixed delay of the plain gates
leaves too little of the ring's half period to the bias, and fast_hot ends at code 0, so the
range keeps no two codes to spare at either end. After the search the lobes are 540 to 541 ps at
typ and 584 to 588 ps at fast_hot, because the ring's loop holds the select and the lobe does not.
Both are open, with three recorded design attempts in `doc/design_notes.rst`. A new search (a PD
pulse) is needed when VDD has moved by more than 1.7 % since the last one. The lobe budget is in
`doc/error_budget.rst`, and the crossed corners are in `doc/crossed_corners.rst`.

### Bench times

Wall time of each run in run D (from its deck to its log), one core a run on an 8-core machine
with up to nine runs at once. The whole
`.ci/run` took 54 minutes.

| Bench | Corners | Time a run | CPU |
|---|---|---|---|
| pulser | typ, slow_cold, slow_hot, fast_hot | 38.9, 25.9, 24.7, 49.7 min | 139 min |
| wake | fast_hot | 48.6 min | 49 min |
| imbalance | typ, 30 mismatch samples | 11 s | 6 min |
| power | typ | 13 s | 0.2 min |
| powerdown | fast_hot, slow_hot | 102 s, 87 s | 3 min |
| planted circuit fault (powerdown) | fast_hot | 136 s | 2.3 min |
| `signoff run signoff/core.toml` (DRC, LVS, extraction, core row, layout fault) | four corners | 2 min in all | about 7 min |

`signoff run signoff/lompulse.toml` thus takes about 200 CPU minutes. The pulser and the
wake bench stay above 30 minutes a run, because a search runs the ring for about 3.2 us (seven
400 ns windows and the cycle after each) at trtol 1 with the logic cosimulated, and no looser
step setting holds the lobes within 2 ps (`doc/design_notes.rst`, "Time-step settings").

## Commands

| Command | What it does |
|---|---|
| `make pulser` | main job: the pulser bench at one corner (`CORNER=typ` by default) through `signoff sim`, printing its figures and plotting the doublet to `build/sim/pulser/typ/doublet.png` |
| `make check` | `make deps`, then `make rtl` and `make test` |
| `make deps` | installs numpy, scipy, pytest and matplotlib with pip into the interpreter that `PYTHON` names (default `python3`) |
| `make test` | the tests of the measurement code (pytest); it installs nothing |
| `make blocks` | every block bench of `benches/blocks/blocks.toml` at one corner (`CORNER=typ`) |
| `make crossed` | every block bench at fast_low, slow_high and slow_cold, with the figures in `build/crossed/crossed-DATE.txt` |
| `make layout` | draws the core from the kit's PCells into `build/layout/core.gds` (with `$PYTHON_EXE`, which has the klayout module), for `signoff/core.toml`, and writes its extraction with merged fingers to `build/layout/core_pex.spice` for `signoff/lompulse.toml` |
| `make drift` | the lobes at code 16 with VDD stepped by 5 % at each locked corner, for the error budget |
| `make signoff` | `signoff run signoff/lompulse.toml`, every bench at every corner of its rows |

`make pulser CORNER=fast_hot` runs the main job at another corner. The run folder, with the deck,
its log, the waveform `pulser.raw` and the schedule, is `build/sim/pulser/CORNER/spec/pulser/CORNER`.
The pulser bench holds one whole search after an aborted one, and takes about 40 minutes at typ on
one core (run D), because a search runs the ring for about 3.2 us at trtol 1 with the logic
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
| `layout` | the KLayout script that draws the core, the finger merge of its extraction, its plot script and the core's own deck |
| `doc` | design review, design notes, error budget, crossed corners and the layout plot |
| `signoff` | the sign-off configurations (the pulser, and the drawn core), the locked limits and the pending list |
