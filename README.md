# lompulse

lompulse is an impulse-radio UWB doublet transmitter hard macro for IHP SG13G2, meant for
wireless-sensor microcontrollers. Each rising edge on TRIG sends one doublet (a positive lobe, a
short gap and a negative lobe of 500 to 700 ps each) into a 100 ohm differential antenna, with most
of its energy between 100 and 960 MHz. The lobes are set by two current-starved delay lines, whose
starved nodes are loaded by the gates of their threshold inverters, combined by NAND/NOR gates into
the H-bridge drive. A successive-approximation search (trim_ctrl, SystemVerilog) trims the bias of
the delay lines at start-up and at every wake, on a ring made of delay_line1 whose half period
spans what a lobe spans.
Every analog device is sg13_lv MOS at 1.2 V. Between pulses only the bias bank draws current, and
at power-down the search logic sits behind a PMOS header that logic_power opens.

```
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
              | |switched | |           +------------------------------------------ VDDO, VSSO --+
              +-+---------+-+--> READY, TRIM_OK
```

logic_power is always on. It holds the PMOS header of the switched supply, the AND of CLK with
not PD, a two-flop reset synchronizer and the isolation gates of CODE, RING_EN, TX_EN, READY and
TRIM_OK. The switched part of trim_ctrl (search, counter, divider, window synchronizer and clock
gates) is synthesized by the kit's OpenROAD flow into 225 cells with 34 flops on an 80 by 80 um
core.

## Results

The table gives the figures of run I, the `.ci/run` of commit df9bc0a in a clean clone with an
empty HOME (2026-12-21, 14:55 to 16:13 UTC, on this 8-core machine, alone): `SIGNOFF PASS` for
both configurations, 175 tests passed, exit 0. The pulser, power and doublet benches run the whole
pulser at transistor level in ngspice with the extracted core (both delay lines, the selects, the
gap stage, the arm latch, the ring buffers, the glitch generator and the H-bridge, drawn and
extracted with capacitance only, fingers merged), and the imbalance bench runs the same
extraction with every finger its own device, so that each finger draws its own mismatch. The
trigger buffer and the bias bank are not drawn and run as schematics with estimated wire loads,
so signoff labels every figure of `signoff/lompulse.toml` that holds them "schematic". The
switched trim logic is cosimulated in Icarus through d_cosim in the pulser bench, together with
logic_power's function, because with logic_power's kit cells on the clock the transient stopped at
the slow corners (open, `signoff/pending`, logic_power_in_pulser). The power and doublet benches
hold logic_power in kit cells and the switched outputs at code 5, where the typical search ends,
with kit buffers on the switched supply, since the cosimulated domain draws no simulated current.
The powerdown bench runs logic_power and the flow's netlist as kit-cell transistors behind the
header. The model bench fits the real-number model to the extracted core at the same corner and
holds it against the extracted core at the model's code.

| Row | Figure | Limit | typ | slow_cold | slow_hot | fast_hot | Netlist (signoff's label) |
|---|---|---|---|---|---|---|---|
| main_typ, main_corners | pulser.doublets | exactly 3 | 3 | 3 | 3 | 3 | extracted core (schematic) |
| lobe_pos_width | pulser.lobe_pos_ps | 500 to 700 ps | 595.1 to 595.7 | 568.7 to 569.6 | 567.3 to 567.8 | 611.3 to 611.8 | extracted core (schematic) |
| lobe_neg_width | pulser.lobe_neg_ps | 500 to 700 ps | 600.0 to 600.4 | 574.6 to 576.8 | 571.3 to 572.3 | 617.1 | extracted core (schematic) |
| output_swing | pulser.vpp_mv | at least 400 mV | 1016 | 701 | 646 | 1324 | extracted core (schematic) |
| band_energy | pulser.band_energy_pct | at least 50 % | 91.3 | 93.3 | 93.5 | 88.9 | extracted core (schematic) |
| trim_search | pulser.trim_error_steps | at most 1 | 0.59 (code 5) | 0.42 (code 20) | 0.03 (code 21) | 0.24 (code 2) | extracted core, logic in d_cosim (schematic) |
| lobe_imbalance | imbalance.area_imbalance_pct | at most 10 %, 30 samples | 2.07 worst | | | | extracted core, every finger its own device (schematic) |
| average_power | power.avg_power_uw | at most 60 uW | 28.15 | | | | extracted core, logic_power in transistors, code 5 held (schematic) |
| powerdown_current | powerdown.idd_pd_na | at most 1000 nA | | | | 938.9 | extracted core, logic_power and the flow's netlist in transistors (schematic) |
| model_lobe_width | model.lobe_error_pct | at most 8 % | 0.52 | 1.19 | 0.96 | 0.53 | model against the extracted core (schematic) |
| logic_bench | logic.failures | 0 | 0, no corner | | | | RTL in Icarus (configured) |
| logic_reset | logic.reset_unknown_outputs | 0 | 0, no corner | | | | RTL in Icarus (configured) |
| logic_setup_slack | flow.setup_slack_ns | at least 0 ns | 0.148, slow and fast libraries | | | | routed netlist (configured) |
| logic_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.109, slow and fast libraries | | | | routed netlist (configured) |
| logic_route | flow.route_violations | 0 | 0, no corner | | | | routed netlist (configured) |
| band_energy_stretch | pulser.band_energy_pct | at least 65 % (stretch) | 91.3 | 93.3 | 93.5 | 88.9 | extracted core (schematic) |
| powerdown_current_stretch | powerdown.idd_pd_na | at most 100 nA (stretch) | | | 29.5 | 938.9, not met | extracted core, logic_power and the flow's netlist in transistors (schematic) |
| model_lobe_pos (own) | model.lobe_pos_ps | 500 to 700 ps | 598.4 | 577.2 | 572.2 | 608.5 | model (schematic) |
| model_lobe_neg (own) | model.lobe_neg_ps | 500 to 700 ps | 603.2 | 584.6 | 576.0 | 613.8 | model (schematic) |
| power_doublets (own) | power.doublets | exactly 2 | 2 | | | | extracted core, logic_power in transistors, code 5 held (schematic) |
| doublet_single (own) | doublet.doublets | exactly 1 | 1 | | | | extracted core, logic_power in transistors, code 5 held (schematic) |
| core_lobe_imbalance (own, `signoff/core.toml`) | core_lobes.area_imbalance_pct | at most 10 % | 0.01 to 0.09 over the four corners | | | | extracted core alone (layout) |

Each pulser figure is given for the three armed triggers of the run (two with 0.1 ns edges and one
with a 2 ns edge), as a range where they differ. The swing and the band energy are the least of
the three. The trim error is |N_target - N(CODE)| over N(CODE+1) - N(CODE), from the ring period
on node B in the final and verify windows, against the target of 331 periods; every search raised
TRIM_OK. After the search the lobes lie between 567.3 and 617.1 ps at the four locked corners.
The model rows hold the real-number model after its own search, with parameters fitted to the
extracted core at codes 2, 16 and 29 at the same corner; the model ends at the same code as the
transistors at every corner. The logic rows have no corner, and the flow's slack is the worse of
its slow and fast library corners with a 5 % derate. The last row is the extracted core alone at
a fixed bias. The three planted faults of `signoff/lompulse.toml` (reference_switch_always_on,
verify_keeps_next_code, line_starver_length_slip) and the layout fault of `signoff/core.toml`
(rail_strap_short) were each caught in run I. The imbalance bench's 30 samples put the two lobes
20.2 ps apart at 3 sigma (sigma 6.72 ps), within the 25 ps that the starvers are sized for, and P
falls 168.2 to 180.8 ps before N rises in every sample.

The pulser bench prints the ring's half period at the final code of each search. The positive
lobe less that half period is -21.9 ps at typ, -37.5 ps at slow_cold, -36.8 ps at slow_hot and
-0.5 ps at fast_hot, so fast_hot lies 21.4 ps from typ against the plan's +/- 20 ps (open,
lobe_tracking).

Release 0.4 closes the trim at every locked corner. The line's stage switches and threshold
inverters are wide and its MOS capacitors gone, each lobe starts at a copy of its line's armed
NAND ahead of the select, so that the lobe spans what half a ring period spans, a gap stage sits
ahead of delay_line2, the bank has a 12-unit fixed leg on a larger unit, and the H-bridge's
predrivers pass the pulse at its width. The range bench (`benches/blocks/range.sp`,
`doc/trim_range.rst`) measures the line and the bank on the extracted core at the four locked
and both crossed corners. Every step and every candidate that failed is recorded in the design
notes.

The doublet, its spectrum, the search and the output common mode are plotted in `doc/` from run
I's pulser waveforms by `make plots`. The datasheet (`doc/datasheet.rst`) gives the operation,
timing and budgets. The drawn core (320.1 by 56.7 um) is in `doc/core_layout.png`, plotted from
the built GDS by `layout/plot.py`.

The H-bridge runs on supply pins of its own, VDDO and VSSO, which are tied to the supply of VDD
and VSS outside the macro. Only VSS ties the substrate, so the bridge's nmos bodies sit on VSS.
The transmitter holds 100 pF of kit MIM capacitance on VDD and 200 pF on VDDO (`cells/decap.sp`,
199,920 um2, not drawn yet), and every testbench feeds each supply pin through 1 nH and 0.5 ohm
from its source.

### Bench times

ngspice's own elapsed time in run I, or the times of its run folders' files where ngspice prints
none; run I had the 8-core machine to itself, and the benches of a sign-off run share its cores.

| Bench | Corners | Time a run | CPU | Source |
|---|---|---|---|---|
| pulser | typ, slow_cold, slow_hot, fast_hot | 60.4, 57.6, 55.2, 67.4 min | 241 min | run I (run G: 47.3, 30.1, 29.6, 56.0 min) |
| power | typ | 2.1 min | 2.1 min | run I |
| doublet | typ | 0.4 min | 0.4 min | run I |
| imbalance | typ, 30 mismatch samples | about 45 s | about 23 min | run I, 15:02 to 15:08 UTC |
| powerdown | fast_hot, slow_hot | about 3 min | about 6 min | run I |
| model | typ, slow_cold, slow_hot, fast_hot | about 2 min | about 8 min | run I |
| logic | no corner | under 1 min | under 1 min | run I |
| flow | no corner, on 2 cores | about 3 min | about 6 min | run I |
| planted faults | powerdown at fast_hot, logic, model at four corners | 197 s in all | about 13 min | run I |
| `signoff run signoff/core.toml` | four corners | about 3 min in all | about 8 min | run I |
| range (block bench, not in CI) | one corner | 20 to 29 min | 20 to 29 min | 2026-12-21, 14:26 to 14:55 UTC, ten runs sharing the machine |

The whole `.ci/run` took 77.9 minutes of wall time and 296 CPU minutes in run I. The pulser alone
holds 241 CPU minutes, so a 2-core machine would need about two and a half hours, over the 120
minutes CI may have: the pulser bench took about 1.9 times as long at the slow corners as in
release 0.3, and the cause has not been traced. No looser step setting holds the lobes within
2 ps (`doc/design_notes.rst`, "Time-step settings"). This is listed in `signoff/pending`
(ci_time).

## Commands

| Command | What it does |
|---|---|
| `make doublet` | main job: the macro at code 6, where the typical search ends, answering one trigger through `signoff sim` at one corner (`CORNER=typ` by default), printing the doublet's figures and plotting it to `build/sim/doublet/typ/doublet.png`. It builds what it simulates and takes under a minute on a fresh clone |
| `make check` | tests: `make deps`, then `make rtl` and `make test` |
| `make deps` | installs numpy, scipy, pytest and matplotlib with pip into the interpreter that `PYTHON` names (default `python3`) |
| `make test` | runs the tests of the measurement code, the logic and the scripts (pytest) and installs nothing |
| `make pulser` | the whole pulser bench at one corner: power-down, wake, an aborted and a whole search, and three triggers |
| `make pulser_crossed` | the whole pulser bench at fast_low and slow_high, one core each, with the figures in `build/crossed/pulser-DATE.txt` |
| `make layout` | draws the core from the kit's PCells into `build/layout/core.gds` (with `$PYTHON_EXE`, which has the klayout module), for `signoff/core.toml`, and writes its extraction with merged fingers to `build/layout/core_pex.spice` for the long benches, and with every finger its own device to `build/layout/core_fingers.spice` for the imbalance bench |
| `make logic` | runs the kit's OpenROAD flow on the switched part of trim_ctrl into `build/flow` (`flow/run.sh`) and writes its netlist as kit-cell SPICE to `build/logic/trim_ctrl.sp` for the powerdown bench |
| `make model` | the model bench at the four locked corners into `build/sim/model`, then the model's records (`doc/model_*.png` and `.csv`) |
| `make blocks` | every block bench of `benches/blocks/blocks.toml` at one corner (`CORNER=typ`), the range bench among them |
| `make crossed` | every block bench at fast_low, slow_high and slow_cold, with the figures in `build/crossed/crossed-DATE.txt` |
| `make drift` | the lobes at code 6 with VDD stepped by 5 % at each locked corner, for the error budget |
| `make signoff` | `signoff run signoff/lompulse.toml`, every bench at every corner of its rows |
| `make plots` | the datasheet plots in `doc/` from the pulser waveforms of a sign-off run (`SIGNOFF_RUN`, by default `build/signoff/lompulse/spec`), each naming `RUN_NAME` |

`make doublet CORNER=fast_hot` runs the main job at another corner, still at code 6, which is
not the code the search ends at there. The doublet bench's run folder, with the deck, its log and
the waveform `doublet.raw`, is `build/sim/doublet/CORNER/spec/doublet/CORNER`. `make pulser`
starts in a 100 us power-down, wakes, aborts one search with a PD pulse and runs one whole search
before its three armed triggers, and takes about 60 minutes at typ on one core (run I). Every
target that simulates builds the cosimulated logic and the layout first, and `make signoff` the
flow's netlist too. `make check` takes under a minute once the packages are installed. On a fresh
clone of release 0.4 with an empty HOME (2026-12-21, 16:16 UTC) `make doublet` took 46 s, layout
build included, and `make check` 33 s with 175 tests passed.

## Sign-off

`signoff` is a required tool. It is installed on the project's machines and is not part of this
repository. `signoff run signoff/lompulse.toml` runs every bench of the configuration at its
corners, with the mismatch samples where a row asks for them, and holds each figure to the locked
limits in `signoff/lompulse.limits.toml`, a copy of the specification's. `signoff run
signoff/core.toml` checks the drawn core (DRC, LVS, extraction) and its own row. The last line of
each run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, and SIGNOFF FAIL that something failed that is not.
CI (`.ci/run`) builds the layout and the logic, runs the tests and then `signoff run` on each
configuration, and prints the pending list.

In run I (2026-12-21, 14:55 to 16:13 UTC), `signoff run signoff/core.toml` ended with
`SIGNOFF PASS core: 5 passed; not applicable: lock, lef, rebuilt, goals`, and `signoff run
signoff/lompulse.toml` with `SIGNOFF PASS lompulse: 2 passed; not applicable: lock, logic,
liberty, arcs, reference, rebuilt, goals`. Its spec check passed 20 of 20 items and its three
planted faults were caught. The clean clone had no `../shared` beside it, so the lock check was
not applicable there; `signoff run signoff/lompulse.toml --only lock` in the working copy passed
2 of 2 items. `.ci/run` exited with 0 after 175 tests passed. `signoff/pending` now holds only
the project's own rows: the plan's rules that release 0.4 does not meet yet and the open items
of the benches (logic_power_in_pulser, ci_time). The commits after
df9bc0a change only documents, the records of `make model` and `make plots`, and the reasons of
`signoff/pending`.

## Requirements

ngspice 45 with the Icarus bridge (`ivlng`), Icarus Verilog, the ihp-sg13g2 PDK under `$PDK_ROOT`,
KLayout's Python module in the interpreter that `$PYTHON_EXE` names, OpenROAD-flow-scripts under
`$FLOW_HOME` (the folder that holds its flow Makefile) with its `yosys` and `openroad` on the path,
Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`. `make deps` installs the Python
packages without a user folder or pip cache, so it works with an empty HOME, and `make test` then
runs without network access.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells` | one SPICE subcircuit a block, logic_power, and the core and pulser levels |
| `rtl` | `trim_ctrl.sv`, its two cosimulation tops (the switched part, and the whole logic with logic_power's function for the pulser deck), and the gate-level twin of logic_power for the logic bench |
| `flow` | the OpenROAD flow script of the switched trim logic, its configuration and constraints, and the writer of its netlist as kit-cell SPICE |
| `model` | the real-number SystemVerilog model of the pulser, its ring and its Icarus bench |
| `benches` | the ngspice decks of the sign-off benches, `blocks` for the block benches, `logic` for the logic bench and the reset test, and `model` for the model bench's deck |
| `measurements` | figures from the decks' waveforms (lobes, doublets, band energy, trim error, common mode) and the model bench |
| `tests` | tests of the measurements, the logic and the scripts, with their inputs in `tests/cases` and the planted faults in `tests/faults` |
| `layout` | the KLayout script that draws the core, the finger merge of its extraction, its plot script and the core's own deck |
| `doc` | datasheet, model, design review, design notes, error budget, crossed corners, their plots and the plot script |
| `signoff` | the sign-off configurations (the pulser, and the drawn core), the locked limits and the pending list |
