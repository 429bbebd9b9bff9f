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

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make pulser` | main job: the whole pulser bench at the typical corner (search, power-down, wake, three triggers), printing its figures and writing `build/sim/pulser/typ/doublet.png` |
| `make test` | the tests of the measurement code (pytest) |
| `make signoff` | `signoff run signoff/lompulse.toml`, every bench at every corner of the specification |
| `make blocks` | the block benches in `benches/blocks` at one corner (`CORNER=typ`) |

`make pulser CORNER=slow_cold` runs the main job at another corner of the locked table. The
pulser bench takes about TYP_MINUTES minutes at one corner on one core.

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
Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`. `.ci/run` installs the Python
packages.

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
